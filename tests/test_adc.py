import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("adc", ROOT / "benches" / "adc.py")
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)

VDD = 1.2


def pulse_record(edges_ns, conversions):
    """Edge record of `conversions` conversions: each node rises at its rise time and falls at its fall
    time (ns after the conversion's clock edge), with 20 ps edges."""
    t = [0.0]
    for n in range(conversions):
        for offset in np.arange(0.0, adc.PERIOD_NS, 0.01):
            t.append((adc.FIRST_EDGE_NS + adc.PERIOD_NS * n + offset) * 1e-9)
    t = np.array(t)
    record = {"time": t}
    for node, (rise, fall) in edges_ns.items():
        v = np.zeros_like(t)
        for n in range(conversions):
            base = adc.FIRST_EDGE_NS + adc.PERIOD_NS * n
            if rise is not None:
                up = np.clip((t * 1e9 - base - rise) / 0.02, 0, 1)
                down = np.clip((t * 1e9 - base - fall) / 0.02, 0, 1) if fall is not None else 0
                v = np.maximum(v, VDD * (up - down))
        record[f"v({node})"] = v
    return record


# pulses rise at 3 ns; lo falls at 8 ns, mid at 19.2 ns: T_A = 11.2 ns, an LSB 0.175 ns
EDGES = {
    "xdut.plo": (3.0, 8.0),
    "xdut.pmid": (3.0, 19.2),
    "xdut.din": (8.3, 40.0),
    "xdut.xline.t0": (8.9, 40.3),
    "xdut.ref": (19.5 + 0.3 + 0.3, 41.0),
    "xdut.t64": (19.5 + 0.3 + 0.3 + 2 * 0.175, 41.0),
    "xdut.trk": (30.0, 61.0),
}


def test_phase_error_at_the_detector_inputs():
    record = pulse_record(EDGES, 2)
    rows = adc.conversions(record, 2, VDD)
    assert adc.phase_errors(rows) == pytest.approx([2.0, 2.0], abs=0.01)
    assert adc.windows_ns(rows) == pytest.approx([11.2, 11.2], abs=0.001)
    # line from t0: t64 - t0 = 20.45 - 8.9 = 11.55 ns against 11.2: +2 LSB
    assert adc.line_gains(rows) == pytest.approx([2.0, 2.0], abs=0.01)


def test_missing_or_swapped_edge_fails_the_conversion():
    record = pulse_record(dict(EDGES, **{"xdut.t64": (None, None)}), 2)
    errors = adc.phase_errors(adc.conversions(record, 2, VDD))
    assert all(np.isnan(errors))
    swapped = dict(EDGES, **{"xdut.plo": (3.0, 19.2), "xdut.pmid": (3.0, 8.0)})
    errors = adc.phase_errors(adc.conversions(pulse_record(swapped, 1), 1, VDD))
    assert np.isnan(errors[0])


def test_largest_finite_fails_on_a_missing_value():
    assert adc.largest_finite([0.2, -0.5]) == pytest.approx(0.5)
    assert adc.largest_finite([-0.5, 0.2]) == pytest.approx(0.5)
    assert adc.largest_finite([0.2, float("nan")]) == 1000.0
    assert adc.largest_finite([]) == 1000.0
