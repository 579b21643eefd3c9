#!/usr/bin/env python3
"""Model bench: block simulations at one corner and mismatch sample, the
model's parameters from them, and the model's figures against the same
circuit's static transfer."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import decks  # noqa: E402
import spectrum  # noqa: E402

CODES = 256
UNITS = 255
CLOCK_NS = 5.0
TONE_CYCLES = 199
TWO_TONE_CYCLES = (199, 211)
LENGTH = 4096
START_UP = 64
WAKE_STEP_NS = 1.0


class BenchError(Exception):
    pass


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        said = [line for line in text.splitlines() if line.startswith("model:")]
        raise BenchError(f"ngspice {name} exited with {result.returncode}: {' '.join(said)}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|.*[Ff]atal)", line) or "timestep too small" in line:
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return text


def printed(text, name):
    """A value printed by the deck as 'name = number'; a missing one fails."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} in the deck's log")
    return float(found[-1])


def columns(path, pairs):
    """Columns of a wrdata file: pairs of scale and value."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 * pairs or not np.isfinite(data).all():
        raise BenchError(f"{path.name} is garbled")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(pairs)]


# static sweep

def transfer(folder):
    sweep, values = columns(folder / "transfer.txt", 4)
    whole = np.nonzero(np.isclose(sweep, np.round(sweep), atol=1e-6))[0]
    if len(whole) != CODES or not np.array_equal(np.round(sweep[whole]), np.arange(CODES)):
        raise BenchError("the static sweep does not hold every whole code")
    return tuple(value[whole] for value in values)


def static_parameters(folder, text, vdd):
    sink_p, sink_n, pin_p, pin_n = transfer(folder)

    # loads, from both ends of the code
    r_load_p = (pin_p[0] - pin_p[-1]) / (sink_p[-1] - sink_p[0])
    r_load_n = (pin_n[-1] - pin_n[0]) / (sink_n[0] - sink_n[-1])

    # conductance, growing with the units on each side
    conductance_p_empty = printed(text, "gp_empty")
    conductance_n_empty = printed(text, "gn_empty")
    conductance_p_unit = (printed(text, "gp_full") - conductance_p_empty) / UNITS
    conductance_n_unit = (printed(text, "gn_full") - conductance_n_empty) / UNITS
    units = np.arange(CODES)
    conductance_p = conductance_p_empty + conductance_p_unit * units
    conductance_n = conductance_n_empty + conductance_n_unit * (UNITS - units)

    # currents referred to the mid-scale drop
    drop_ref = 0.5 * (r_load_p + r_load_n) * 0.5 * (sink_p[-1] + sink_n[0])
    referred_p = sink_p - conductance_p * (drop_ref - (vdd - pin_p))
    referred_n = sink_n - conductance_n * (drop_ref - (vdd - pin_n))

    # element currents from the steps where each one enters
    current_p = np.zeros(decks.ELEMENTS)
    current_n = np.zeros(decks.ELEMENTS)
    for k in range(decks.ELEMENTS):
        if k < decks.UNARY:
            before, after = 16 * k, 16 * (k + 1)
        else:
            before, after = 0, decks.WEIGHTS[k]
        current_p[k] = referred_p[after] - referred_p[before]
        current_n[k] = referred_n[before] - referred_n[after]
    leak_p = referred_p[0]
    leak_n = referred_n[-1]

    # ripple gain: a fixed part and a part for every unit on the side
    mid, full = 128, 255
    ripple_p_unit = (printed(text, "ripple_p_full") - printed(text, "ripple_p_mid")) / (full - mid)
    ripple_p_fixed = printed(text, "ripple_p_full") - ripple_p_unit * full
    ripple_n_unit = (printed(text, "ripple_n_mid") - printed(text, "ripple_n_full")) / (UNITS - mid)
    ripple_n_fixed = printed(text, "ripple_n_full")

    parameters = {
        "r_load_p": r_load_p, "r_load_n": r_load_n, "drop_ref": drop_ref, "vdda_nominal": vdd,
        "iref_nominal": 100e-6,
        "current_p": current_p, "current_n": current_n, "leak_p": leak_p, "leak_n": leak_n,
        "conductance_p_empty": conductance_p_empty, "conductance_p_unit": conductance_p_unit,
        "conductance_n_empty": conductance_n_empty, "conductance_n_unit": conductance_n_unit,
        "ripple_p_fixed": ripple_p_fixed, "ripple_p_unit": ripple_p_unit,
        "ripple_n_fixed": ripple_n_fixed, "ripple_n_unit": ripple_n_unit,
        "noise_rms": printed(text, "noise_rms"),
        "noise_bias": bias_noise(printed(text, "noise_rms"), printed(text, "noise_full_rms"), current_p.sum()),
    }
    return parameters, pin_n - pin_p


def bias_noise(mid_scale, full_scale, full_scale_current):
    """Relative noise of the bias, which scales every unit alike: what the
    output noise at full scale holds beyond that at mid-scale, where the two
    sides' shares cancel."""
    if not (mid_scale >= 0 and full_scale >= 0 and full_scale_current > 0):
        raise BenchError("the output noise or the full scale is not a positive figure")
    return math.sqrt(max(full_scale ** 2 - mid_scale ** 2, 0.0)) / full_scale_current


def wake_schedule():
    """When ctrl drops fast, counted from en raised 1 ns after a rising clock
    edge as the harness raises it: two synchroniser edges, then the count."""
    rtl = (ROOT / "rtl/ctrl.sv").read_text()
    wake_cycles = int(re.search(r"WAKE_CYCLES\s*=\s*(\d+)", rtl).group(1))
    fast_lead = int(re.search(r"FAST_LEAD\s*=\s*(\d+)", rtl).group(1))
    fast_ns = decks.EN_RISE_NS + (wake_cycles - fast_lead + 3) * CLOCK_NS - 1.0
    return fast_ns, fast_ns + 40.0


def wake_parameters(folder):
    time, (sink_p, sink_n) = columns(folder / "wake.txt", 2)
    total = sink_p + sink_n
    final = total[time >= time[-1] - 5e-9].mean()
    since = (time - decks.EN_RISE_NS * 1e-9) * 1e9
    grid = np.arange(0.0, since[-1], WAKE_STEP_NS)
    envelope = np.interp(grid, since, total / final, left=0.0)
    outside = np.nonzero(np.abs(total / final - 1.0) > 0.5 / UNITS)[0]
    wake_ns = since[outside[-1] + 1] if len(outside) else 0.0
    return {"wake_step": WAKE_STEP_NS, "wake": envelope}, wake_ns


# step response

def crossing(x, y, level):
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError(f"the step never crosses {level} of its height")
    i = above[0]
    return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])


def step_parameters(folder):
    time, (sink_p, sink_n) = columns(folder / "step.txt", 2)
    time = time * 1e9
    difference = sink_p - sink_n
    period = decks.PERIOD_NS
    delay_rise = np.zeros(decks.ELEMENTS)
    delay_fall = np.zeros(decks.ELEMENTS)
    tau_rise = np.zeros(decks.ELEMENTS)
    tau_fall = np.zeros(decks.ELEMENTS)
    glitch_rise = np.zeros(decks.ELEMENTS)
    glitch_fall = np.zeros(decks.ELEMENTS)
    fits = []
    for index in range(1, len(decks.STEP_CODES)):
        before, after = decks.STEP_CODES[index - 1], decks.STEP_CODES[index]
        moved = [k for k in range(decks.ELEMENTS) if decks.element_on(before, k) != decks.element_on(after, k)]
        edge = decks.falling_edge_ns(index)
        start = difference[(time > edge - 0.5) & (time <= edge)].mean()
        end = difference[(time > edge + period - 0.5) & (time <= edge + period)].mean()
        height = end - start
        window = (time >= edge) & (time <= edge + period)
        x = time[window] - edge
        y = (difference[window] - start) / height
        t10, t50, t90 = (crossing(x, y, level) for level in (0.1, 0.5, 0.9))
        step_tau = (t90 - t10) / math.log(9.0)
        step_delay = t50 - step_tau * math.log(2.0)
        ideal = np.where(x < step_delay, 0.0, 1.0 - np.exp(-(x - step_delay) / step_tau))
        area = np.sum(0.5 * ((y - ideal)[1:] + (y - ideal)[:-1]) * np.diff(x)) * height
        fits.append((before, after, step_delay, step_tau, area))

        # a step of several elements shares its glitch (A ns) by weight; the
        # falling step gives every element its falling delay, time constant
        # and glitch
        weight = sum(decks.WEIGHTS[k] for k in moved)
        for k in moved:
            if after < before:
                delay_fall[k] = step_delay
                tau_fall[k] = step_tau
                glitch_fall[k] = area * decks.WEIGHTS[k] / weight
            else:
                delay_rise[k] = step_delay
                tau_rise[k] = step_tau
                glitch_rise[k] = area * decks.WEIGHTS[k] / weight
    if not ((tau_rise > 0) & (tau_fall > 0)).all():
        raise BenchError("a time constant was not measured")
    return {"delay_rise": delay_rise, "delay_fall": delay_fall, "tau_rise": tau_rise, "tau_fall": tau_fall,
            "glitch_rise": glitch_rise, "glitch_fall": glitch_fall}, fits


def gate_crossings(time, gp, gn):
    """When each element's gate lines cross after the clock edge that moves it,
    turning on (gp rising through gn) and turning off (gp falling through gn),
    and the gate voltage there; times in ns after the edge."""
    on = np.full(decks.ELEMENTS, np.nan)
    off = np.full(decks.ELEMENTS, np.nan)
    level_on = np.full(decks.ELEMENTS, np.nan)
    level_off = np.full(decks.ELEMENTS, np.nan)
    for index in range(1, len(decks.STEP_CODES)):
        before, after = decks.STEP_CODES[index - 1], decks.STEP_CODES[index]
        edge = decks.falling_edge_ns(index)
        window = (time >= edge) & (time <= edge + decks.PERIOD_NS)
        x = time[window] - edge
        for k in range(decks.ELEMENTS):
            if decks.element_on(before, k) == decks.element_on(after, k):
                continue
            turning_on = decks.element_on(after, k)
            gap = (gp[k] - gn[k])[window] * (1.0 if turning_on else -1.0)
            if gap[0] >= 0:
                raise BenchError(f"element {k}'s gate lines are already crossed at the edge of step {before} to {after}")
            crossed = np.nonzero(gap >= 0)[0]
            if len(crossed) == 0:
                raise BenchError(f"element {k}'s gate lines never cross in step {before} to {after}")
            i = crossed[0]
            fraction = -gap[i - 1] / (gap[i] - gap[i - 1])
            when = x[i - 1] + fraction * (x[i] - x[i - 1])
            level = gp[k][window][i - 1] + fraction * (gp[k][window][i] - gp[k][window][i - 1])
            if turning_on:
                on[k], level_on[k] = when, level
            else:
                off[k], level_off[k] = when, level
    if np.isnan(on).any() or np.isnan(off).any():
        raise BenchError("an element was not both turned on and off by the step deck")
    return on, off, level_on, level_off


def read_gate_crossings(folder):
    time, lines = columns(folder / "gates.txt", 2 * decks.ELEMENTS)
    return gate_crossings(time * 1e9, lines[0::2], lines[1::2])


def delay_difference(on, off):
    """Turn-off minus turn-on delay of every element, and of the unary cell
    where it is largest in size and its unit-weighted mean over the array (ps)."""
    difference = (off - on) * 1e3
    worst = int(np.argmax(np.abs(difference[:decks.UNARY])))
    weights = np.array(decks.WEIGHTS, dtype=float)
    return difference, worst, float(np.sum(weights * difference) / weights.sum())


def ideal_parameters(unit, load, delay, tau):
    """Exact element currents into ideal loads, with no conductance, ripple,
    noise or glitch, and a bias that is up at once: the known answers of the
    model's tests and of the logic bench."""
    weights = np.array(decks.WEIGHTS, dtype=float)
    return {
        "r_load_p": load, "r_load_n": load, "drop_ref": load * unit * UNITS / 2,
        "vdda_nominal": 1.2, "iref_nominal": 100e-6,
        "current_p": unit * weights, "current_n": unit * weights, "leak_p": 0.0, "leak_n": 0.0,
        "conductance_p_empty": 0.0, "conductance_p_unit": 0.0,
        "conductance_n_empty": 0.0, "conductance_n_unit": 0.0,
        "ripple_p_fixed": 0.0, "ripple_p_unit": 0.0, "ripple_n_fixed": 0.0, "ripple_n_unit": 0.0,
        "noise_rms": 0.0, "noise_bias": 0.0, "wake_step": 1.0, "wake": np.ones(4),
        "delay_rise": np.full(decks.ELEMENTS, delay), "delay_fall": np.full(decks.ELEMENTS, delay),
        "tau_rise": np.full(decks.ELEMENTS, tau), "tau_fall": np.full(decks.ELEMENTS, tau),
        "glitch_rise": np.zeros(decks.ELEMENTS), "glitch_fall": np.zeros(decks.ELEMENTS),
    }


def write_parameters(path, parameters):
    with open(path, "w") as output:
        for name, value in parameters.items():
            values = np.atleast_1d(value)
            for index, item in enumerate(values):
                output.write(f"{name} {index} {item:.12e}\n")


# the model

def run_model(folder, vdda, vddd):
    """The model's harness, built by make model, run at the corner's supplies
    in the folder that holds model_parameters.txt."""
    harness = ROOT / "build/model/Vharness"
    if not harness.exists():
        raise BenchError(f"{harness} is not built (make model)")
    low, high = TWO_TONE_CYCLES
    arguments = [f"+vdda={vdda}", f"+vddd={vddd}", f"+length={LENGTH}", f"+start_up={START_UP}",
                 f"+tone={TONE_CYCLES}", f"+low={low}", f"+high={high}"]
    result = subprocess.run([str(harness), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "harness.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "harness: done" not in result.stdout:
        raise BenchError(f"the model's harness did not finish: {result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def model_static(folder):
    data = np.loadtxt(folder / "model_static.txt", ndmin=2)
    if data.shape != (CODES, 2) or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise BenchError("model_static.txt is garbled")
    return data[:, 1]


def record(folder, name):
    data = np.loadtxt(folder / name, ndmin=1)
    if data.shape != (LENGTH,):
        raise BenchError(f"{name} holds {data.size} samples, not {LENGTH}")
    return data


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    fast_ns, stop_ns = wake_schedule()
    static_text = run_ngspice(decks.static_deck(header, netlist, ROOT, fast_ns, stop_ns), "static", folder)
    run_ngspice(decks.step_deck(header, netlist, ROOT), "step", folder)

    parameters, transistors = static_parameters(folder, static_text, vdd)

    print(f"model: full scale {parameters['current_p'].sum() * 1e3:.4f} mA")
    wake, wake_ns = wake_parameters(folder)
    steps, fits = step_parameters(folder)
    parameters.update(wake)
    parameters.update(steps)
    write_parameters(folder / "model_parameters.txt", parameters)

    for before, after, step_delay, step_tau, area in fits:
        print(f"model: step {before} to {after}: delay {step_delay:.3f} ns, "
              f"time constant {step_tau * 1e3:.1f} ps, glitch {area * 1e6:.3f} fC")

    on, off, level_on, level_off = read_gate_crossings(folder)
    difference, worst, mean = delay_difference(on, off)
    print("model: gate lines crossing after the capture edge, turning on and off (ns), and the difference (ps):")
    for k in range(decks.ELEMENTS):
        name = f"u{k}" if k < decks.UNARY else f"b{k - decks.UNARY}"
        print(f"model:   {name:>3} {on[k]:.4f} {off[k]:.4f} {difference[k]:6.2f} ps, "
              f"crossing at {level_on[k]:.3f} V and {level_off[k]:.3f} V")
    print(f"model: driver delay difference, turn-off minus turn-on: worst unary cell u{worst} "
          f"{difference[worst]:.2f} ps, unit-weighted mean {mean:.2f} ps")
    print(f"model: bias and array within 0.5 LSB {wake_ns:.1f} ns after en")
    print(f"model: output noise {parameters['noise_rms'] * 1e9:.1f} nA rms to 100 MHz at mid-scale and "
          f"{printed(static_text, 'noise_full_rms') * 1e9:.1f} nA at full scale, the bias's "
          f"{parameters['noise_bias'] * 1e6:.1f} ppm of the full scale; an estimate from .noise")

    run_model(folder, vdd, float(os.environ["SIGNOFF_VDDD"]))

    # static agreement in the transistors' own LSB
    lsb = (transistors[-1] - transistors[0]) / UNITS
    error = np.abs(model_static(folder) - transistors) / lsb
    tone = spectrum.measure(record(folder, "model_tone.txt"), TONE_CYCLES, LENGTH)
    imd3 = spectrum.two_tone_imd3(record(folder, "model_two_tone.txt"), TWO_TONE_CYCLES, LENGTH)

    print(f"model: worst static error at code {int(np.argmax(error))}")
    print(f"sndr_db = {tone.sndr_db:.3f}")
    print(f"snr_db = {tone.snr_db:.3f}")
    print(f"static_error_lsb = {error.max():.4f}")
    print(f"imd3_dbc = {imd3:.2f}")
    print_times()


def print_times():
    """CPU time of the bench, in the form of bash's 'times', for the CI time table."""
    times = os.times()
    print("model bench: CPU times, user and system, of the script and then of its children:", file=sys.stderr)
    for user, system in ((times.user, times.system), (times.children_user, times.children_system)):
        print(f"{int(user // 60)}m{user % 60:.3f}s {int(system // 60)}m{system % 60:.3f}s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print_times()
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
