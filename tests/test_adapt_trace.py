import numpy as np
import pytest

from rxmodel import adapt_trace


def trace(codes, done_at):
    time = np.arange(0, 2e-6, 1e-9)
    code = np.full(time.shape, float(codes[0][1]))
    for start, value in codes[1:]:
        code[time >= start] = value
    done = np.where(time >= done_at, 1.2, 0.0)
    return time, {"code_applied": code, "word": np.full(time.shape, 181.0), "done_level": done,
                  "band_level": np.zeros(time.shape)}


def test_sequence_end_and_cycles():
    time, columns = trace([(0, 3), (500e-9, 4), (900e-9, 5)], 1.3005e-6)
    sequence, code, word, cycles = adapt_trace.summary(time, columns, 1.2)
    assert [value for _, value in sequence] == [3, 4, 5]
    assert sequence[1][0] == pytest.approx(500e-9)
    assert (code, word, cycles) == (5, 181, 60)


def test_a_step_down_is_kept_in_order():
    time, columns = trace([(0, 5), (300e-9, 4), (600e-9, 5)], 1.0e-6)
    sequence, code, _, _ = adapt_trace.summary(time, columns, 1.2)
    assert [value for _, value in sequence] == [5, 4, 5] and code == 5


def test_done_never_high_gives_no_cycles():
    time, columns = trace([(0, 2)], 10.0)
    assert adapt_trace.summary(time, columns, 1.2)[3] is None


def test_garbled_time_fails():
    time, columns = trace([(0, 2)], 1e-6)
    with pytest.raises(adapt_trace.TraceError):
        adapt_trace.summary(time[::-1], columns, 1.2)


def test_bit_skew_glitch_is_left_out():
    time = np.arange(0, 2e-6, 1e-11)
    code = np.full(time.shape, 6.0)
    code[time >= 500e-9] = 7.0
    code[time >= 500.05e-9] = 5.0
    done = np.zeros(time.shape)
    columns = {"code_applied": code, "word": np.full(time.shape, 181.0), "done_level": done,
               "band_level": np.zeros(time.shape)}
    sequence, code_end, _, _ = adapt_trace.summary(time, columns, 1.2)
    assert [value for _, value in sequence] == [6, 5] and code_end == 5
