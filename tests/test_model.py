import numpy as np
import pytest
from scipy import signal

from rxmodel import bench, blocks, channel, noise, spice
from rxmodel.prbs import light_current, prbs7, prbs15

STEP = 1e-12


def step_response(block, duration=5e-9):
    count = int(duration / STEP)
    return np.arange(count) * STEP, signal.sosfilt(block.discrete(STEP), np.ones(count))


# POLES AND ZEROS

def test_single_pole_step_reaches_63_percent_at_one_time_constant():
    corner = 1e9
    time, value = step_response(blocks.Block(1.0, [("pole", corner)]))
    tau = 1 / (2 * np.pi * corner)
    assert np.interp(tau, time, value) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(3 * tau, time, value) == pytest.approx(1 - np.exp(-3), abs=0.01)
    assert value[-1] == pytest.approx(1.0, abs=1e-3)


def test_bandwidth_of_two_equal_poles():
    block = blocks.Block(5.0, [("pole", 1e9), ("pole", 1e9)])
    assert block.bandwidth(reference=1e6) == pytest.approx(1e9 * np.sqrt(np.sqrt(2) - 1), rel=0.005)


def test_zero_below_pole_boosts_by_their_ratio():
    block = blocks.Block(1.0, [("zero", 1e8), ("pole", 1e9)])
    assert abs(block.response(np.array([1e3]))[0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(block.response(np.array([1e12]))[0]) == pytest.approx(10.0, rel=0.01)
    time, value = step_response(block, duration=40e-9)
    assert value[1] == pytest.approx(10.0, rel=0.05)
    assert value[-1] == pytest.approx(1.0, rel=0.02)


def test_pole_above_zero_is_not_a_boost():
    time, value = step_response(blocks.Block(1.0, [("pole", 1e8), ("zero", 1e9)]), duration=40e-9)
    assert value[1] == pytest.approx(0.1, rel=0.05)


def test_highpass_and_offset_loop_at_their_ends():
    f = np.array([1.0, 1e12])
    highpass = blocks.Block(1.0, [("highpass", 1e5)]).response(f)
    assert abs(highpass[0]) < 1e-4 and abs(highpass[1]) == pytest.approx(1.0, rel=1e-3)
    loop = blocks.Block(1.0, [("two_pole_loop", 1e4, 2e6, 30)]).response(f)
    assert abs(loop[0]) == pytest.approx(1 / 31, rel=0.01)
    assert abs(loop[1]) == pytest.approx(1.0, rel=1e-3)


def test_offset_loop_matches_its_discrete_filter():
    block = blocks.Block(1.0, [("two_pole_loop", 1e4, 2e6, 30)])
    f = np.array([1e3, 1e5, 1e6, 3e6, 1e7])
    w, h = signal.sosfreqz(block.discrete(1e-9), worN=f, fs=1e9)
    assert np.allclose(np.abs(h), np.abs(block.response(f)), rtol=0.01)
    zeros, poles, gain = block.zpk()
    assert np.all(poles.real < 0)
    assert np.prod(np.abs(poles)) == pytest.approx(31 * np.prod(np.abs(zeros)), rel=1e-6)


def test_resonance_matches_its_discrete_filter():
    block = blocks.Block(2.0, [("resonance", 2e9, 1.2)])
    f = np.array([1e8, 1e9, 2e9, 4e9])
    w, h = signal.sosfreqz(block.discrete(STEP), worN=f, fs=1 / STEP)
    assert np.allclose(np.abs(h), np.abs(block.response(f)), rtol=0.01)
    assert abs(block.response(np.array([2e9]))[0]) == pytest.approx(2.0 * 1.2, rel=1e-3)


def test_fit_recovers_known_corners_and_gain():
    f = np.logspace(3, 10.3, 300)
    truth = blocks.Block(-3.0, [("zero", 3e8), ("resonance", 2e9, 0.8), ("pole", 3e10)])
    block, error = blocks.fit(f, truth.response(f), ["zero", "resonance", "pole"], [2e8, 3e9, 0.5, 2e10])
    assert error < 0.01
    assert block.gain == pytest.approx(-3.0, rel=1e-3)
    assert block.corners("zero")[0][0] == pytest.approx(3e8, rel=0.01)
    assert block.corners("resonance")[0][0] == pytest.approx(2e9, rel=0.01)


def test_fit_refuses_mismatched_or_empty_input():
    f = np.logspace(3, 10, 50)
    with pytest.raises(blocks.FitError, match="shape"):
        blocks.fit(f, np.ones(49), ["pole"], [1e9])
    with pytest.raises(blocks.FitError, match="zero or not finite"):
        blocks.fit(f, np.zeros(50), ["pole"], [1e9])
    with pytest.raises(blocks.FitError, match="starting corners"):
        blocks.fit(f, np.ones(50), ["two_pole_loop"], [1e9])


# LIMITING CURVES

def triangle_sweep(gain=2.0, limit=0.1, reach=0.08, count=4000, offset=(0.0, 0.0)):
    phase = np.linspace(0, 2, count)
    inputs = reach * np.interp(phase, [0, 0.5, 1.5, 2], [0, 1, -1, 0])
    outputs = limit * np.tanh(gain * inputs / limit)
    return inputs + offset[0], outputs + offset[1]


def test_curve_keeps_gain_and_limit_and_drops_the_operating_point():
    shape = blocks.curve(*triangle_sweep(offset=(0.3, 0.9)))
    assert shape.small_gain == pytest.approx(2.0, rel=0.02)
    assert shape.limit == pytest.approx(0.1 * np.tanh(1.6), rel=0.03)
    assert shape(0.0) == pytest.approx(0.0, abs=2e-3)
    assert shape(0.02) > 0 > shape(-0.02)


def test_curve_of_an_inverting_sweep_stays_inverting():
    inputs, outputs = triangle_sweep()
    shape = blocks.curve(inputs, -outputs)
    assert shape(0.02) < 0 < shape(-0.02)


def test_curve_refuses_a_sweep_that_stays_on_one_side():
    inputs, outputs = triangle_sweep()
    with pytest.raises(blocks.FitError, match="operating point"):
        blocks.curve(np.abs(inputs) + 1e-3, outputs)


# NOISE AND BIT ERROR RATE

def test_drawn_noise_has_the_density_that_it_was_given():
    f = np.logspace(6, 10, 50)
    density = np.full_like(f, 20e-12)
    samples = noise.draw(f, density, 2 ** 18, 5e-12, seed=1)
    expected = 20e-12 * np.sqrt(1e10 - 1e6)
    assert np.std(samples) == pytest.approx(expected, rel=0.03)


def test_drawn_noise_is_repeatable_by_seed_only():
    f = np.logspace(6, 10, 50)
    density = np.full_like(f, 1e-11)
    first = noise.draw(f, density, 4096, 5e-12, seed=3)
    assert np.array_equal(first, noise.draw(f, density, 4096, 5e-12, seed=3))
    assert not np.array_equal(first, noise.draw(f, density, 4096, 5e-12, seed=4))


def test_noise_refuses_a_garbled_density():
    f = np.logspace(6, 10, 5)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.draw(f, np.array([1, 1, -1, 1, 1.0]), 64, 1e-12, seed=1)
    with pytest.raises(noise.NoiseError, match="rise"):
        noise.draw(f[::-1], np.ones(5), 64, 1e-12, seed=1)


def test_q_of_seven_is_ber_of_1e_12():
    assert noise.q_for_ber(1e-12) == pytest.approx(7.034, abs=0.002)
    assert noise.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert noise.q_function(0) == pytest.approx(0.5)


def test_ber_follows_the_sign_of_each_bit():
    values = np.array([0.1, -0.1, 0.1, -0.1])
    signs = np.array([1, -1, 1, -1])
    sigma = 0.1 / 7.034
    assert noise.ber(values, signs, sigma) == pytest.approx(1e-12, rel=0.02)
    assert noise.ber(values, -signs, sigma) == pytest.approx(1.0, abs=1e-9)
    assert noise.ber(values, signs, 2 * sigma) > 1e-5


def test_bathtub_is_deepest_at_the_eye_centre():
    bits = prbs7(400)
    time, current, step = channel.light(bits, low=-1.0, high=1.0, edge=200e-12)
    spread = noise.draw(np.array([1e6, 5e10]), np.full(2, 0.1 / np.sqrt(5e10)), len(time), step, seed=5)
    delays, rates, sigmas = noise.bathtub(time, current, current + spread, bits, channel.BIT_TIME, centre=300e-12)
    assert np.interp(300e-12, delays, rates) < 1e-12
    assert rates[0] > 1e-3
    assert np.mean(sigmas) == pytest.approx(0.1, rel=0.05)
    # 7 sigma of 0.1 leaves 30 % of each 200 ps edge usable
    assert noise.opening(delays, rates, 1e-12) == pytest.approx(260e-12, abs=15e-12)


def test_opening_takes_the_longest_run_in_either_order():
    delays = np.arange(8) * 1e-12
    low, high = 1e-15, 1e-3
    assert noise.opening(delays, [low, high, low, low, low, high, high, high], 1e-12) == pytest.approx(3e-12)
    assert noise.opening(delays, [high, low, low, low, high, low, high, high], 1e-12) == pytest.approx(3e-12)


# PATTERNS

def test_prbs15_period_and_balance():
    bits = prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384


def test_light_starts_at_the_mean_and_holds_each_bit():
    bits = np.array([1, 1, 0, 1, 0, 0])
    time = np.arange(0, 6 * 400e-12, 10e-12)
    current = light_current(bits, time, 400e-12, 80e-12, 0.0, 40e-6)
    assert current[0] == pytest.approx(20e-6)
    assert np.interp(600e-12, time, current) == pytest.approx(40e-6)
    assert np.interp(1000e-12, time, current) == pytest.approx(0.0)
    assert np.interp(840e-12, time, current) == pytest.approx(20e-6, rel=0.05)


# CHANNEL

def simple_channel():
    stage = channel.Stage(blocks.curve(*triangle_sweep(gain=2.0, limit=0.4, reach=0.3)),
                          blocks.Block(1.0, [("pole", 5e9)]))
    return channel.Channel(blocks.Block(80.0, [("pole", 3e9)]), blocks.Block(15.0, [("highpass", 1e5), ("pole", 1e9)]),
                           {0: blocks.Block(0.5, [("zero", 4e8), ("pole", 2e9)])}, [stage, stage, stage])


def test_linear_run_has_the_linear_response_gain():
    model = simple_channel()
    step = 2e-12
    time = np.arange(200000) * step
    current = 1e-7 * np.sin(2 * np.pi * 1e8 * time)
    output = model.run(current, step, 0, linear=True)
    amplitude = np.max(np.abs(output[len(output) // 2:])) / 1e-7
    assert amplitude == pytest.approx(abs(model.linear_response(np.array([1e8]), 0)[0]), rel=0.02)


def test_large_input_limits_at_the_last_stage():
    model = simple_channel()
    bits = prbs7(60)
    time, current, step = channel.light(bits, high=400e-6)
    output = model.run(current, step, 0)
    assert np.max(np.abs(output)) <= model.stages[-1].curve.limit * 1.001


def test_pins_must_be_what_the_bench_meant():
    bench.pins("noise", {"code_applied": "5", "supply_v": "1.2"}, {"code_applied": (5, 0), "supply_v": (1.2, 1e-3)})
    with pytest.raises(bench.ModelError, match="code_applied = 0 where 5"):
        bench.pins("noise", {"code_applied": "0"}, {"code_applied": (5, 0)})
    with pytest.raises(bench.ModelError, match="not a number"):
        bench.pins("noise", {"supply_v": "nan-ish"}, {"supply_v": (1.2, 1e-3)})
    with pytest.raises(bench.ModelError, match="light_ua = None"):
        bench.pins("noise", {}, {"light_ua": (20.0, 0.01)})


def test_worst_fit_in_either_order():
    assert bench.worst_fit({"tia": 0.2, "stage1": 0.7, "input": 0.1}) == ("stage1", 0.7)
    assert bench.worst_fit({"input": 0.1, "stage1": 0.2, "tia": 0.7}) == ("tia", 0.7)
    with pytest.raises(bench.ModelError):
        bench.worst_fit({})


# SPICE RESULTS

def test_missing_result_file_fails_clearly(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_table(tmp_path / "absent.txt", ["tia_out"])


def test_garbled_result_file_fails_clearly(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency tia_out tia_out\n 1e3 0.5 oops\n 2e3 0.4 0.1\n")
    with pytest.raises(spice.SpiceError, match="not numeric"):
        spice.read_table(path, ["tia_out"])


def test_result_file_without_a_node_fails_clearly(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency tia_out tia_out\n 1e3 0.5 0.1\n 2e3 0.4 0.1\n")
    with pytest.raises(spice.SpiceError, match="lacks eq_out"):
        spice.read_table(path, ["tia_out", "eq_out"])
    frequency, columns = spice.read_table(path, ["tia_out"])
    assert columns["tia_out"][1] == pytest.approx(0.4 + 0.1j)


def test_bench_outside_signoff_refuses_to_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


def test_spice_run_needs_the_corner_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.run("noise", tmp_path)


def corner_files(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* empty corner\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_spice_run_reads_figures_named_like_errors(monkeypatch, tmp_path):
    corner_files(monkeypatch, tmp_path)
    figures = spice.run(spice.ROOT / "tests" / "cases" / "divider.sp", tmp_path / "run")
    assert float(figures["code_error"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["half_v"]) == pytest.approx(0.5)


def test_spice_run_fails_on_a_broken_deck(monkeypatch, tmp_path):
    corner_files(monkeypatch, tmp_path)
    with pytest.raises(spice.SpiceError, match="broken.sp failed"):
        spice.run(spice.ROOT / "tests" / "cases" / "broken.sp", tmp_path / "run")
