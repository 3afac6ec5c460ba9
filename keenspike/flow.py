import json
import math
import re
import subprocess
import sys
from pathlib import Path

from keenspike.bench import BenchError, dispatch, environment, report

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_controller"
VARIANT = "base"

CORNERS = {"slow", "fast"}
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
UNTIMED = 1e29  # OpenSTA's infinite slack, where nothing was timed
DELAY_KINDS = {"-cell_delay": "cell", "-net_delay": "net"}


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


# METRICS

def metrics(path, keys):
    """The named figures from one of the flow's metrics files, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise BenchError(f"{path} holds no metrics object")

    values = {}
    for key in keys:
        if key not in data:
            raise BenchError(f"{path} holds no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {key} is {value!r}, not a number")
        values[key] = float(value)
    return values


def slacks(path):
    """Worst setup and hold slack of the final report, in ns."""
    values = metrics(path, (SETUP_SLACK, HOLD_SLACK))
    for key, value in values.items():
        if abs(value) >= UNTIMED:
            raise BenchError(f"{path}: {key} is {value:g}, so no path was timed")
    return values[SETUP_SLACK], values[HOLD_SLACK]


def route_violations(path):
    """Detailed-route DRC violations plus nets that break the antenna rule after routing."""
    values = metrics(path, (ROUTE_DRC, ANTENNA_NETS))
    for key, value in values.items():
        if value < 0 or value != int(value):
            raise BenchError(f"{path}: {key} is {value:g}, not a count")
    return int(values[ROUTE_DRC] + values[ANTENNA_NETS])


# CORNERS AND DERATES

def loaded_corners(path):
    """The corners whose Liberty the final report read, from its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    corners = set(re.findall(r"^read_liberty\s+-corner\s+(\S+)\s", path.read_text(), re.MULTILINE))
    if not corners:
        raise BenchError(f"{path} reads no Liberty by corner")
    return corners


def derates(path):
    """Early and late derates on every cell and net delay, by (edge, kind), from a written SDC."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(words[1:-1])
        edges = options & {"-early", "-late"}
        kinds = options & DELAY_KINDS.keys()
        if len(edges) != 1 or len(kinds) > 1 or options - edges - kinds:
            continue
        try:
            value = float(words[-1])
        except ValueError as error:
            raise BenchError(f"{path}: cannot read the derate in '{line.strip()}'") from error
        edge = edges.pop()[1:]
        for kind in [DELAY_KINDS[option] for option in kinds] or DELAY_KINDS.values():
            found[edge, kind] = value

    for edge in ("early", "late"):
        for kind in DELAY_KINDS.values():
            if (edge, kind) not in found:
                raise BenchError(f"{path} sets no {edge} derate on every {kind} delay")
    return found


def check_corners(path):
    corners = loaded_corners(path)
    if corners != CORNERS:
        raise BenchError(f"{path}: the final report timed {sorted(corners)}, not {sorted(CORNERS)}")


def check_derates(path):
    for (edge, kind), value in derates(path).items():
        if (edge == "early" and value > EARLY_DERATE) or (edge == "late" and value < LATE_DERATE):
            raise BenchError(f"{path}: the {edge} derate on {kind} delays is {value:g}, under 5%")


# FLOW

def run_flow(work):
    if not RUN_SCRIPT.is_file():
        raise BenchError(f"{RUN_SCRIPT} is missing")
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run([str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"flow/run.sh exited with {result.returncode}; its output is in {log}")


def flow():
    work = Path(environment("SIGNOFF_DIR")).resolve()
    run_flow(work)

    # The final report reads the SDC that the fill stage wrote.
    check_corners(stage_folder(work, "logs") / "6_report.log")
    check_derates(stage_folder(work, "results") / "6_1_fill.sdc")

    setup, hold = slacks(stage_folder(work, "logs") / "6_report.json")
    report("setup_slack_ns", setup)
    report("hold_slack_ns", hold)
    report("route_violations", route_violations(stage_folder(work, "logs") / "5_2_route.json"))


COMMANDS = {"flow": flow}


if __name__ == "__main__":
    arguments = sys.argv if len(sys.argv) > 1 else sys.argv + ["flow"]
    sys.exit(dispatch("keenspike.flow", COMMANDS, arguments))
