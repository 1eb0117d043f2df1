import pytest

from tools import model_long_report as report

FIGURES = {name: 1.0 for name, _ in report.COLUMNS}


def write_runs(root, sensitivity):
    for corner in report.CORNERS:
        folder = root / corner / "spec" / "model_long" / corner
        folder.mkdir(parents=True)
        values = dict(FIGURES, sensitivity_uapp=sensitivity.get(corner, 10.0))
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
        for plot in report.PLOTS:
            (folder / f"{plot}.png").write_bytes(b"png")


@pytest.mark.parametrize("hard", ["ss_hot", "ff_cold"])
def test_hardest_corner_is_the_largest_sensitivity_in_either_order(tmp_path, hard):
    write_runs(tmp_path / "runs", {hard: 20.0, "tt": 12.0})
    (tmp_path / "doc").mkdir()
    assert report.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 0
    assert f"hardest corner to receive is {hard}" in (tmp_path / "doc" / "model_long.rst").read_text()
    assert (tmp_path / "doc" / f"model_bathtub_{hard}.png").is_file()
    assert not (tmp_path / "doc" / f"model_noise_density_{hard}.png").exists()


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path / "runs", {})
    (tmp_path / "runs" / "ff_hot" / "spec" / "model_long" / "ff_hot" / "command.log").unlink()
    (tmp_path / "doc").mkdir()
    assert report.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 1


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path / "runs", {})
    log = tmp_path / "runs" / "tt" / "spec" / "model_long" / "tt" / "command.log"
    log.write_text(log.read_text().replace("sensitivity_uapp = 10.0", "sensitivity_uapp = inf-ish"))
    (tmp_path / "doc").mkdir()
    assert report.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 1
