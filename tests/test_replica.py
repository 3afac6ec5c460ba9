import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{path} holds no subcircuit {name}")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x"):
            devices[words[0]] = words[1:]
    return devices


@pytest.mark.parametrize("copy, names", [
    ("replica_stage", {"xmstarve", "xmnin"}),
    ("replica_sense", {"xmsense", "xmload"}),
    ("replica_buffer", {"xmbufp", "xmbufn"}),
])
def test_replica_copies_the_amplifier(copy, names):
    amplifier = subcircuit(ROOT / "circuits" / "hillock.spice", "hillock")
    replica = subcircuit(ROOT / "benches" / "array_models.spice", copy)
    assert set(replica) == names
    for name, words in replica.items():
        assert words[-1] == "m=16", f"{name} is not the sixteen-fold copy"
        assert words[:-1] == amplifier[name], f"{name} differs from the amplifier's"


def test_subcircuit_missing():
    with pytest.raises(ValueError):
        subcircuit(ROOT / "circuits" / "hillock.spice", "nothing")
