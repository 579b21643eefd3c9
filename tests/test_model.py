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


def ideal_parameters():
    return bench.ideal_parameters(UNIT, LOAD, delay=0.0, tau=0.001)


def run(folder, parameters):
    bench.write_parameters(folder / "model_parameters.txt", parameters)
    bench.run_model(folder, 1.2, 1.2)
    return bench.model_static(folder), bench.record(folder, "model_tone.txt")


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ideal"), ideal_parameters())


def quantised_tone():
    phase = 2 * np.pi * bench.TONE_CYCLES * np.arange(bench.LENGTH) / bench.LENGTH
    return np.clip(np.floor(127.5 + 127.5 * np.sin(phase) + 0.5), 0, 255)


def test_ideal_elements_give_a_straight_transfer(ideal):
    static, _ = ideal
    line = LSB * (np.arange(256) - 127.5)
    assert np.abs(static - line).max() / LSB < 1e-4


def test_ideal_elements_give_the_quantiser_sndr(ideal):
    _, tone = ideal
    expected = spectrum.measure(quantised_tone(), bench.TONE_CYCLES, bench.LENGTH).sndr_db
    measured = spectrum.measure(tone, bench.TONE_CYCLES, bench.LENGTH).sndr_db
    assert 49.0 < expected < 51.0
    assert measured == pytest.approx(expected, abs=0.05)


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
