"""Known-answer tests of the adc_model bench's measurement: the trio fit, the pulse-time reading and the noise
terms' integration and conversion to LSB."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("adc_model", ROOT / "benches" / "adc_model.py")
adc_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_model)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
# planted converter: t_off 0.4 ns, A 57 ns/V, curvature 0.02 /V, unit shifts 0.099 V and 0.101 V (as S = A x)
PLANTED = (0.4, 57.0, 0.02, 57.0 * 0.099, 57.0 * 0.101)
VTRIP = 0.33


def planted_times(params=PLANTED):
    v = np.array(adc_model.LEVELS[adc_model.WARMUP:])
    k = np.array(adc_model.SHIFTS[adc_model.WARMUP:])
    return v, k, adc_model.model_time(params, v, k, VTRIP)


def test_fit_recovers_planted_converter():
    v, k, t = planted_times()
    got, resid = adc_model.fit_in(v, k, t, VTRIP)
    assert np.allclose(got, PLANTED, rtol=1e-6, atol=1e-9)
    assert np.max(np.abs(resid)) < 1e-9


def test_fit_tells_the_two_shifts_apart():
    # the unequal shifts in both orders: each must come back as its own unit's
    swapped = (PLANTED[0], PLANTED[1], PLANTED[2], PLANTED[4], PLANTED[3])
    for params in (PLANTED, swapped):
        v, k, t = planted_times(params)
        got, _ = adc_model.fit_in(v, k, t, VTRIP)
        assert got[3] / got[1] == pytest.approx(params[3] / params[1], abs=1e-9)
        assert got[4] / got[1] == pytest.approx(params[4] / params[1], abs=1e-9)


def test_fit_slope_not_halved_or_sign_swapped():
    v, k, t = planted_times()
    got, _ = adc_model.fit_in(v, k, 2 * t, VTRIP)
    assert got[1] == pytest.approx(2 * PLANTED[1], rel=1e-6)
    got, _ = adc_model.fit_in(v, k, t, VTRIP)
    assert got[1] > 0 and got[3] > 0 and got[4] > 0


def test_fit_needs_every_shift():
    v, k, t = planted_times()
    keep = k != 2
    with pytest.raises(RuntimeError):
        adc_model.fit_in(v[keep], k[keep], t[keep], VTRIP)


def record(fall_ns, missing=None):
    """Pulses that rise at each conversion's ramp start and fall fall_ns[c] later (None: never falls)."""
    n = len(adc_model.LEVELS)
    t = np.arange(0.0, adc_model.PERIOD_NS * n + 5, 0.01) * 1e-9
    rec = {"time": t}
    for c, node in (("in", "pin"), ("lo", "plo"), ("mid", "pmid")):
        v = np.zeros_like(t)
        for i in range(n):
            start = adc_model.RAMP_NS + adc_model.PERIOD_NS * i
            up = np.clip((t * 1e9 - start) / 0.02, 0, 1)
            down = 0 if (missing == (c, i)) else np.clip((t * 1e9 - start - fall_ns[c]) / 0.02, 0, 1)
            v = np.maximum(v, VDD * (up - down))
        rec[f"v({node})"] = v
        rec[f"v(xtrio.x{c}.top)"] = np.full_like(t, 0.3 + 0.01 * len(c))
    return rec


def test_pulse_times_known_falls():
    falls = {"in": 7.25, "lo": 3.5, "mid": 15.1}
    times, trips = adc_model.pulse_times(record(falls), VDD)
    for c, expected in falls.items():
        # the fall crosses vdd/2 half its 20 ps edge after its start
        assert np.allclose(times[c], expected + 0.01, atol=2e-3)
    assert np.allclose(trips["in"], 0.32) and np.allclose(trips["mid"], 0.33)


def test_pulse_times_missing_fall_fails():
    falls = {"in": 7.25, "lo": 3.5, "mid": 15.1}
    with pytest.raises(RuntimeError):
        adc_model.pulse_times(record(falls, missing=("mid", 12)), VDD)


def test_load_garbled_and_empty_fail(tmp_path):
    bad = tmp_path / "trio.txt"
    bad.write_text("time v(pin) v(plo)\n0 1 2\n1 2\n2 3 4\n")
    with pytest.raises((RuntimeError, ValueError)):
        adc_model.load(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        adc_model.load(empty)


# NOISE
F = np.logspace(3, 10, 141)            # the decks' sweep, dec 20 from 1 kHz to 10 GHz
WHITE = 2e-12                           # A or V per root Hz, as in tests/cases/noise_white.txt


def test_window_white_is_half_s_t():
    # the charge of white current noise over T: S T / 2 (one-sided S); a factor of 2 either way fails
    s = np.full_like(F, WHITE)
    for t in (16e-9, 22e-9, 40e-9):
        got = adc_model.window_power(F, s, t, adc_model.F_LOW_HZ)
        assert got == pytest.approx(WHITE ** 2 * t / 2, rel=0.01)


def test_window_slow_noise_is_a_constant_over_the_pulse():
    # noise only below 100 kHz, far under 1/T: the pulse sees it as a constant, variance T^2 times its power
    s = WHITE * 100 / (1 + (F / 1e5) ** 4)
    t = 20e-9
    power = adc_model.band_power(F, s, adc_model.F_LOW_HZ)
    assert adc_model.window_power(F, s, t, adc_model.F_LOW_HZ) == pytest.approx(t ** 2 * power, rel=0.02)


def test_band_power_of_one_pole():
    # S0 / (1 + (f/fp)^2) from f_low to 10 GHz: S0 fp (atan(10 GHz/fp) - atan(f_low/fp))
    fp = 3e6
    s = WHITE / np.sqrt(1 + (F / fp) ** 2)
    f_low = adc_model.F_LOW_HZ
    expected = WHITE ** 2 * fp * (np.arctan(F[-1] / fp) - np.arctan(f_low / fp))
    assert adc_model.band_power(F, s, f_low) == pytest.approx(expected, rel=0.01)


def test_loop_highpass_weight():
    w = adc_model.loop_highpass(1e6)
    assert w(np.array([1e6]))[0] == pytest.approx(0.5)
    assert w(np.array([1e9]))[0] == pytest.approx(1.0, abs=1e-5)


def test_sink_terms_white_known_answer():
    # own share white, no shared share: in and lo pulses of 22 and 16 ns at 42.5 uA, 181.9 ps an LSB
    s = np.full_like(F, WHITE)
    i, t_lo, t_in, t_lsb = 42.5e-6, 16e-9, 22e-9, 181.9e-12
    got = adc_model.sink_terms(F, s, s, i, t_lo, t_in, t_lsb, 1.27e6)
    var = WHITE ** 2 * (t_in + t_lo) / 2 / i ** 2
    assert got["local_lsb"] == pytest.approx(np.sqrt(var) / t_lsb, rel=0.01)
    assert got["rate_s"] == pytest.approx(WHITE ** 2 / (2 * i ** 2), rel=0.01)
    assert got["shared_lsb"] < 1e-6


def test_sink_terms_shared_is_a_common_gain():
    # a shared share of 1 % of the current, all below 100 kHz, with no loop: g = 1 %, 64 g / sqrt(3) LSB
    i, t = 42.5e-6, 22e-9
    slow = 1 / (1 + (F / 1e5) ** 4)
    shared = slow / np.sqrt(adc_model.band_power(F, slow, adc_model.F_LOW_HZ)) * 0.01 * i
    local = np.full_like(F, WHITE)
    total = np.sqrt(local ** 2 + shared ** 2)
    got = adc_model.sink_terms(F, total, local, i, 16e-9, t, 181.9e-12, 1.0)
    assert got["gain"] == pytest.approx(0.01, rel=0.02)
    assert got["shared_lsb"] == pytest.approx(64 * 0.01 / np.sqrt(3), rel=0.02)


def test_zcd_terms_known_answer():
    # white output over 3.9 kHz .. 10 GHz, gain 50, ramp 57 ns/V
    s = np.full_like(F, 1e-6)
    got = adc_model.zcd_terms(F, s, 50.0, 57e-9, 181.9e-12)
    v = 1e-6 * np.sqrt(F[-1] - adc_model.F_LOW_HZ) / 50
    assert got["v_rms"] == pytest.approx(v, rel=0.01)
    assert got["lsb"] == pytest.approx(v * 57e-9 * np.sqrt(2) / 181.9e-12, rel=0.01)
    with pytest.raises(RuntimeError):
        adc_model.zcd_terms(F, s, 0.9, 57e-9, 181.9e-12)


def test_line_terms_random_walk():
    # local only: 64 independent stages, tap 64 at 8 times a stage's rms
    s = np.full_like(F, 1e-8)
    spectra = {(inv, share): (F, s) for inv in ("x", "y") for share in ("total", "local")}
    slopes = {"x": -1e10, "y": 5e9}
    got = adc_model.line_terms(spectra, slopes, 181.9e-12, 1.27e6)
    band = 1e-16 * (F[-1] - adc_model.F_LOW_HZ)
    stage = np.sqrt(band / 1e20 + band / 25e18)
    assert got["stage_local_s"] == pytest.approx(stage, rel=0.01)
    assert got["jit64_s"] == pytest.approx(8 * stage, rel=0.01)
    with pytest.raises(RuntimeError):
        adc_model.line_terms(spectra, {"x": 0.0, "y": 5e9}, 181.9e-12, 1.27e6)


def test_density_reads_a_noise_file():
    f, s = adc_model.density(CASES / "noise_white.txt")
    assert f.size == 141 and np.allclose(s, WHITE)
    assert adc_model.band_power(f, s, adc_model.F_LOW_HZ) == pytest.approx(WHITE ** 2 * (1e10 - adc_model.F_LOW_HZ),
                                                                       rel=0.01)


def test_density_missing_or_garbled_fails(tmp_path):
    for name in ("noise_garbled.txt", "noise_short.txt"):
        with pytest.raises(RuntimeError):
            adc_model.density(CASES / name)
    with pytest.raises(RuntimeError):
        adc_model.density(tmp_path / "noise_sink.txt")


def test_values_missing_or_empty_fails():
    log = CASES / "noise_converter_cut.log"
    got = adc_model.values(log, ["i_sink", "zcd_trip_v"])
    assert got["i_sink"] == pytest.approx(4.24708e-5)
    with pytest.raises(RuntimeError):
        adc_model.values(log, ["zcd_z_v"])          # echoed without a number
    with pytest.raises(RuntimeError):
        adc_model.values(log, ["zcd_gain"])         # never echoed


def test_cell_lines_missing_device_fails():
    text = ".subckt tidora_vpc a b\nXMz z top vss vss sg13_lv_nmos w=2u l=7u ; comment\n.ends tidora_vpc\n"
    assert adc_model.cell_lines(text, "tidora_vpc", ["XMz"]) == "XMz z top vss vss sg13_lv_nmos w=2u l=7u"
    with pytest.raises(RuntimeError):
        adc_model.cell_lines(text, "tidora_vpc", ["XMz", "XMzl"])
    with pytest.raises(RuntimeError):
        adc_model.cell_lines(text, "tidora_vpc3", ["XMz"])
