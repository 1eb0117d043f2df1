"""The equalizer benches measure the drawn core through replicas, so each replica must keep the size
of the schematic device that it stands for."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# replica instance in benches/lib/eq_replica.sp -> schematic instance in circuits/equalizer.sp
STANDS_FOR = {
    "xtail": "xmtail1",
    "xntail": "xmntail1",
    "xpair": "xm1",
    "xnic": "xmnic1",
    "xmnic1": "xmnic1",
    "xmnic2": "xmnic2",
    "xmntail1": "xmntail1",
    "xmntail2": "xmntail2",
    "xrnic": "xrnic",
    "xcc1": "xcc1",
    "xcc2": "xcc2",
    "xbare1": "xmnic1",
    "xbare2": "xmnic2",
    "xbaretail1": "xmntail1",
    "xbaretail2": "xmntail2",
    "xbarernic": "xrnic",
}


def sizes(path):
    """Device model and w, l, ng of every instance line, by instance name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].split("$")[0]
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        model = next((word for word in words[1:] if "=" not in word and word in
                      ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")), None)
        found[words[0].lower()] = (model, params.get("w"), params.get("l"), params.get("ng"))
    return found


def test_every_replica_keeps_its_device_size():
    replica = sizes(ROOT / "benches/lib/eq_replica.sp")
    schematic = sizes(ROOT / "circuits/equalizer.sp")
    assert set(STANDS_FOR) <= set(replica), "a replica named here is missing from eq_replica.sp"
    for name, source in STANDS_FOR.items():
        assert replica[name][0] and replica[name][1], f"{name} has no model or width"
        assert replica[name] == schematic[source], f"{name} differs from {source}"


def test_a_changed_schematic_size_is_caught(tmp_path):
    text = (ROOT / "circuits/equalizer.sp").read_text()
    changed = tmp_path / "equalizer.sp"
    changed.write_text(re.sub(r"(xmnic1 .*?) w=(\S+)", r"\1 w=40u", text, count=1))
    replica = sizes(ROOT / "benches/lib/eq_replica.sp")
    with pytest.raises(AssertionError):
        assert replica["xnic"] == sizes(changed)["xmnic1"]


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        sizes(ROOT / "benches/lib/no_such_replica.sp")
