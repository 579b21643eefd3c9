import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = ROOT / "tests" / "cases" / "ctrl_cosim_smoke.sp"
GATE_DECK = ROOT / "tests" / "cases" / "ctrl_gate_phase.sp"
COSIM = ROOT / "netlist" / "ctrl_cosim.spice"
LIBRARY = ROOT / "build" / "ctrl_cosim.so"
CELLS = ROOT / "build" / "ctrl_cells.spice"

PERIOD = 5e-9
CODE = [f"code{i}" for i in range(7, -1, -1)]
THERM = [f"t{i}" for i in range(14, -1, -1)]
BIN = [f"b{i}" for i in range(3, -1, -1)]
OUTPUTS = ["ready", "fast"] + THERM + BIN


def run_deck(folder, deck, result, points=1000):
    """Run a deck in folder and return the waveforms that it writes, by node name."""
    (folder / "run.sp").write_text(deck)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    for marker in ("error", "cannot open", "failed to load", "timestep too small", "warning: output scheduled"):
        assert marker not in log.lower(), f"ngspice log has '{marker}':\n{log[-3000:]}"

    result = folder / result
    assert result.is_file(), log[-3000:]
    with result.open() as handle:
        names = [name[2:-1] for name in handle.readline().split()[1:]]
    data = np.loadtxt(result, skiprows=1, ndmin=2)
    assert data.shape[0] > points and data.shape[1] == len(names) + 1
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def simulate(folder, netlist, vddd):
    """Run the smoke deck on one ctrl netlist and return its waveforms by node name."""
    text = netlist.read_text().replace("$ROOT", str(ROOT))
    (folder / "ctrl.spice").write_text(text)
    deck = DECK.read_text()
    assert "$ROOT/netlist/ctrl_cosim.spice" in deck and ".param vddd=1.2\n" in deck
    deck = deck.replace("$ROOT/netlist/ctrl_cosim.spice", "ctrl.spice")
    deck = deck.replace(".param vddd=1.2\n", f".param vddd={vddd}\n")
    return run_deck(folder, deck, "ctrl_smoke.txt")


def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def check(time, waves, vddd):
    """Failures of the wake-up timing, the mid-scale hold and the decoded code, as text."""
    failures = []
    assert abs(waves["vddd"].mean() - vddd) < 1e-6
    half = vddd / 2

    def level(name, at):
        return np.interp(at, time, waves[name])

    en_rise = crossings(time, waves["en"], half, True)
    ready_rise = crossings(time, waves["ready"], half, True)
    fast_fall = crossings(time, waves["fast"], half, False)
    edges = crossings(time, waves["clk"], half, True)
    if len(en_rise) != 1 or len(ready_rise) != 1 or len(fast_fall) != 1:
        return [f"en rises {len(en_rise)}, ready rises {len(ready_rise)} and fast falls {len(fast_fall)} times"]
    wake = ready_rise[0] - en_rise[0]
    lead = ready_rise[0] - fast_fall[0]
    if not 160e-9 <= wake <= 170e-9:
        failures.append(f"ready rises {wake * 1e9:.2f} ns after en")
    if abs(lead - 4 * PERIOD) > 0.5e-9:
        failures.append(f"fast falls {lead * 1e9:.2f} ns before ready")

    # the edge that raises ready is the last one before it
    ready_edge = edges[edges < ready_rise[0]][-1]
    if ready_rise[0] - ready_edge > PERIOD / 2:
        failures.append(f"ready rises {(ready_rise[0] - ready_edge) * 1e9:.2f} ns after its clock edge")
    fast_edge = edges[edges < fast_fall[0]][-1]

    # two edges with en low reset the register, and every later edge is judged
    samples, codes = 0, set()
    for edge in edges[1:]:
        at = edge + PERIOD / 2
        if at > time[-1]:
            break
        if edge < ready_edge - PERIOD / 2:
            expected = dict.fromkeys(OUTPUTS, 0)
            expected.update({name: 1 for name in THERM[-8:]})
            expected["fast"] = int(edge < fast_edge - PERIOD / 2)
        else:
            code = sum(int(level(name, edge) > half) << (7 - index) for index, name in enumerate(CODE))
            codes.add(code)
            expected = {"ready": 1, "fast": 0}
            expected.update({f"t{i}": int(code >> 4 > i) for i in range(15)})
            expected.update({f"b{i}": code >> i & 1 for i in range(4)})
        for name, bit in expected.items():
            value = level(name, at)
            if abs(value - bit * vddd) > 0.02 * vddd:
                failures.append(f"{name} is {value:.3f} V at {at * 1e9:.1f} ns, expected {bit}")
        samples += 1
    if samples < 50:
        failures.append(f"only {samples} clock edges were judged")
    if len(codes) < 16 or len({code >> 4 for code in codes}) < 8:
        failures.append(f"only {len(codes)} codes were applied after ready")
    return failures[:20]


@pytest.mark.parametrize("vddd", [1.08, 1.2, 1.32])
def test_cosim(tmp_path, vddd):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make logic"
    time, waves = simulate(tmp_path, COSIM, vddd)
    assert check(time, waves, vddd) == []


def test_cells(tmp_path):
    assert CELLS.is_file(), f"{CELLS} is missing: run make logic"
    time, waves = simulate(tmp_path, CELLS, 1.2)
    assert check(time, waves, 1.2) == []


def gate_failures(time, waves, vddd):
    """Failures of the gated clock after en rises, as text: no edge before the
    first rising edge of clk after en, then one full pulse on every edge."""
    half = vddd / 2
    clock = crossings(time, waves["clk"], half, True)
    en_rise = crossings(time, waves["en"], half, True)
    gated = waves["xctrl.clk_gated"]
    rises = crossings(time, gated, half, True)
    falls = crossings(time, gated, half, False)
    if len(en_rise) != 1:
        return [f"en rises {len(en_rise)} times"]
    failures = []
    before = time < en_rise[0]
    if gated[before].max() > 0.1 * vddd:
        failures.append(f"the gated clock reached {gated[before].max():.3f} V with en low")
    expected = clock[clock > en_rise[0]]
    if len(rises) != len(expected):
        return failures + [f"{len(rises)} gated edges after en at {en_rise[0] * 1e9:.2f} ns, "
                           f"expected {len(expected)} from {expected[0] * 1e9:.2f} ns"]
    for edge, rise in zip(expected, rises):
        if not 0 < rise - edge < 0.5e-9:
            failures.append(f"gated edge at {rise * 1e9:.3f} ns for the clock's at {edge * 1e9:.3f} ns")
        ends = falls[falls > rise]
        if len(ends) and ends[0] - rise < 2.0e-9:
            failures.append(f"gated pulse of {(ends[0] - rise) * 1e9:.3f} ns at {rise * 1e9:.3f} ns")
    return failures


def gate_deck(phase):
    deck = GATE_DECK.read_text()
    assert ".param phase=0.3n\n" in deck
    return deck.replace(".param phase=0.3n\n", f".param phase={phase}n\n").replace("$ROOT", str(ROOT))


# after the clock's rising edge, the first four while it is high
@pytest.mark.parametrize("phase", [0.3, 1.3, 2.3, 2.8, 3.8, 4.7])
def test_gate_phase(tmp_path, phase):
    assert CELLS.is_file(), f"{CELLS} is missing: run make logic"
    time, waves = run_deck(tmp_path, gate_deck(phase), "ctrl_gate.txt", points=500)
    assert gate_failures(time, waves, 1.2) == []
