import re
import shutil
import subprocess
import sys
from pathlib import Path

from keenspike.bench import BenchError, dispatch, environment, report

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tb/spiking_pixel.sv", "tb/trim_controller_tb.sv", "rtl/trim_controller.sv")
TOP = "trim_controller_tb"

SUMMARY = re.compile(r"(checks|failures) = (\d+)")
FAILURE = re.compile(r"FAIL \S.*")


def parse(text):
    """Checks, failures and failure lines from the bench's output.

    Each line is either a failure line or one of the two summary lines, and the
    failure lines must number as many as the failures the summary gives.
    """
    summary = {}
    failed = []
    for line in text.splitlines():
        if FAILURE.fullmatch(line):
            failed.append(line)
            continue
        match = SUMMARY.fullmatch(line)
        if match is None:
            raise BenchError(f"unexpected line in the bench's output: {line!r}")
        name, value = match.groups()
        if name in summary:
            raise BenchError(f"the bench gives {name} twice")
        summary[name] = int(value)

    missing = [name for name in ("checks", "failures") if name not in summary]
    if missing:
        raise BenchError(f"the bench's output has no {' or '.join(missing)} line")
    checks, failures = summary["checks"], summary["failures"]
    if checks < 1:
        raise BenchError("the bench made no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures from only {checks} checks")
    if failures != len(failed):
        raise BenchError(f"the bench counts {failures} failures but prints {len(failed)}")
    return checks, failures, failed


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    return result.returncode


def controller():
    folder = Path(environment("SIGNOFF_DIR"))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    program = folder / "controller_tb.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program), *sources],
                   folder / "controller_compile.log")
    if compiled != 0:
        raise BenchError(f"iverilog failed (exit {compiled}), see controller_compile.log")

    log = folder / "controller.log"
    simulated = run(["vvp", "-n", str(program)], log)
    if simulated != 0:
        raise BenchError(f"vvp failed (exit {simulated}), see controller.log")

    checks, failures, failed = parse(log.read_text())
    for line in failed:
        print(line, file=sys.stderr)
    report("failures", failures)
    report("checks", checks)


BENCHES = {"controller": controller}


def main(argv):
    # The bench is the module's only one, so it runs when none is named.
    if len(argv) == 1:
        argv = [*argv, "controller"]
    return dispatch("keenspike.controller", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
