import numpy as np
import pytest

from rxmodel import noise

LOW, HIGH = noise.BAND


def one_pole(frequency, level=1e-11, corner=0.6e9):
    return level / np.sqrt(1 + (frequency / corner) ** 2)


def one_pole_rms(low, high, level=1e-11, corner=0.6e9):
    return level * np.sqrt(corner * (np.arctan(high / corner) - np.arctan(low / corner)))


def test_flat_density_gives_its_level_times_root_bandwidth():
    frequency = np.logspace(5, 10, 101)
    density = np.full_like(frequency, 2e-12)
    assert noise.band_rms(frequency, density, LOW, HIGH) == pytest.approx(2e-12 * np.sqrt(HIGH - LOW), rel=1e-9)


def test_one_pole_on_a_grid_off_the_band_edges():
    # 50 points a decade from 1 MHz, as the noise bench sweeps, so 1.9 GHz falls between points
    frequency = 1e6 * 10 ** (np.arange(0, 166) / 50)
    assert frequency[163] < HIGH < frequency[164]
    result = noise.band_rms(frequency, one_pole(frequency), LOW, HIGH)
    assert result == pytest.approx(one_pole_rms(LOW, HIGH), rel=1e-3)


def test_band_ends_exactly_at_its_edge():
    frequency = 1e6 * 10 ** (np.arange(0, 166) / 50)
    density = np.full_like(frequency, 1e-11)
    short = noise.band_rms(frequency, density, LOW, frequency[163])
    whole = noise.band_rms(frequency, density, LOW, HIGH)
    assert short == pytest.approx(1e-11 * np.sqrt(frequency[163] - LOW), rel=1e-9)
    assert whole == pytest.approx(1e-11 * np.sqrt(HIGH - LOW), rel=1e-9)


def test_density_is_squared_before_it_is_integrated():
    frequency = np.logspace(6, 10, 201)
    single = noise.band_rms(frequency, one_pole(frequency), LOW, HIGH)
    double = noise.band_rms(frequency, 2 * one_pole(frequency), LOW, HIGH)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_points_that_stop_short_of_the_band_fail():
    frequency = 1e6 * 10 ** (np.arange(0, 164) / 50)  # ends at 1.82 GHz
    with pytest.raises(noise.NoiseError, match="do not cover"):
        noise.band_rms(frequency, one_pole(frequency), LOW, HIGH)
    frequency = np.logspace(6.5, 10, 101)
    with pytest.raises(noise.NoiseError, match="do not cover"):
        noise.band_rms(frequency, one_pole(frequency), LOW, HIGH)


@pytest.mark.parametrize("bad", [np.nan, -1e-12, 0.0])
def test_unusable_density_fails(bad):
    frequency = np.logspace(6, 10, 101)
    density = one_pole(frequency)
    density[40] = bad
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, density, LOW, HIGH)


def test_falling_frequencies_fail():
    frequency = np.logspace(6, 10, 101)[::-1]
    with pytest.raises(noise.NoiseError, match="rise"):
        noise.band_rms(frequency, one_pole(frequency), LOW, HIGH)


def write_table(path, frequency, input_density, output_density):
    rows = np.column_stack([frequency, input_density, output_density])
    with open(path, "w") as handle:
        handle.write(" frequency inoise_spectrum onoise_spectrum\n")
        np.savetxt(handle, rows)


def test_main_prints_both_figures(tmp_path, capsys):
    frequency = 1e6 * 10 ** (np.arange(0, 166) / 50)
    table = tmp_path / "noise.txt"
    write_table(table, frequency, one_pole(frequency, 1e-11), one_pole(frequency, 2e-7))
    assert noise.main([str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in_rms_ua"]) == pytest.approx(one_pole_rms(LOW, HIGH, 1e-11) * 1e6, rel=1e-3)
    assert float(printed["out_rms_mv"]) == pytest.approx(one_pole_rms(LOW, HIGH, 2e-7) * 1e3, rel=1e-3)


def test_main_fails_on_a_missing_or_garbled_table(tmp_path):
    assert noise.main([str(tmp_path / "absent.txt")]) == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency inoise_spectrum onoise_spectrum\n1e6 x y\n1.1e6 x y\n")
    assert noise.main([str(garbled)]) == 2
    short = tmp_path / "short.txt"
    frequency = 1e6 * 10 ** (np.arange(0, 160) / 50)
    write_table(short, frequency, one_pole(frequency), one_pole(frequency))
    assert noise.main([str(short)]) == 2


def test_main_reads_the_run_folder_or_refuses(tmp_path, monkeypatch, capsys):
    frequency = 1e6 * 10 ** (np.arange(0, 166) / 50)
    write_table(tmp_path / "noise.txt", frequency, one_pole(frequency), one_pole(frequency))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    assert "in_rms_ua = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        noise.main([])
