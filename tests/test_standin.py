import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limits(path):
    return tomllib.loads((ROOT / path).read_text())


def test_standin_limits_equal_the_locked_copy_but_out_of_reach():
    locked = limits("signoff/schooner_rx.limits.toml")
    standin = limits("signoff/standin/schooner_rx.limits.toml")
    dropped = [row.pop("out_of_reach") for row in locked["spec"] if "out_of_reach" in row]
    assert len(dropped) == 1 and len(dropped[0]) >= 3
    assert not any("out_of_reach" in row for row in standin["spec"])
    assert standin == locked


def test_both_channel_configurations_share_one_body():
    for name in ("schooner_rx", "schooner_rx_standin"):
        config = limits(f"signoff/{name}.toml")
        assert config["include"][1] == "signoff/common/channel.toml"
        assert set(config) == {"include"}
