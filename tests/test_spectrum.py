import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "spectrum.py"
module_spec = importlib.util.spec_from_file_location("spectrum", SCRIPT)
spectrum = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(spectrum)

LENGTH = 4096
CYCLES = 199  # 9.72 MHz at 200 MS/s
NOISE_DB = 50.0


def tone(cycles=CYCLES, length=LENGTH, amplitude=1.0, phase=0.3, harmonic=1):
    return amplitude * np.sin(2 * np.pi * harmonic * cycles * np.arange(length) / length + phase)


def noise(seed, snr_db=NOISE_DB, length=LENGTH):
    sigma = math.sqrt(0.5) * 10 ** (-snr_db / 20)
    return sigma * np.random.default_rng(seed).standard_normal(length)


def quantised(cycles, length):
    return np.clip(np.floor(128 + 128 * np.sin(2 * np.pi * cycles * np.arange(length) / length)), 0, 255)


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=60)


def write(path, values, times=True):
    lines = [f"{index * 5e-9:.6e} {value:.9e}" if times else f"{value:.9e}" for index, value in enumerate(values)]
    path.write_text("".join(line + "\n" for line in lines))
    return path


# known answers

def test_known_noise_reads_within_0p2_db():
    # one 4096-sample record scatters by about 0.16 dB rms, so 16 seeds are averaged
    readings = np.array([spectrum.measure(tone() + noise(seed), CYCLES) for seed in range(16)])
    assert abs(readings[:, 0].mean() - NOISE_DB) < 0.2
    assert abs(readings[:, 1].mean() - NOISE_DB) < 0.2

    # without the refill of the harmonic bins SNR would read 0.19 dB high
    assert abs((readings[:, 1] - readings[:, 0]).mean()) < 0.05


def test_clean_tone_leaves_its_bins_empty():
    assert spectrum.measure(tone(), CYCLES).sndr_db > 200


@pytest.mark.parametrize("offset", [2, -2])
def test_spur_inside_tone_bins_counts_as_signal(offset):
    record = tone() + tone(CYCLES + offset, amplitude=1e-2, phase=1.1)
    assert spectrum.measure(record, CYCLES).sndr_db > 150


@pytest.mark.parametrize("offset", [9, -9])
def test_spur_outside_tone_bins_counts_as_distortion(offset):
    record = tone() + tone(CYCLES + offset, amplitude=1e-2, phase=1.1)
    assert spectrum.measure(record, CYCLES).sndr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("drift, low, high", [(2, 150, 300), (9, 19.99, 20.01)])
def test_dc_bins_are_left_out(drift, low, high):
    record = tone() + tone(drift, amplitude=0.1, phase=0.7)
    assert low < spectrum.measure(record, CYCLES).sndr_db < high


@pytest.mark.parametrize("index, low, high", [(0, 100, 300), (LENGTH - 1, 100, 300), (LENGTH // 2, 0, 40)])
def test_window_hides_the_record_edges(index, low, high):
    record = tone()
    record[index] += 0.5
    assert low < spectrum.measure(record, CYCLES).sndr_db < high


def test_doubled_noise_reads_6p02_db_lower():
    single = spectrum.measure(tone() + noise(1), CYCLES)
    double = spectrum.measure(tone() + 2 * noise(1), CYCLES)
    assert single.sndr_db - double.sndr_db == pytest.approx(20 * math.log10(2), abs=0.2)
    assert single.snr_db - double.snr_db == pytest.approx(20 * math.log10(2), abs=0.2)


def test_scale_and_offset_do_not_move_the_reading():
    reference = spectrum.measure(tone() + noise(2), CYCLES)
    scaled = spectrum.measure(1e-3 * (tone() + noise(2)) + 0.6, CYCLES)
    assert scaled.sndr_db == pytest.approx(reference.sndr_db, abs=1e-6)
    assert scaled.snr_db == pytest.approx(reference.snr_db, abs=1e-6)


def test_quantised_sine_4096_samples():
    result = spectrum.measure(quantised(CYCLES, LENGTH), CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 8 + 1.76, abs=0.2)


def test_quantised_sine_7_cycles_in_128_samples():
    # reads 51.35 dB, the tone bench's ideal figure; the reading moves from
    # 49.4 to 53.0 dB with the phase of the quantiser, so the construction is fixed
    result = spectrum.measure(quantised(7, 128), 7, length=128)
    assert result.sndr_db == pytest.approx(51.3, abs=0.1)

    # harmonics 2 to 9 and their +-5 bins cover bins 9 to 64
    assert math.isnan(result.snr_db)


def test_quantised_sine_7_cycles_in_128_samples_unwindowed():
    # the same codes read coherently without a window, where the tone holds
    # one bin: the reference that the datasheet gives beside the 51.3 dB
    record = quantised(7, 128)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    sndr_db = 10 * math.log10(power[7] / (power[1:].sum() - power[7]))
    assert sndr_db == pytest.approx(49.71, abs=0.01)


# harmonics and sign

@pytest.mark.parametrize("sign", [1, -1])
def test_third_harmonic_separates_snr_from_sndr(sign):
    harmonic = 10 ** (-40 / 20)
    record = tone() + sign * tone(amplitude=harmonic, harmonic=3) + noise(3, snr_db=70)
    result = spectrum.measure(record, CYCLES)
    assert result.sndr_db == pytest.approx(40.0, abs=0.2)
    assert result.snr_db > result.sndr_db + 25


def test_aliased_harmonic_is_removed():
    cycles = 1601  # third harmonic folds to bin 707
    record = tone(cycles) + tone(cycles, amplitude=1e-2, harmonic=3) + noise(4, snr_db=70)
    result = spectrum.measure(record, cycles)
    assert result.sndr_db == pytest.approx(40.0, abs=0.2)
    assert result.snr_db > 65


def test_inverted_record_reads_the_same():
    record = tone() + tone(amplitude=3e-3, harmonic=2) + noise(5)
    upright = spectrum.measure(record, CYCLES)
    inverted = spectrum.measure(-record, CYCLES)
    assert inverted.sndr_db == pytest.approx(upright.sndr_db, abs=1e-9)
    assert inverted.snr_db == pytest.approx(upright.snr_db, abs=1e-9)


# bad records

@pytest.mark.parametrize("length", [LENGTH - 1, LENGTH + 1, 128])
def test_wrong_length_fails(length):
    with pytest.raises(ValueError):
        spectrum.measure(np.resize(tone(), length), CYCLES)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_fails(bad):
    record = tone()
    record[1000] = bad
    with pytest.raises(ValueError):
        spectrum.measure(record, CYCLES)


@pytest.mark.parametrize("cycles", [9, 1, 0, -7, 2, 2053, 7.0, "7", True])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(ValueError):
        spectrum.measure(tone(), cycles)


def test_constant_record_fails():
    with pytest.raises(ValueError):
        spectrum.measure(np.full(LENGTH, 0.6), CYCLES)


def test_non_numeric_samples_fail():
    with pytest.raises(ValueError):
        spectrum.measure(["x"] * LENGTH, CYCLES)


# command line

def test_command_line_drops_start_up_samples(tmp_path):
    expected = spectrum.measure(quantised(7, 128), 7, length=128)
    start_up = np.full(20, 255.0)
    path = write(tmp_path / "tone.txt", np.concatenate([start_up, quantised(7, 128)]))
    done = run(path, "--cycles", "7", "--length", "128", "--drop", "20")
    assert done.returncode == 0, done.stderr
    # 7 cycles in 128 samples leave no noise bin off the harmonics, so no SNR
    # figure is printed, and stderr says why
    assert done.stdout.splitlines() == [f"sndr_db = {expected.sndr_db:.3f}"]
    assert "SNR is undefined" in done.stderr


def test_command_line_single_column_and_comments(tmp_path):
    record = tone() + noise(6)
    path = write(tmp_path / "tone.txt", record, times=False)
    path.write_text("# model output\n" + path.read_text())
    expected = spectrum.measure(record, CYCLES)
    done = run(path, "--cycles", str(CYCLES))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"sndr_db = {expected.sndr_db:.3f}", f"snr_db = {expected.snr_db:.3f}"]


def test_command_line_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt", "--cycles", "7", "--length", "128")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr


@pytest.mark.parametrize("garble", ["5.0e-9 0.5x", "5.0e-9", "5.0e-9 0.5 0.5", "time v(out)", "", "5.0e-9 nan", "5.0e-9 inf"])
def test_command_line_bad_line_fails(tmp_path, garble):
    path = write(tmp_path / "tone.txt", quantised(7, 128))
    lines = path.read_text().splitlines()
    lines[60] = garble
    path.write_text("\n".join(lines) + "\n")
    done = run(path, "--cycles", "7", "--length", "128")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr


@pytest.mark.parametrize("count", [127, 129, 0])
def test_command_line_wrong_length_fails(tmp_path, count):
    record = np.resize(quantised(7, 128), count)
    done = run(write(tmp_path / "tone.txt", record), "--cycles", "7", "--length", "128")
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_line_short_after_drop_fails(tmp_path):
    done = run(write(tmp_path / "tone.txt", quantised(7, 128)), "--cycles", "7", "--length", "128", "--drop", "1")
    assert done.returncode != 0
    assert done.stdout == ""
