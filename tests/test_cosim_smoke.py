import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "cosim" / "trim_controller_64.vvp"


def test_controller_finds_the_nearest_code_through_d_cosim():
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert VVP.is_file(), f"{VVP} is missing; make cosim builds it"
    result = subprocess.run(["ngspice", "-b", "benches/cosim_smoke.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(code|expected_code) = (\d+)\s*$", result.stdout, re.MULTILINE))
    assert "code" in figures, f"the controller did not finish:\n{result.stdout[-2000:]}"
    assert figures["code"] == figures["expected_code"]
