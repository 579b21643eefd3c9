import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "settle.sp"

VDDD = 1.2
VLOW = 0.5
SWING = VDDD - VLOW

# capture edges of clk_l cross vddd/2 at 23 ns and 43 ns
CLOCK = "0 0 22.95n 0 23.05n 1.2 25.45n 1.2 25.55n 0 42.95n 0 43.05n 1.2 45.45n 1.2 45.55n 0"

# gate lines as (time ns, volts): on the step up gp0 rises in 0.1 ns and gn0
# falls in 0.7 ns, so they cross high; on the step down gp0 starts falling
# (in 0.5 ns) before gn0 rises (in 0.06 ns), so they cross lower
GP0 = [(0, VLOW), (23.2, VLOW), (23.3, VDDD), (43.1, VDDD), (43.6, VLOW), (64, VLOW)]
GN0 = [(0, VDDD), (23.25, VDDD), (23.95, VLOW), (43.2, VLOW), (43.26, VDDD), (64, VDDD)]


def pwl(points):
    return " ".join(f"{t}n {v}" for t, v in points)


def crossing(first, second, start, stop):
    """Time and voltage where two ramps meet, found by bisection."""
    def at(points, t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        raise ValueError(t)

    low, high = start, stop
    sign = at(first, low) - at(second, low)
    for _ in range(60):
        middle = (low + high) / 2
        if (at(first, middle) - at(second, middle)) * sign > 0:
            low = middle
        else:
            high = middle
    return low, at(first, low)


def synthetic_deck():
    text = DECK.read_text()
    control = text[text.index(".control"):]
    parameters = [line for line in text.splitlines() if line.startswith((".param vddd", ".csparam"))]
    save = next(line for line in text.splitlines() if line.startswith(".save"))

    # the settle step itself: outn - outp from -0.1 V to +0.1 V and back, and
    # a vlow bump after each capture edge
    sources = [
        f"vclk clk_l 0 pwl({CLOCK})",
        "voutn outn 0 1.1",
        "voutp outp 0 pwl(0 1.2 23.2n 1.2 23.7n 1.0 43.2n 1.0 43.7n 1.2)",
        f"vlow vlow 0 pwl(0 {VLOW} 23.3n {VLOW} 23.4n 0.55 25n {VLOW} 43.3n {VLOW} 43.4n 0.55 45n {VLOW})",
        f"vgp gp0 0 pwl({pwl(GP0)})",
        f"vgn gn0 0 pwl({pwl(GN0)})",
    ]
    return "\n".join(["settle measurement on known waveforms", *parameters, *sources, save, control])


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("settle")
    (folder / "run.sp").write_text(synthetic_deck())
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert "failed" not in log.lower(), log[-3000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)}
    return values


def test_crossing_is_a_fraction_of_the_swing_above_vlow(figures):
    _, up = crossing(GP0, GN0, 23.2, 23.95)
    _, down = crossing(GP0, GN0, 43.2, 43.26)
    assert figures["crossing_up"] == pytest.approx((up - VLOW) / SWING, abs=0.005)
    assert figures["crossing_down"] == pytest.approx((down - VLOW) / SWING, abs=0.005)
    # against vddd alone the step up would read 0.96, not 0.94
    assert figures["crossing_up"] < (up / VDDD) - 0.02


def test_crossing_delay_counts_from_the_capture_edge(figures):
    up, _ = crossing(GP0, GN0, 23.2, 23.95)
    down, _ = crossing(GP0, GN0, 43.2, 43.26)
    assert figures["crossing_delay_up_ps"] == pytest.approx((up - 23.0) * 1e3, abs=3)
    assert figures["crossing_delay_down_ps"] == pytest.approx((down - 43.0) * 1e3, abs=3)


def test_edges_belong_to_the_right_gate_and_step(figures):
    # 10 % to 90 % of each linear ramp
    assert figures["gate_rise_up_ps"] == pytest.approx(80, abs=3)
    assert figures["gate_fall_up_ps"] == pytest.approx(560, abs=3)
    assert figures["gate_rise_down_ps"] == pytest.approx(48, abs=3)
    assert figures["gate_fall_down_ps"] == pytest.approx(400, abs=3)


def test_settling_from_the_capture_edge(figures):
    # outn - outp ramps for 0.5 ns from 0.2 ns after each capture edge and is
    # within half an LSB of its end 0.499 ns into the ramp
    lsb = 0.2 / 255
    within = 0.5 * (1 - 0.5 * lsb / 0.2)
    assert figures["time_ns"] == pytest.approx(0.2 + within, abs=0.005)
    assert figures["lsb_mv"] == pytest.approx(lsb * 1e3, rel=1e-3)
