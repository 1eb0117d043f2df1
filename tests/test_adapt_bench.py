import numpy as np
import pytest

from rxmodel import adapt_bench, blocks


def detector_figures(high, low, law=2.0, tone_mv=120.0, gain=5.0):
    """What the detector bench would print for band filters `high` and `low` and a law-`law` rectifier."""
    amplitude = tone_mv * 1e-3 / 2
    figures = {"tone_mv": str(tone_mv), "high_law": str(law), "low_law": str(law)}
    for band, block in (("high", high), ("low", low)):
        for name, frequency in adapt_bench.BAND_FREQUENCIES.items():
            response = abs(block.response(np.array([frequency]))[0])
            figures[f"{band}_{name}_mv"] = str(1e3 * gain * ((response * amplitude) ** 2 / 2) ** (law / 2))
    return figures


def test_band_filters_and_gains_are_recovered():
    high = blocks.Block(1.0, [("highpass", 0.15e9), ("highpass", 0.5e9), ("pole", 2.5e9), ("pole", 4e9)])
    low = blocks.Block(1.0, [("pole", 0.12e9), ("pole", 2e9)])
    found = adapt_bench.detector(detector_figures(high, low, law=1.8))
    for frequency in (0.1e9, 0.3e9, 1.25e9, 2e9, 3e9, 5e9):
        f = np.array([frequency])
        assert abs(found.high.response(f)[0]) / abs(found.high.response(np.array([1.25e9]))[0]) == pytest.approx(
            abs(high.response(f)[0]) / abs(high.response(np.array([1.25e9]))[0]), rel=0.02)
        assert abs(found.low.response(f)[0]) / abs(found.low.response(np.array([0.1e9]))[0]) == pytest.approx(
            abs(low.response(f)[0]) / abs(low.response(np.array([0.1e9]))[0]), rel=0.02)
    assert found.high_law == pytest.approx(1.8)


def test_swapped_bands_are_not_taken_for_a_detector():
    high = blocks.Block(1.0, [("zero", 0.2e9), ("pole", 0.9e9), ("pole", 3e9)])
    low = blocks.Block(1.0, [("pole", 0.12e9), ("pole", 2e9)])
    figures = detector_figures(low, high)
    found = adapt_bench.detector(figures)
    assert abs(found.high.response(np.array([2e9]))[0]) < abs(found.high.response(np.array([0.1e9]))[0])


def test_preamp_block_has_the_printed_gain_and_bandwidth():
    block = adapt_bench.preamp_block({"gain_db": "16", "bw_ghz": "1.8", "low_corner_mhz": "0.1"})
    assert 20 * np.log10(abs(block.response(np.array([1e8]))[0])) == pytest.approx(16, abs=0.05)
    assert block.bandwidth() == pytest.approx(1.8e9, rel=0.02)


def test_edge_has_the_printed_rise_time():
    block = adapt_bench.edge_block({"rise_ps": "120"})
    tau = 1 / (2 * np.pi * block.factors[0][1])
    assert tau * np.log(4) == pytest.approx(120e-12, rel=1e-6)


def test_swing_table_must_rise():
    figures = {f"swing_w{w}_mv": str(v) for w, v in zip((32, 64, 128, 256, 512, 1023), (10, 20, 40, 35, 160, 320))}
    with pytest.raises(adapt_bench.AdaptError):
        adapt_bench.swing_table(figures)


@pytest.mark.parametrize("value", [None, "nan", "garbled"])
def test_missing_or_garbled_figure_fails(value):
    figures = {} if value is None else {"gain_db": value}
    figures.update({"bw_ghz": "1.8", "low_corner_mhz": "0.1"})
    with pytest.raises(adapt_bench.AdaptError):
        adapt_bench.preamp_block(figures)
