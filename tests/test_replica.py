"""The equalizer benches measure the drawn core through replicas, and the boost bench loads the
equalizer with a copy of the limiter's mirror and first stage, so each copy must keep the size of the
schematic device that it stands for."""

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

# limiter's mirror and stage 1 in benches/boost.sp -> the same instance in circuits/limiter.sp
LIMITER_LOAD = ["xmb", "xrsup", "xmsup", "xr1p", "xr1n", "xm1p", "xm1n", "xm1t"]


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


def test_the_boost_bench_keeps_the_limiter_stage_that_loads_it():
    copy = sizes(ROOT / "benches/boost.sp")
    schematic = sizes(ROOT / "circuits/limiter.sp")
    for name in LIMITER_LOAD:
        assert name in copy and name in schematic, f"{name} is missing from boost.sp or limiter.sp"
        assert copy[name][0] and copy[name][1], f"{name} has no model or width"
        assert copy[name] == schematic[name], f"{name} in boost.sp differs from limiter.sp"


def test_a_changed_limiter_supply_branch_is_caught(tmp_path):
    text = (ROOT / "circuits/limiter.sp").read_text()
    changed = tmp_path / "limiter.sp"
    changed.write_text(re.sub(r"(XRSUP .*?) l=(\S+)", r"\1 l=17u", text, count=1))
    copy = sizes(ROOT / "benches/boost.sp")
    assert copy["xrsup"] != sizes(changed)["xrsup"]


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
