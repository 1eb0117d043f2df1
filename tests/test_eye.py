import numpy as np
import pytest

from rxmodel import eye
from rxmodel.prbs import prbs7

BIT = 400e-12


def nrz(bits, amplitude=0.2, rise=60e-12, delay=300e-12, step=5e-12, shifts=None):
    """Differential NRZ with linear edges; shifts moves chosen edges in time."""
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    time = np.arange(0, len(bits) * BIT + 6 * BIT, step)
    value = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        start = delay + index * BIT + (shifts or {}).get(index, 0.0)
        ramp = np.clip((time - start) / rise, 0, 1)
        value = np.where(time >= start, levels[index - 1] + (levels[index] - levels[index - 1]) * ramp, value)
    return time, value


def edge_indices(bits):
    return [k for k in range(9, len(bits) - 8) if bits[k] != bits[k - 1]]


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]


def test_clean_eye_height_is_twice_the_amplitude():
    bits = prbs7(254)
    result = eye.measure(*nrz(bits, amplitude=0.2), bits, BIT)
    assert result.height == pytest.approx(0.4, abs=0.002)
    assert result.errors == 0
    assert result.jitter < 3e-12
    assert 300e-12 + 60e-12 <= result.delay <= 300e-12 + BIT


def test_amplitude_scales_height():
    bits = prbs7(254)
    small = eye.measure(*nrz(bits, amplitude=0.1), bits, BIT)
    assert small.height == pytest.approx(0.2, abs=0.002)


def test_swapped_sign_reads_as_errors():
    bits = prbs7(254)
    time, value = nrz(bits)
    result = eye.measure(time, -value, bits, BIT)
    assert result.height < 0
    assert result.errors > 100


def test_swapped_bit_is_one_error():
    bits = prbs7(254)
    wrong = bits.copy()
    wrong[100] ^= 1
    time, value = nrz(wrong)
    result = eye.measure(time, value, bits, BIT)
    assert result.errors == 1
    assert result.height <= 0


def test_jitter_from_one_early_and_one_late_edge():
    bits = prbs7(254)
    edges = edge_indices(bits)
    for early, late in ((edges[3], edges[20]), (edges[20], edges[3])):
        shifts = {early: -20e-12, late: 30e-12}
        result = eye.measure(*nrz(bits, shifts=shifts), bits, BIT)
        assert result.jitter == pytest.approx(50e-12, abs=2e-12)


def test_worst_one_and_worst_zero_in_both_orders():
    bits = prbs7(254)
    time, value = nrz(bits, rise=20e-12)
    one = next(k for k in range(40, 200) if bits[k] == 1 and bits[k - 1] == 1 and bits[k + 1] == 1)
    zero = next(k for k in range(40, 200) if bits[k] == 0 and bits[k - 1] == 0 and bits[k + 1] == 0)
    for sag_one, sag_zero in ((0.05, 0.02), (0.02, 0.05)):
        dented = value.copy()
        inside_one = (time > 300e-12 + (one - 1) * BIT) & (time < 300e-12 + (one + 2) * BIT)
        inside_zero = (time > 300e-12 + (zero - 1) * BIT) & (time < 300e-12 + (zero + 2) * BIT)
        dented[inside_one] -= sag_one
        dented[inside_zero] += sag_zero
        result = eye.measure(time, dented, bits, BIT)
        assert result.height == pytest.approx(0.4 - sag_one - sag_zero, abs=0.002)


def test_best_phase_wins_over_worse_phase():
    bits = prbs7(254)
    time, value = nrz(bits, rise=200e-12, delay=500e-12)
    result = eye.measure(time, value, bits, BIT)
    assert result.height == pytest.approx(0.4, abs=0.01)
    assert 500e-12 + 200e-12 <= result.delay <= 500e-12 + BIT + 10e-12


def test_missing_file_fails(tmp_path, capsys):
    code = eye.main([str(tmp_path / "absent.txt")])
    out = capsys.readouterr()
    assert code != 0
    assert "missing" in out.err
    assert "height_mv" not in out.out


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time value\n1 2\n",
        "\n".join(f"{k}e-12 nan" for k in range(100)),
        "\n".join(f"{100 - k}e-12 0.1" for k in range(100)),
        "\n".join(f"{k}e-12" for k in range(100)),
    ],
)
def test_garbled_file_fails(tmp_path, capsys, text):
    path = tmp_path / "eye.txt"
    path.write_text(text)
    code = eye.main([str(path)])
    out = capsys.readouterr()
    assert code != 0
    assert out.err.startswith("eye:")
    assert "height_mv" not in out.out


def test_short_waveform_fails(tmp_path, capsys):
    bits = prbs7(254)
    time, value = nrz(bits)
    path = tmp_path / "eye.txt"
    keep = time < 20 * BIT
    np.savetxt(path, np.column_stack([time[keep], value[keep]]))
    assert eye.main([str(path)]) != 0
    assert "height_mv" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    bits = prbs7(254)
    time, value = nrz(bits, amplitude=0.15)
    path = tmp_path / "eye.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert eye.main([str(path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["height_mv"]) == pytest.approx(300, abs=2)
    assert int(figures["bit_errors"]) == 0
