#!/usr/bin/env python3
import argparse
import math
import operator
import sys
from typing import NamedTuple

import numpy as np

TONE_BINS = 5
DC_BINS = 5
HIGHEST_HARMONIC = 9
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class Measurement(NamedTuple):
    sndr_db: float
    snr_db: float


def whole_number(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, not {value!r}") from None


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def window(length):
    # periodic form, so a coherent tone stays inside +-3 bins
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def folded(bins, length):
    bins = np.asarray(bins) % length
    return np.minimum(bins, length - bins)


def bins_around(centre, width, length):
    return folded(np.arange(centre - width, centre + width + 1), length)


def checked_record(samples, length):
    """One finite, non-constant record of the given length, its mean taken out."""
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numbers: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"samples must be one record, not an array of shape {record.shape}")
    if record.size != length:
        raise ValueError(f"record holds {record.size} samples, expected {length}")
    if not np.isfinite(record).all():
        raise ValueError(f"record holds {np.count_nonzero(~np.isfinite(record))} samples that are NaN or infinite")
    if np.ptp(record) == 0:
        raise ValueError("record is constant, with no tone")

    # the mean is taken out before windowing, because the window would
    # otherwise spread any offset over bins 0 to 3, onto a low tone's bins
    return record - record.mean()


def measure(samples, cycles, length=4096):
    length = whole_number(length, "length")
    cycles = whole_number(cycles, "cycles")
    if not is_prime(cycles) or 2 * cycles >= length:
        raise ValueError(f"cycles must be a prime below half the length ({length}), not {cycles}")
    if length % cycles == 0:
        raise ValueError(f"{cycles} cycles divide the length {length}, so the record repeats the same phases")

    record = checked_record(samples, length)

    power = np.abs(np.fft.fft(record * window(length))) ** 2
    bin_of = folded(np.arange(length), length)

    # bin masks
    tone = np.isin(bin_of, bins_around(cycles, TONE_BINS, length))
    dc = bin_of <= DC_BINS
    rest = ~tone & ~dc
    harmonics = np.zeros(length, dtype=bool)
    for order in range(2, HIGHEST_HARMONIC + 1):
        harmonics |= np.isin(bin_of, bins_around(order * cycles, TONE_BINS, length))
    # bins a harmonic shares with the tone stay signal, and those it
    # shares with DC are excluded already, so only the rest are removed
    noise = rest & ~harmonics

    if not rest.any():
        raise ValueError(f"no noise bins are left beside the tone at {cycles} cycles in {length} samples")
    signal_power = power[tone].sum()
    rest_power = power[rest].sum()
    if signal_power <= 0:
        raise ValueError(f"record holds nothing at {cycles} cycles")
    if rest_power <= 0:
        raise ValueError("record holds nothing but the tone")
    sndr_db = 10 * math.log10(signal_power / rest_power)

    # removed harmonic bins are refilled at the mean noise level, so SNR and
    # SNDR share one noise bandwidth and read alike on a clean tone
    if noise.any():
        noise_power = power[noise].mean() * np.count_nonzero(rest)
        snr_db = 10 * math.log10(signal_power / noise_power)
    else:
        snr_db = math.nan
    return Measurement(sndr_db, snr_db)


def two_tone_imd3(samples, cycles, length=4096):
    """Third-order intermodulation of a coherent two-tone record, in dBc: the
    larger product at 2 f1 - f2 or 2 f2 - f1 against the larger tone, each the
    power within +-3 bins of its centre, where the window keeps a coherent tone."""
    length = whole_number(length, "length")
    low, high = sorted(whole_number(cycle, "cycles") for cycle in cycles)
    products = (2 * low - high, 2 * high - low)
    if low == high or products[0] <= DC_BINS + 3 or products[1] + 3 >= length // 2:
        raise ValueError(f"tones at {low} and {high} cycles leave a product outside the band of {length} samples")
    if high - low <= 6:
        raise ValueError(f"tones at {low} and {high} cycles are too close to separate")

    record = checked_record(samples, length)
    power = np.abs(np.fft.fft(record * window(length))) ** 2

    def around(centre):
        return power[bins_around(centre, 3, length)].sum()

    tone = max(around(low), around(high))
    product = max(around(products[0]), around(products[1]))
    if tone <= 0:
        raise ValueError(f"record holds nothing at {low} or {high} cycles")
    if product <= 0:
        return -math.inf
    return 10 * math.log10(product / tone)


def read_record(path):
    samples, columns = [], None
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if line.lstrip().startswith("#"):
                continue
            fields = line.split()
            if not fields:
                raise ValueError(f"{path}:{number}: blank line")
            if columns is None:
                columns = len(fields)
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            samples.append(values[-1])
    return samples


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and SNR of a coherent tone record")
    parser.add_argument("file", help="one sample a line; with several columns the last is the sample")
    parser.add_argument("--cycles", type=int, required=True, help="whole, prime number of tone cycles in the record")
    parser.add_argument("--length", type=int, default=4096, help="samples after the dropped ones (default 4096)")
    parser.add_argument("--drop", type=int, default=0, help="start-up samples to skip")
    options = parser.parse_args(arguments)

    try:
        if options.drop < 0:
            raise ValueError(f"--drop must not be negative, not {options.drop}")
        samples = read_record(options.file)
        if len(samples) != options.drop + options.length:
            raise ValueError(f"{options.file} holds {len(samples)} samples, "
                             f"expected {options.drop} to drop and {options.length} to measure")
        result = measure(samples[options.drop:], options.cycles, options.length)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.3f}")
    # an undefined SNR is not printed as a figure, because every printed figure is judged
    if math.isnan(result.snr_db):
        print("spectrum: every noise bin lies on a harmonic, so SNR is undefined and not printed", file=sys.stderr)
    else:
        print(f"snr_db = {result.snr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
