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
    # window 11 ns, so an LSB is 11/64 ns; feedback 2 LSB after the reference: the line is slow
    lsb = 11.0 / 64
    assert timing.phase_error_lsb(20.0, 20.0 + 2 * lsb, 5.0, 16.0) == pytest.approx(2.0)
    assert timing.phase_error_lsb(20.0, 20.0 - 3 * lsb, 5.0, 16.0) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        timing.phase_error_lsb(20.0, 20.0, 16.0, 5.0)


def test_line_gain_sign_and_scale():
    # 64 tau of 11.5 ns against an 11 ns window: 0.5 ns = 2.91 LSB long
    assert timing.line_gain_lsb(6.0, 17.5, 5.0, 16.0) == pytest.approx(0.5 / (11.0 / 64))
    assert timing.line_gain_lsb(6.0, 16.5, 5.0, 16.0) == pytest.approx(-0.5 / (11.0 / 64))


def test_conversion_edges_missing_or_out_of_order():
    good = {"lo": 5.0, "mid": 16.0, "din": 5.3, "t0": 5.5, "t64": 16.6, "ref": 16.5}
    assert timing.conversion_edges(good) == good
    assert timing.conversion_edges(dict(good, t64=None)) is None
    assert timing.conversion_edges({k: v for k, v in good.items() if k != "ref"}) is None
    # swapped pulse falls, and a tap before its launch
    assert timing.conversion_edges(dict(good, lo=16.0, mid=5.0)) is None
    assert timing.conversion_edges(dict(good, t0=5.2)) is None
    assert timing.conversion_edges(dict(good, ref=float("nan"))) is None


def test_lock_cycles_needs_four_in_a_row():
    assert timing.lock_cycles([8, 4, 2, 1, 0.4, 0.2, 0.1, 0.1]) == 5
    assert timing.lock_cycles([0.1, 0.2, 0.1, 0.3]) == 1
    # three under the limit at the end is not yet lock
    assert timing.lock_cycles([8, 4, 0.4, 0.2, 0.1]) is None
    # a single dip under the limit is not lock
    assert timing.lock_cycles([-4.1, -2.3, -0.8, 0.1]) is None
    assert timing.lock_cycles([8, 0.4, 0.7, 0.2, 0.2, 0.1, 0.3]) == 4
    assert timing.lock_cycles([0.1, 0.1, 0.1, 0.1, float("nan")]) is None
    with pytest.raises(ValueError):
        timing.lock_cycles([])


def test_lock_figures_fail_unless_locked():
    # diverging: the error never changes sign, so overshoot alone would read 0
    assert timing.lock_figures([7.5, 8.0, 8.6, 9.2], [9.0]) == (None, None, None)
    # a single dip
    assert timing.lock_figures([-4.1, -2.3, -0.8, 0.1], [0.2]) == (None, None, None)
    # a missing edge in the later conversions
    assert timing.lock_figures([4, 1, 0.2, 0.1, 0.1, 0.1], [0.1, float("nan")]) == (None, None, None)
    cycles, residual, over = timing.lock_figures([-6, -2, 0.3, -0.1, 0.2, 0.1], [0.4, -0.2])
    assert cycles == 3
    assert residual == pytest.approx(0.4)
    assert over == pytest.approx(0.3)
    cycles, residual, over = timing.lock_figures([-6, -2, 0.3, -0.1, 0.2, 0.1], [-0.2, 0.45])
    assert residual == pytest.approx(0.45)


def test_loop_gains():
    # an error that halves each conversion: G = 0.5; one that overshoots to -0.2 e: G = 1.2
    assert timing.loop_gains([8, 4, 2, 1, 0.5]) == pytest.approx([0.5, 0.5, 0.5, 0.5])
    assert timing.loop_gains([-10, 2, -0.4]) == pytest.approx([1.2, 1.2])
    assert timing.loop_gains([8, float("nan"), 2, 0.3, 0.1]) == pytest.approx([0.85])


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


def test_path_skew_sign_and_scale():
    # window 12.8 ns, LSB 0.2 ns; d path 0.30 ns against a launch path of 0.20 ns: +0.5 LSB
    assert timing.path_skew_lsb(20.0, 20.3, 5.0, 5.2, 5.0, 17.8) == pytest.approx(0.5)
    # the two paths swapped: -0.5 LSB
    assert timing.path_skew_lsb(20.0, 20.2, 5.0, 5.3, 5.0, 17.8) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        timing.path_skew_lsb(20.0, 19.9, 5.0, 5.2, 5.0, 17.8)
    with pytest.raises(ValueError):
        timing.path_skew_lsb(20.0, 20.3, 5.0, 5.2, 17.8, 5.0)


def test_static_error_takes_the_last_conversions():
    assert timing.static_error_lsb([-8.0, -2.0, -0.5, 0.1, 0.3, 0.2, 0.2]) == pytest.approx(0.2)
    assert timing.static_error_lsb([-8.0, -0.4, -0.4, -0.2, -0.2], settled=2) == pytest.approx(-0.2)
    assert timing.static_error_lsb([float("nan"), 0.1, 0.1, 0.1, 0.1]) == pytest.approx(0.1)
    assert timing.static_error_lsb([0.1, 0.1, float("nan"), 0.1]) is None
    with pytest.raises(ValueError):
        timing.static_error_lsb([0.1, 0.1])
