import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import decks  # noqa: E402

VDDD = 1.2
VLOW = 0.5
STEP_PS = 1.0


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def gate_lines(on_ns, off_ns):
    """Gate lines of the step deck's sequence: the rising line takes 60 ps and
    the falling one 300 ps from the same instant, so they cross where the
    rising one has covered 5/6 of its swing, 50 ps after it starts."""
    time = np.arange(0.0, decks.falling_edge_ns(len(decks.STEP_CODES)) + 1.0, STEP_PS * 1e-3)
    gp = np.full((decks.ELEMENTS, time.size), VLOW)
    gn = np.full((decks.ELEMENTS, time.size), VDDD)
    for index in range(1, len(decks.STEP_CODES)):
        before, after = decks.STEP_CODES[index - 1], decks.STEP_CODES[index]
        edge = decks.falling_edge_ns(index)
        for k in range(decks.ELEMENTS):
            if decks.element_on(before, k) == decks.element_on(after, k):
                continue
            rising, falling = (gp, gn) if decks.element_on(after, k) else (gn, gp)
            start = edge + (on_ns[k] if decks.element_on(after, k) else off_ns[k]) - 0.05
            later = time >= start
            rising[k][later] = ramp(time[later], start, 0.06, VLOW, VDDD)
            falling[k][later] = ramp(time[later], start, 0.3, VDDD, VLOW)
    return time, gp, gn


def known_delays():
    on = 0.40 + 0.002 * np.arange(decks.ELEMENTS)
    off = on.copy()
    off[4] += 0.012
    off[9] -= 0.007
    return on, off


def test_crossings_read_the_known_delays_and_level():
    on, off = known_delays()
    found_on, found_off, level_on, level_off = bench.gate_crossings(*gate_lines(on, off))
    assert np.abs(found_on - on).max() < 0.5e-3
    assert np.abs(found_off - off).max() < 0.5e-3
    crossing = VLOW + (VDDD - VLOW) * 5 / 6
    assert np.abs(level_on - crossing).max() < 5e-3
    assert np.abs(level_off - crossing).max() < 5e-3


def test_difference_names_the_unary_cell_of_largest_size_in_either_order():
    on, off = known_delays()
    difference, worst, mean = bench.delay_difference(*bench.gate_crossings(*gate_lines(on, off))[:2])
    assert worst == 4 and difference[worst] == pytest.approx(12.0, abs=0.5)
    weights = np.array(decks.WEIGHTS, dtype=float)
    assert mean == pytest.approx((16 * 12.0 - 16 * 7.0) / weights.sum(), abs=0.1)

    on, off = known_delays()
    off[4] -= 0.024
    off[9] += 0.014
    difference, worst, mean = bench.delay_difference(*bench.gate_crossings(*gate_lines(on, off))[:2])
    assert worst == 4 and difference[worst] == pytest.approx(-12.0, abs=0.5)
    on, off = known_delays()
    off[4] -= 0.012
    difference, worst, _ = bench.delay_difference(*bench.gate_crossings(*gate_lines(on, off))[:2])
    assert worst == 9 and difference[worst] == pytest.approx(-7.0, abs=0.5)


def test_binary_elements_count_by_their_weight():
    on, off = known_delays()
    off[:] = on
    off[decks.UNARY + 3] += 0.0255
    difference, worst, mean = bench.delay_difference(*bench.gate_crossings(*gate_lines(on, off))[:2])
    assert abs(difference[worst]) < 0.5
    assert mean == pytest.approx(8 * 25.5 / 255, abs=0.05)


def test_swapped_gate_lines_fail():
    time, gp, gn = gate_lines(*known_delays())
    with pytest.raises(bench.BenchError):
        bench.gate_crossings(time, gn, gp)


def test_lines_that_never_cross_fail():
    time, gp, gn = gate_lines(*known_delays())
    gp[7] = np.full(time.size, VLOW)
    with pytest.raises(bench.BenchError):
        bench.gate_crossings(time, gp, gn)


def test_garbled_gate_file_fails(tmp_path):
    (tmp_path / "gates.txt").write_text("time v(gp0)\n0 0.5\n1e-9 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_gate_crossings(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.read_gate_crossings(tmp_path / "missing")
