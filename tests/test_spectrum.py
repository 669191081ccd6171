from pathlib import Path

import numpy as np
import pytest

from measure import spectrum

CASES = Path(__file__).parent / "cases"
LSB = 0.4 / 128
N = 4096
CYCLES = 2039
AMPLITUDE = 64 * LSB * 10 ** (-0.5 / 20)      # -0.5 dBFS of the 0.4 V span


def sine(amplitude=AMPLITUDE, n=N, cycles=CYCLES, phase=0.3):
    k = np.arange(n)
    return 0.8 + amplitude * np.sin(2 * np.pi * cycles * k / n + phase)


def quantise(v):
    return spectrum.ideal_quantiser(v, 0.6, LSB, 127)


def test_ideal_quantiser_sndr_matches_analytic():
    # uniform quantisation error of 1/12 LSB^2 against a sine of amplitude A (LSB): SNDR = 10 log(6 A^2)
    a = AMPLITUDE / LSB
    analytic = 10 * np.log10(6 * a * a)
    assert analytic == pytest.approx(43.40, abs=0.01)
    assert spectrum.sndr_db(quantise(sine()), CYCLES) == pytest.approx(analytic, abs=0.1)


def test_fewer_bits_lose_six_db():
    # a 6-bit quantiser over the same span: LSB twice as wide, 6.02 dB less
    codes = spectrum.ideal_quantiser(sine(), 0.6, 2 * LSB, 63)
    assert spectrum.sndr_db(codes, CYCLES) == pytest.approx(43.40 - 6.02, abs=0.25)


def test_sine_with_known_noise():
    rng = np.random.default_rng(7)
    sigma = 0.5 * LSB
    v = sine() + rng.normal(0.0, sigma, N)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / sigma ** 2)      # 38.6 dB
    assert spectrum.sndr_db(v, CYCLES) == pytest.approx(expected, abs=0.2)
    # twice the noise power reads 3 dB lower
    v2 = sine() + rng.normal(0.0, sigma * np.sqrt(2), N)
    assert spectrum.sndr_db(v2, CYCLES) == pytest.approx(expected - 3.01, abs=0.2)


def test_harmonic_counts_as_distortion():
    k = np.arange(N)
    # a third harmonic 40 dB below the fundamental, alone: SNDR 40 dB
    v = np.sin(2 * np.pi * 5 * k / N) + 0.01 * np.sin(2 * np.pi * 15 * k / N)
    assert spectrum.sndr_db(v, 5) == pytest.approx(40.0, abs=0.01)


def test_nyquist_bin_counts_once():
    k = np.arange(N)
    # a tone at fs/2 of amplitude b carries b^2 of power, a sine of amplitude 1 carries 1/2
    v = np.sin(2 * np.pi * 5 * k / N) + 0.01 * np.cos(np.pi * k)
    assert spectrum.sndr_db(v, 5) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.01)


def test_wrong_fundamental_raises():
    with pytest.raises(ValueError):
        spectrum.sndr_db(quantise(sine()), CYCLES - 1)
    with pytest.raises(ValueError):
        spectrum.sndr_db(quantise(sine()), 0)


def test_bad_records_raise():
    with pytest.raises(ValueError):
        spectrum.sndr_db([], 1)
    v = sine()
    v[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(v, CYCLES)
    # a constant record has no fundamental
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(N, 64.0), CYCLES)


def ramp_codes(widths, per_lsb=64, below=4, above=4):
    """Codes of a slow linear ramp through a quantiser whose code k has width widths[k] (LSB).

    Codes 0 and 127 are the ends; the ramp starts `below` LSB under code 1's transition and ends `above`
    LSB over code 127's.
    """
    edges = np.concatenate(([0.0], np.cumsum(widths[1:127])))     # transitions into codes 1..127
    v = np.arange(-below * per_lsb, (edges[-1] + above) * per_lsb) / per_lsb + 0.5 / per_lsb
    codes = np.searchsorted(edges, v, side="right")
    return v, codes


def planted(values):
    widths = np.ones(128)
    for code, dnl in values.items():
        widths[code] = 1 + dnl
    return widths


@pytest.mark.parametrize("plant", [{40: 0.5, 41: -0.5}, {40: -0.5, 41: 0.5}, {40: 1.0, 41: -1.0}])
def test_histogram_dnl_reads_planted_codes(plant):
    _, codes = ramp_codes(planted(plant))
    dnl = spectrum.dnl_from_histogram(codes, 1, 126)
    for code, value in plant.items():
        assert dnl[code - 1] == pytest.approx(value, abs=0.02)
    others = np.delete(dnl, [code - 1 for code in plant])
    assert np.max(np.abs(others)) < 0.02


def test_histogram_missing_code_reads_minus_one():
    _, codes = ramp_codes(planted({40: 1.0, 41: -1.0}))
    assert not np.any(codes == 41)
    assert spectrum.dnl_from_histogram(codes, 1, 126)[40] == pytest.approx(-1.0)


@pytest.mark.parametrize("plant", [{40: 0.5, 41: -0.5}, {40: -0.5, 41: 0.5}])
def test_transition_dnl_reads_planted_codes(plant):
    v, codes = ramp_codes(planted(plant))
    dnl = spectrum.dnl_from_transitions(v * LSB, codes, 1, 126, LSB)
    for code, value in plant.items():
        assert dnl[code - 1] == pytest.approx(value, abs=0.02)


def test_transition_dnl_needs_the_whole_span():
    v, codes = ramp_codes(np.ones(128), above=-3)
    with pytest.raises(ValueError):
        spectrum.dnl_from_transitions(v * LSB, codes, 1, 126, LSB)
    v, codes = ramp_codes(np.ones(128), below=-3)
    with pytest.raises(ValueError):
        spectrum.dnl_from_transitions(v * LSB, codes, 1, 126, LSB)
    with pytest.raises(ValueError):
        spectrum.dnl_from_transitions(v[::-1] * LSB, codes[::-1], 1, 126, LSB)


@pytest.mark.parametrize("values, expected", [([0.1, -0.7, 0.3], (0.7, 1)), ([0.3, 0.7, -0.1], (0.7, 1)),
                                              ([-0.2, 0.1], (0.2, 0)), ([0.1, -0.2], (0.2, 1))])
def test_worst_in_both_orders(values, expected):
    assert spectrum.worst(values) == pytest.approx(expected)


def test_histogram_rejects_bad_records():
    with pytest.raises(ValueError):
        spectrum.dnl_from_histogram([], 1, 126)
    with pytest.raises(ValueError):
        spectrum.dnl_from_histogram([1.5, 2.0, 3.0], 1, 126)
    with pytest.raises(ValueError):
        spectrum.dnl_from_histogram([0, 0, 127], 1, 126)


def test_read_codes():
    codes = spectrum.read_codes(CASES / "codes_sine64.txt")
    assert codes.size == 64
    assert spectrum.sndr_db(codes, 29) > 30
    for name in ("codes_garbled.txt", "codes_empty.txt", "codes_blank.txt"):
        with pytest.raises(ValueError):
            spectrum.read_codes(CASES / name)
    with pytest.raises(FileNotFoundError):
        spectrum.read_codes(CASES / "codes_missing.txt")
