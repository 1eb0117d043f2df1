import numpy as np
import pytest

from rxmodel import adapt, blocks


def flat_loop(**settings):
    unity = blocks.Block(1.0, [])
    detector = adapt.Detector(unity, unity, 1.0, 1.0)
    words = np.array([32.0, 1023.0])
    return adapt.Loop(unity, 10.0, unity, words, words / 1000, detector, **settings)


def synthetic_case(balance, step_db=0.6):
    """Input bands at every code against a reference of unit swing, high bands balanced at `balance`
    when the low bands are balanced at W = 181."""
    reference = (0.181) ** 2
    low = {code: reference for code in range(8)}
    high = {code: reference * 10 ** (step_db * (code - balance) / 10) for code in range(8)}
    unit = {code: 1.0 for code in range(8)}
    return adapt.Case(high, low, dict(unit), dict(unit))


def test_swing_steps_by_gear():
    assert adapt.swing_step(400, adapt.COARSE) == 100
    assert adapt.swing_step(400, adapt.MEDIUM) == 25
    assert adapt.swing_step(400, adapt.FINE) == 6 + 3
    assert adapt.swing_step(40, adapt.FINE) == 1


def test_swing_table_is_interpolated_in_logs():
    loop = flat_loop()
    assert loop.swing(32) == pytest.approx(0.032)
    assert loop.swing(181) == pytest.approx(0.181, rel=1e-9)


@pytest.mark.parametrize("difference, expected", [(0.01, adapt.MORE), (-0.01, adapt.LESS), (0.0005, adapt.HOLD)])
def test_comparator_offset_becomes_a_dead_band(difference, expected):
    loop = flat_loop(comparator_offset=(0.001, 0.001))
    case = adapt.Case({0: difference + 0.181 ** 2}, {0: 0.0}, {0: 1.0}, {0: 1.0})
    assert adapt.decide(loop, case, 0, 181, "high", np.random.default_rng(0)) == expected


def test_detector_offset_shifts_the_decision():
    loop = flat_loop(detector_offset=(-0.01, 0.0))
    case = adapt.Case({0: 0.005 + 0.181 ** 2}, {0: 0.0}, {0: 1.0}, {0: 1.0})
    assert adapt.decide(loop, case, 0, 181, "high", np.random.default_rng(0)) == adapt.LESS


@pytest.mark.parametrize("start", [0, 7])
@pytest.mark.parametrize("balance", [2, 5])
def test_loop_ends_within_one_code_of_balance(start, balance):
    loop = flat_loop(comparator_offset=(1e-4, 1e-4))
    outcome = adapt.run_loop(loop, synthetic_case(balance), start)
    assert abs(outcome.code - balance) <= 1
    assert outcome.cycles <= 512
    assert outcome.ending in ("hold", "rail", "count")


def test_loop_finds_the_swing_from_either_side():
    loop = flat_loop(comparator_offset=(1e-5, 1e-5))
    for level in (0.05, 0.6):
        case = synthetic_case(4)
        case.input_low = {code: level ** 2 for code in range(8)}
        outcome = adapt.run_loop(loop, case, 4)
        assert outcome.word == pytest.approx(level * 1000, rel=0.05)


@pytest.mark.parametrize("offset", [1e-4, -1e-4, 0.0])
def test_no_light_holds_the_code_at_either_offset(offset):
    loop = flat_loop(detector_offset=(offset, offset), comparator_offset=(1e-6, 1e-6))
    zeros = {code: 0.0 for code in range(8)}
    dark = adapt.Case(dict(zeros), dict(zeros), dict(zeros), dict(zeros))
    outcome = adapt.run_loop(loop, dark, 3)
    assert outcome.ending == "range"
    assert set(outcome.codes) == {3}


def test_light_beyond_the_largest_copy_holds_the_code():
    loop = flat_loop(comparator_offset=(1e-5, 1e-5))
    case = synthetic_case(1)
    case.input_low = {code: 2.0 for code in range(8)}
    outcome = adapt.run_loop(loop, case, 6)
    assert (outcome.ending, set(outcome.codes)) == ("range", {6})


def test_rail_ends_the_loop():
    loop = flat_loop(comparator_offset=(1e-5, 1e-5))
    outcome = adapt.run_loop(loop, synthetic_case(9), 7)
    assert (outcome.code, outcome.ending) == (7, "rail")


def test_best_code_picks_the_largest_eye_in_either_order():
    class Eye:
        def __init__(self, height):
            self.height = height

    first = adapt.Case({}, {}, {}, {}, {2: Eye(0.3), 5: Eye(0.4)})
    second = adapt.Case({}, {}, {}, {}, {5: Eye(0.3), 2: Eye(0.4)})
    assert adapt.best_code(first) == 5
    assert adapt.best_code(second) == 2


def test_a_step_back_ends_the_loop_between_the_two_codes():
    loop = flat_loop()
    outcome = adapt.run_loop(loop, synthetic_case(3.5), 0)
    assert outcome.ending == "turn"
    assert outcome.code in (3, 4)
    assert outcome.codes[-3:] in ([3, 4, 3], [4, 3, 4], [3, 3, 4], [4, 4, 3]) or abs(outcome.codes[-1] - outcome.codes[-2]) == 1
