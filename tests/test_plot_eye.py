import importlib.util
from pathlib import Path

import pytest

from rxmodel import eye

spec = importlib.util.spec_from_file_location("plot_eye", Path(__file__).parent.parent / "tools" / "plot_eye.py")
plot_eye = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_eye)


def write_run(folder, first_line):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(first_line + "\n.temp 85\n")
    return folder / "eye.txt"


def test_corner_comes_from_the_run(tmp_path):
    hot = write_run(tmp_path / "ff_hot", "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs")
    typical = write_run(tmp_path / "tt", "* run at tt, 1.2 V, 27 C")
    assert plot_eye.run_corner(hot) == ("ff_hot", "ff, 1.32 V, 85 C")
    assert plot_eye.run_corner(typical) == ("tt", "tt, 1.2 V, 27 C")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(eye.EyeError):
        plot_eye.run_corner(tmp_path / "tt" / "eye.txt")


def test_deck_without_corner_fails(tmp_path):
    garbled = write_run(tmp_path / "tt", "eye: PRBS7 eye at the limiter output")
    with pytest.raises(eye.EyeError):
        plot_eye.run_corner(garbled)
