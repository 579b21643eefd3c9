#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder, or from the model's tone record."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from spectrum import read_record, window

WIDTH_INCHES = 6.5
DPI = 100
TRACE = "#1f4e9c"
CLOCK = "#606060"
BAND = "#f0b040"
REFERENCE = "#c03030"
RECORD_LENGTH = 4096


class DataError(Exception):
    pass


# data files

def read_table(path, names, least_rows):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0].split()
    if header != names:
        raise DataError(f"{path}: columns {header}, expected {names}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < least_rows:
        raise DataError(f"{path} holds {len(rows)} rows, expected at least {least_rows}")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise DataError(f"{path} holds values that are NaN or infinite")
    return {name: table[:, index] for index, name in enumerate(names)}


def check_time(path, time, until):
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time runs backwards")
    if time[-1] < until:
        raise DataError(f"{path} ends at {time[-1] * 1e9:.3g} ns, before {until * 1e9:.3g} ns")


def printed_figure(log, name):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"cannot read {log}: {error.strerror}") from None
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise DataError(f"{log} prints no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise DataError(f"{log}: {name} = {values[-1]} is not a number") from None


def run_folder(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise DataError(f"no run of {bench} at {corner} under {folder} (looked for {path})")
    return path


def sample_folders(folder, bench, corner):
    spec = Path(folder) / "spec" / bench
    found = {}
    for path in spec.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if (spec / corner).is_dir():
        found[0] = spec / corner
    if not found:
        raise DataError(f"no run of {bench} at {corner} under {folder}")
    return found


# figure

def caption_lines(figure, caption):
    # wrapped to the figure's width at about 13 characters an inch
    return textwrap.wrap(caption, min(120, int(figure.get_figwidth() * 13)))


def caption_height(lines):
    return 0.1 + 0.14 * len(lines)


def finish(figure, caption, output):
    # constrained layout ignores figure text, so the caption gets a strip of
    # its own
    lines = caption_lines(figure, caption)
    strip = caption_height(lines) / figure.get_figheight()
    figure.get_layout_engine().set(rect=(0, strip, 1, 1 - strip))
    save(figure, lines, caption, output)


def save(figure, lines, caption, output):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=8, color="#404040", ha="left", va="bottom")
    metadata = {"Software": f"doc/curves.py, matplotlib {matplotlib.__version__}", "Description": caption}
    figure.savefig(output, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    plt.close(figure)


def new_figure(height, rows, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_INCHES, height), layout="constrained", **options)


def dnl_plot(options):
    samples = sample_folders(options.folder, "dnl", options.corner)
    worst = {number: printed_figure(path / "run.log", "worst_lsb") for number, path in samples.items()}
    if options.sample is not None:
        if options.sample not in samples:
            raise DataError(f"no sample {options.sample} of dnl at {options.corner} under {options.folder}")
        chosen, reason = options.sample, "chosen"
    else:
        chosen, reason = max(worst, key=worst.get), "worst"
    path = samples[chosen]

    dnl = read_table(path / "dnl_codes.txt", ["code", "dnl"], 255)
    inl = read_table(path / "inl_codes.txt", ["code", "inl"], 256)
    if not np.array_equal(dnl["code"], np.arange(1, 256)) or not np.array_equal(inl["code"], np.arange(256)):
        raise DataError(f"{path}: codes are not 1 to 255 (dnl) and 0 to 255 (inl)")
    # a file left from another run would not match the log beside it
    largest = np.abs(dnl["dnl"]).max()
    if not math.isclose(largest, worst[chosen], rel_tol=1e-5):
        raise DataError(f"{path}: largest |DNL| in dnl_codes.txt is {largest:.6g}, run.log prints {worst[chosen]:.6g}")

    figure, (top, bottom) = new_figure(4.4, 2, sharex=True)
    curves = ((top, dnl["code"], dnl["dnl"], "DNL (LSB)"), (bottom, inl["code"], inl["inl"], "INL, end-point line (LSB)"))
    for axes, code, value, label in curves:
        axes.axhline(0, color="#a0a0a0", linewidth=0.6)
        axes.plot(code, value, color=TRACE, linewidth=0.8, marker=".", markersize=2.5)
        reach = max(0.1, 1.15 * np.abs(value).max())
        axes.set_ylim(-reach, reach)
        axes.set_ylabel(label)
        axes.grid(True, color="#e4e4e4", linewidth=0.5)
    bottom.set_xlim(0, 255)
    bottom.set_xticks(range(0, 256, 32))
    bottom.set_xlabel("code")

    where = options.corner if chosen == 0 else f"{options.corner}, mismatch sample {chosen} ({reason} of {len(samples)})"
    finish(figure, f"{options.run}; dnl bench, {where}", options.output)


def settle_plot(options):
    path = run_folder(options.folder, "settle", options.corner)
    waves = read_table(path / "settle_waves.txt", ["time", "vdiff", "v(clk_l)"], 100)
    levels = read_table(path / "settle_levels.txt", ["index", "full", "zero", "lsb", "capture1", "capture2"], 1)
    full, zero, lsb, capture1, capture2 = (levels[name][0] for name in ("full", "zero", "lsb", "capture1", "capture2"))
    if lsb <= 0:
        raise DataError(f"{path}/settle_levels.txt: lsb is {lsb:.4g}, not positive")
    printed = printed_figure(path / "run.log", "lsb_mv")
    if not math.isclose(lsb * 1e3, printed, rel_tol=1e-5):
        raise DataError(f"{path}: settle_levels.txt holds an LSB of {lsb * 1e3:.6g} mV, run.log prints {printed:.6g}")
    check_time(path / "settle_waves.txt", waves["time"], capture2 + 4e-9)

    before, after = 1e-9, 4e-9
    zoom = 6 * lsb
    figure, axes = new_figure(5.8, 3, 2, sharex="col", height_ratios=(1, 2, 2))
    steps = ((capture1, full, "code 0 to 255"), (capture2, zero, "code 255 to 0"))
    for column, (capture, settled, label) in enumerate(steps):
        inside = (waves["time"] >= capture - before) & (waves["time"] <= capture + after)
        if np.count_nonzero(inside) < 20:
            raise DataError(f"{path}/settle_waves.txt holds too few points around the step at {capture * 1e9:.3g} ns")
        time_ns = (waves["time"][inside] - capture) * 1e9
        vdiff_mv = waves["vdiff"][inside] * 1e3
        clock, wide, near = axes[:, column]

        clock.plot(time_ns, waves["v(clk_l)"][inside], color=CLOCK, linewidth=0.9)
        clock.set_title(label, fontsize=10)
        wide.plot(time_ns, vdiff_mv, color=TRACE, linewidth=0.9)
        near.axhspan((settled - lsb / 2) * 1e3, (settled + lsb / 2) * 1e3, color=BAND, alpha=0.35, linewidth=0,
                     label="settled level +-0.5 LSB")
        near.axhline(settled * 1e3, color=BAND, linewidth=0.6)
        near.plot(time_ns, vdiff_mv, color=TRACE, linewidth=0.9)
        near.set_ylim((settled - zoom) * 1e3, (settled + zoom) * 1e3)
        near.set_xlabel("time from latch clock edge (ns)")
        near.set_xlim(-before * 1e9, after * 1e9)
        for each in (clock, wide, near):
            each.axvline(0, color="#a0a0a0", linewidth=0.6, linestyle=":")
            each.grid(True, color="#e4e4e4", linewidth=0.5)

    axes[0, 0].set_ylabel("clk_l (V)")
    axes[1, 0].set_ylabel("outn - outp (mV)")
    axes[2, 0].set_ylabel("outn - outp (mV)")
    axes[2, 1].legend(loc="upper right", fontsize=8, frameon=False)
    finish(figure, f"{options.run}; settle bench, {options.corner}", options.output)


def wake_plot(options):
    path = run_folder(options.folder, "wake", options.corner)
    names = ["time", "v(en)", "v(outp)", "v(outn)", "v(soutp)", "v(soutn)", "v(ready)", "lsb"]
    waves = read_table(path / "wake_waves.txt", names, 100)
    time = waves["time"]
    check_time(path / "wake_waves.txt", time, 250e-9)

    enable = waves["v(en)"]
    high = enable.max()
    if high <= 0 or enable[0] > high / 2:
        raise DataError(f"{path}/wake_waves.txt: en never rises")
    rising = np.flatnonzero((enable[:-1] < high / 2) & (enable[1:] >= high / 2))
    if rising.size != 1:
        raise DataError(f"{path}/wake_waves.txt: en crosses half its level {rising.size} times, expected once")
    first = rising[0]
    start = time[first] + (high / 2 - enable[first]) / (enable[first + 1] - enable[first]) * (time[first + 1] - time[first])

    # a file left from another run would not match the log beside it
    ready_at = printed_figure(path / "run.log", "ready_at")
    raised = np.flatnonzero(waves["v(ready)"] >= 0.6)
    if raised.size == 0 or abs(time[raised[0]] - ready_at) > 0.5e-9:
        raise DataError(f"{path}: ready in wake_waves.txt does not rise where run.log has it ({ready_at * 1e9:.4g} ns)")

    time_ns = (time - start) * 1e9
    vdiff_mv = (waves["v(outn)"] - waves["v(outp)"]) * 1e3
    settled_mv = (waves["v(soutn)"] - waves["v(soutp)"]) * 1e3
    common = (waves["v(outp)"] + waves["v(outn)"]) / 2
    settled_common = (waves["v(soutp)"] + waves["v(soutn)"]) / 2
    half_lsb_mv = waves["lsb"] / 2 * 1e3

    figure, (differential, middle, ready) = new_figure(5.6, 3, sharex=True, height_ratios=(2, 2, 1))
    differential.fill_between(time_ns, settled_mv - half_lsb_mv, settled_mv + half_lsb_mv, color=BAND, alpha=0.35, linewidth=0,
                              label="+-0.5 LSB")
    differential.plot(time_ns, settled_mv, color=REFERENCE, linewidth=0.8, linestyle="--", label="settled copy")
    differential.plot(time_ns, vdiff_mv, color=TRACE, linewidth=0.9, label="outn - outp")
    shown = vdiff_mv[time_ns >= 0]
    reach = max(8 * half_lsb_mv.max(), 1.1 * np.abs(shown).max())
    differential.set_ylim(-reach, reach)
    differential.set_ylabel("outn - outp (mV)")
    differential.legend(loc="upper right", fontsize=8, frameon=False)

    middle.plot(time_ns, settled_common, color=REFERENCE, linewidth=0.8, linestyle="--", label="settled copy")
    middle.plot(time_ns, common, color=TRACE, linewidth=0.9, label="(outp + outn) / 2")
    middle.set_ylabel("common mode (V)")
    middle.legend(loc="upper right", fontsize=8, frameon=False)

    ready.plot(time_ns, waves["v(ready)"], color=TRACE, linewidth=0.9)
    ready.set_ylabel("ready (V)")
    ready.set_xlabel("time from en rising (ns)")
    ready.set_xlim(0, time_ns[-1])
    for axes in (differential, middle, ready):
        axes.grid(True, color="#e4e4e4", linewidth=0.5)

    finish(figure, f"{options.run}; wake bench, {options.corner}", options.output)


def spectrum_plot(options):
    try:
        record = np.asarray(read_record(options.record), dtype=float)
    except OSError as error:
        raise DataError(f"cannot read {options.record}: {error.strerror}") from None
    except ValueError as error:
        raise DataError(str(error)) from None
    if record.size != RECORD_LENGTH:
        raise DataError(f"{options.record} holds {record.size} samples, expected {RECORD_LENGTH}")
    if not np.isfinite(record).all():
        raise DataError(f"{options.record} holds samples that are NaN or infinite")
    if np.ptp(record) == 0:
        raise DataError(f"{options.record} is constant, with no tone")
    if not 0 < options.cycles < RECORD_LENGTH // 2:
        raise DataError(f"--cycles must lie between 1 and {RECORD_LENGTH // 2 - 1}, not {options.cycles}")
    if options.full_scale <= 0:
        raise DataError(f"--full-scale must be positive, not {options.full_scale}")

    # mean taken out as measure/spectrum.py does, so its window leaves no
    # offset in bins 0 to 3
    weights = window(RECORD_LENGTH)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * weights))
    # a coherent sine of the full-scale amplitude reads 0 dB in its bin
    level = 20 * np.log10(np.maximum(spectrum / (options.full_scale / 2 * weights.sum()), 1e-12))
    bins = np.arange(level.size)

    floor = np.percentile(level[1:], 1)
    figure, axes = new_figure(3.6, 1)
    axes.plot(bins, level, color=TRACE, linewidth=0.7)
    tone = level[options.cycles]
    axes.annotate(f"tone, bin {options.cycles}: {tone:.1f} dBFS", (options.cycles, tone), xytext=(12, -4),
                  textcoords="offset points", fontsize=8, va="top")
    axes.set_xlim(0, bins[-1])
    axes.set_ylim(10 * math.floor((floor - 10) / 10), 10)
    axes.set_xlabel(f"frequency bin ({RECORD_LENGTH}-sample record)")
    axes.set_ylabel("level (dBFS)")
    axes.text(0.99, 0.97, f"0 dBFS: {options.full_scale * 1e3:.3g} mV peak sine\n4-term Blackman-Harris window",
              transform=axes.transAxes, fontsize=8, ha="right", va="top")
    axes.grid(True, color="#e4e4e4", linewidth=0.5)

    finish(figure, f"{options.run}; model tone record, {options.cycles} cycles", options.output)


def layout_plot(options):
    image_path = Path(options.image)
    if not image_path.is_file():
        raise DataError(f"no layout plot {image_path}")
    image = plt.imread(image_path)
    # the plot is placed pixel for pixel above its caption, not resampled:
    # resampling blurs the hatching and makes the file several times larger
    rows, columns = image.shape[:2]
    caption = f"{options.run}; {Path(options.gds).name}, layout/plot.py"
    figure = plt.figure(figsize=(columns / DPI, rows / DPI))
    lines = caption_lines(figure, caption)
    strip = round(caption_height(lines) * DPI)
    figure.set_size_inches(columns / DPI, (rows + strip) / DPI)
    figure.figimage(image, xo=0, yo=strip, origin="upper")
    save(figure, lines, caption, options.output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)

    def command(name, function, help):
        sub = commands.add_parser(name, help=help)
        sub.set_defaults(function=function)
        sub.add_argument("--run", required=True, help="the run named in the caption, e.g. 'CI run of <date> on commit <hash>'")
        sub.add_argument("-o", "--output", required=True, help="PNG to write")
        return sub

    for name, function, bench in (("dnl", dnl_plot, "dnl"), ("settle", settle_plot, "settle"), ("wake", wake_plot, "wake")):
        sub = command(name, function, f"from the {bench} bench of a signoff run folder")
        sub.add_argument("folder", help="signoff run folder, holding spec/")
        sub.add_argument("--corner", default="tt")
    commands.choices["dnl"].add_argument("--sample", type=int, help="mismatch sample (default: the largest worst_lsb)")

    sub = command("spectrum", spectrum_plot, "from a 4096-sample tone record")
    sub.add_argument("record", help="one sample a line, the differential output v(outn) - v(outp) in V")
    sub.add_argument("--cycles", type=int, required=True, help="tone cycles in the record")
    sub.add_argument("--full-scale", type=float, default=0.1, help="peak of a full-scale sine in V (default 0.1, 2 mA into 50 ohm)")

    sub = command("layout", layout_plot, "captions a layout plot of layout/plot.py")
    sub.add_argument("image", help="PNG written by layout/plot.py")
    sub.add_argument("--gds", required=True, help="the GDS plotted, named in the caption")

    options = parser.parse_args(arguments)
    try:
        options.function(options)
    except DataError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"curves: cannot write {options.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
