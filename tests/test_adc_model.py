"""Known-answer tests of the adc_model bench's measurement: the trio fit and the pulse-time reading."""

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
