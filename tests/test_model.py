import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import bench  # noqa: E402
import decks  # noqa: E402
import spectrum  # noqa: E402

UNIT = 7.84e-6
LOAD = 50.0
LSB = 2 * LOAD * UNIT


def ideal_parameters(delay=0.0, tau=0.001):
    return bench.ideal_parameters(UNIT, LOAD, delay=delay, tau=tau)


def run(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_parameters(folder / "model_parameters.txt", parameters)
    bench.run_model(folder, 1.2, 1.2)
    return bench.model_static(folder), bench.record(folder, "model_tone.txt")


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ideal"), ideal_parameters())


def tone_level(index):
    phase = 2 * np.pi * bench.TONE_CYCLES * (index % bench.LENGTH) / bench.LENGTH
    return 127.5 + 127.5 * np.sin(phase)


def quantised_tone():
    return np.clip(np.floor(tone_level(np.arange(bench.LENGTH)) + 0.5), 0, 255)


def recorded_codes():
    """The code behind each sample of the tone record and the one before it,
    and the samples where either sits on a half code, which the harness's
    sine may round the other way."""
    level = tone_level(bench.START_UP + np.arange(-1, bench.LENGTH))
    codes = np.clip(np.floor(level + 0.5), 0, 255).astype(int)
    tie = np.abs(level - np.floor(level) - 0.5) < 1e-9
    return codes[1:], codes[:-1], tie[1:] | tie[:-1]


def quantiser_sndr():
    return spectrum.measure(quantised_tone(), bench.TONE_CYCLES, bench.LENGTH).sndr_db


def sndr(tone):
    return spectrum.measure(tone, bench.TONE_CYCLES, bench.LENGTH).sndr_db


def test_ideal_elements_give_a_straight_transfer(ideal):
    static, _ = ideal
    line = LSB * (np.arange(256) - 127.5)
    assert np.abs(static - line).max() / LSB < 1e-4


def test_ideal_elements_give_the_quantiser_sndr(ideal):
    _, tone = ideal
    assert 49.0 < quantiser_sndr() < 51.0
    assert sndr(tone) == pytest.approx(quantiser_sndr(), abs=0.05)


# A sample that straddled two codes would read above the quantiser: with a
# window from one falling edge to the next and a 0.1 ns time constant,
# 51.15 dB at 0.6 ns and 53.08 dB at 2.5 ns.
@pytest.mark.parametrize("delay", [0.0, 0.6, 2.5])
def test_each_sample_holds_its_own_code(tmp_path, delay):
    _, tone = run(tmp_path, ideal_parameters(delay=delay))
    codes, _, tie = recorded_codes()
    assert tie.sum() <= 4
    assert np.abs(tone / LSB - (codes - 127.5))[~tie].max() < 1e-3
    assert sndr(tone) == pytest.approx(quantiser_sndr(), abs=0.05)


def test_settling_time_constant_costs_little(tmp_path):
    # a common settling is a two-tap filter, 0.98 and 0.02 at 0.1 ns in 5 ns
    _, tone = run(tmp_path, ideal_parameters(delay=0.6, tau=0.1))
    assert sndr(tone) == pytest.approx(quantiser_sndr(), abs=0.2)


def test_known_glitch_areas(tmp_path):
    # R A / T in the sample of each transition: half an LSB on the way up,
    # a quarter LSB the other way on the way down
    element = 16
    clean = ideal_parameters(delay=0.6, tau=0.1)
    glitchy = ideal_parameters(delay=0.6, tau=0.1)
    area_rise = 0.5 * LSB * bench.CLOCK_NS / LOAD
    area_fall = -0.25 * LSB * bench.CLOCK_NS / LOAD
    glitchy["glitch_rise"][element] = area_rise
    glitchy["glitch_fall"][element] = area_fall
    _, reference = run(tmp_path / "clean", clean)
    _, tone = run(tmp_path / "glitch", glitchy)

    codes, before, tie = recorded_codes()
    now = np.array([decks.element_on(code, element) for code in codes])
    then = np.array([decks.element_on(code, element) for code in before])
    expected = np.where(now & ~then, 0.5, 0.0) + np.where(then & ~now, -0.25, 0.0)
    assert (now & ~then).sum() > 100 and (then & ~now).sum() > 100
    assert np.abs((tone - reference) / LSB - expected)[~tie].max() < 1e-3


def test_falling_later_than_rising(tmp_path):
    # Rising 0.6 ns and falling 0.9 ns after the edge, against an output
    # delay of 0.75 ns: a rising element lands 0.15 ns inside the window
    # before its code, a falling one stays 0.15 ns into its code's window,
    # each 0.03 LSB a unit. Swapped directions would flip both signs.
    parameters = ideal_parameters(delay=0.6)
    parameters["delay_fall"][:] = 0.9
    _, tone = run(tmp_path, parameters)

    def units(now, then):
        return sum(decks.WEIGHTS[k] * (decks.element_on(now, k) and not decks.element_on(then, k))
                   for k in range(decks.ELEMENTS))

    # the last sample's next code is the two-tone record's first
    codes, before, tie = recorded_codes()
    codes, before, after = codes[:-1], before[:-1], codes[1:]
    rising_next = np.array([units(later, code) for code, later in zip(codes, after)])
    falling_here = np.array([units(earlier, code) for code, earlier in zip(codes, before)])
    expected = 0.03 * (rising_next + falling_here)
    usable = ~(tie[:-1] | tie[1:])
    assert rising_next.max() > 20 and falling_here.max() > 20
    assert np.abs(tone[:-1] / LSB - (codes - 127.5) - expected)[usable].max() < 2e-3


def circuit_like_parameters(shift):
    """Element currents, delays, time constants and glitches of the spread the
    model bench reads from the transistors, with every delay moved by shift."""
    rng = np.random.default_rng(7)
    weights = np.array(decks.WEIGHTS, dtype=float)
    parameters = ideal_parameters()
    parameters["current_p"] = UNIT * weights * (1 + 0.015 / np.sqrt(weights) * rng.standard_normal(decks.ELEMENTS))
    parameters["current_n"] = parameters["current_p"] * (1 + 1e-3 * rng.standard_normal(decks.ELEMENTS))
    parameters["delay_rise"] = 0.5 + 0.03 * rng.random(decks.ELEMENTS) + shift
    parameters["delay_fall"] = 0.52 + 0.03 * rng.random(decks.ELEMENTS) + shift
    parameters["tau_rise"] = 0.05 + 0.025 * rng.random(decks.ELEMENTS)
    parameters["tau_fall"] = 0.05 + 0.025 * rng.random(decks.ELEMENTS)
    parameters["glitch_rise"] = -1.5e-7 * weights
    parameters["glitch_fall"] = 2.5e-7 * weights
    parameters["noise_rms"] = 155e-9
    return parameters


def test_a_common_delay_leaves_the_record(tmp_path):
    _, reference = run(tmp_path / "none", circuit_like_parameters(0.0))
    assert sndr(reference) < quantiser_sndr() - 0.05
    for shift in (0.6, 2.5):
        _, tone = run(tmp_path / f"shift{shift}", circuit_like_parameters(shift))
        assert np.abs(tone - reference).max() / LSB < 1e-3
        assert sndr(tone) == pytest.approx(sndr(reference), abs=0.01)


def test_quicker_elements_leave_the_static_transfer(tmp_path):
    # binary elements 0.2 ns ahead of the units' mean delay move before the
    # output's own delay, up to 0.6 LSB into a window that ended there
    parameters = ideal_parameters(delay=0.6)
    parameters["delay_rise"][decks.UNARY:] = 0.4
    parameters["delay_fall"][decks.UNARY:] = 0.4
    static, _ = run(tmp_path, parameters)
    line = LSB * (np.arange(256) - 127.5)
    assert np.abs(static - line).max() / LSB < 1e-4


@pytest.mark.parametrize("element", [3, 16])
def test_one_element_high_by_one_lsb(ideal, tmp_path, element):
    # one unit more in the element: its own step grows by one LSB, so the
    # codes that use it move half an LSB up and the others half an LSB down
    parameters = ideal_parameters()
    parameters["current_p"][element] += UNIT
    parameters["current_n"][element] += UNIT
    static, _ = run(tmp_path, parameters)
    moved = (static - ideal[0]) / LSB
    uses = np.array([decks.element_on(code, element) for code in range(256)])
    assert moved[uses] == pytest.approx(np.full(uses.sum(), 0.5), abs=1e-4)
    assert moved[~uses] == pytest.approx(np.full((~uses).sum(), -0.5), abs=1e-4)


@pytest.mark.parametrize("relative", [0.01, 0.02])
def test_bias_noise_grows_with_the_distance_from_mid_scale(ideal, tmp_path, relative):
    # Every unit scaled by 1 + g moves a sample by g (code - 127.5) LSB, so
    # the residual over that distance reads g's spread, and nothing at
    # mid-scale.
    parameters = ideal_parameters()
    parameters["noise_bias"] = relative
    _, tone = run(tmp_path, parameters)
    codes, _, tie = recorded_codes()
    distance = codes - 127.5
    residual = (tone - ideal[1]) / LSB
    far = (np.abs(distance) > 60) & ~tie
    near = (np.abs(distance) < 2) & ~tie
    assert far.sum() > 1000 and near.sum() > 20
    assert np.std(residual[far] / distance[far]) == pytest.approx(relative, rel=0.1)
    assert np.abs(residual[near]).max() < 4 * relative


def test_bias_noise_from_the_two_noise_figures():
    # 300 nA at full scale over 100 nA at mid-scale leaves sqrt(8) 100 nA
    assert bench.bias_noise(100e-9, 300e-9, 2e-3) == pytest.approx(math.sqrt(8) * 100e-9 / 2e-3)
    assert bench.bias_noise(100e-9, 90e-9, 2e-3) == 0.0
    with pytest.raises(bench.BenchError):
        bench.bias_noise(float("nan"), 300e-9, 2e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, 1.2, 1.2)


def test_unknown_parameter_fails(tmp_path):
    parameters = ideal_parameters()
    parameters["gain_error"] = 1.0
    bench.write_parameters(tmp_path / "model_parameters.txt", parameters)
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, 1.2, 1.2)


def test_two_tone_imd3_of_a_known_cubic():
    # x + a x^3 with two tones of amplitude A puts 3/4 a A^3 at 2 f1 - f2 and 2 f2 - f1
    samples = np.arange(4096)
    amplitude, cubic = 0.5, 0.01
    tones = amplitude * (np.sin(2 * np.pi * 199 * samples / 4096) + np.sin(2 * np.pi * 211 * samples / 4096))
    expected = 20 * math.log10(0.75 * cubic * amplitude ** 3 / amplitude)
    assert spectrum.two_tone_imd3(tones + cubic * tones ** 3, (211, 199)) == pytest.approx(expected, abs=0.1)


def test_two_tone_imd3_doubles_with_the_cubic():
    samples = np.arange(4096)
    tones = 0.5 * (np.sin(2 * np.pi * 199 * samples / 4096) + np.sin(2 * np.pi * 211 * samples / 4096))
    small = spectrum.two_tone_imd3(tones + 0.001 * tones ** 3, (199, 211))
    large = spectrum.two_tone_imd3(tones + 0.002 * tones ** 3, (199, 211))
    assert large - small == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("samples", [np.zeros(4095), np.full(4096, np.nan), np.ones(4096)])
def test_two_tone_imd3_bad_record_fails(samples):
    with pytest.raises(ValueError):
        spectrum.two_tone_imd3(samples, (199, 211))
