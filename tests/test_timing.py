import numpy as np
import pytest

from measure import timing


def test_crossings_interpolate_and_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert timing.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert timing.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        timing.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        timing.crossings(t[:3], v, 0.5, "rise")
    with pytest.raises(ValueError):
        timing.crossings(t[::-1], v, 0.5, "rise")


def test_phase_error_sign_and_scale():
    # window 11 ns, so an LSB is 11/64 ns; line 2 LSB slow
    lsb = 11.0 / 64
    assert timing.phase_error_lsb(0.0, 11.0 + 2 * lsb, 5.0, 16.0) == pytest.approx(2.0)
    assert timing.phase_error_lsb(0.0, 11.0 - 3 * lsb, 5.0, 16.0) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        timing.phase_error_lsb(0.0, 11.0, 16.0, 5.0)


def test_lock_cycles():
    assert timing.lock_cycles([8, 4, 2, 1, 0.4, 0.2, 0.1]) == 5
    assert timing.lock_cycles([0.1, 0.2]) == 1
    assert timing.lock_cycles([8, 0.4, 0.7, 0.2]) == 4
    assert timing.lock_cycles([-8, -0.4, 0.6]) is None
    with pytest.raises(ValueError):
        timing.lock_cycles([])


def test_largest_size_both_orders():
    assert timing.largest_size([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert timing.largest_size([0.3, -0.4, 0.1]) == pytest.approx(0.4)


def test_overshoot():
    assert timing.overshoot([10, 5, 2, 1, 0.2]) == 0.0
    assert timing.overshoot([10, 3, -0.8, 0.3, -0.1]) == pytest.approx(0.8)
    assert timing.overshoot([-10, -3, 0.6, 1.1, 0.2]) == pytest.approx(1.1)
    with pytest.raises(ValueError):
        timing.overshoot([1.0, float("nan")])


def test_mean_power_sign_and_value():
    t = np.linspace(0, 10, 101)
    vdd = np.full_like(t, 1.2)
    idd = np.where(t < 5, -100e-6, -300e-6)    # the source delivers 100 uA, then 300 uA
    assert timing.mean_power(t, vdd, idd, 0.0, 10.0) == pytest.approx(240e-6, rel=0.02)
    assert timing.mean_power(t, vdd, -idd, 6.0, 9.0) == pytest.approx(-360e-6)
    with pytest.raises(ValueError):
        timing.mean_power(t, vdd, idd, 5.0, 20.0)
    with pytest.raises(ValueError):
        timing.mean_power(t, vdd[:-1], idd, 1.0, 2.0)
