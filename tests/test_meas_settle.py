import numpy as np
import pytest

from meas.settle import enable_figures, startup_figures
from meas.wrdata import MeasureError

EDGE = 20e-9          # en starts to rise
RISE = 0.2e-9         # en edge, so t0 = 20.1 ns
T0 = EDGE + RISE / 2
STOP = 400e-9


def grid(stop=STOP, seed=0, knots=()):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 150e-12, int(stop / 50e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.concatenate((time[time < stop], [stop], knots))
    return np.unique(time)


def enable_ramp(time, edge=EDGE, level=1.2):
    return level * np.clip((time - edge) / RISE, 0, 1)


def approach(time, start, final, tau, t0=T0):
    """start before t0, then an exponential approach to final."""
    elapsed = np.maximum(time - t0, 0)
    return final + (start - final) * np.exp(-elapsed / tau)


def enable_case(cm_tau, dm_tau, dm_final=0.1, seed=0, stop=STOP):
    time = grid(stop, seed, knots=[EDGE, EDGE + RISE, T0])
    common = approach(time, 0.0, 0.33, cm_tau)
    differential = approach(time, 0.0, dm_final, dm_tau)
    return time, common + differential / 2, common - differential / 2, enable_ramp(time)


@pytest.mark.parametrize("cm_tau, dm_tau", [(15e-9, 8e-9), (8e-9, 15e-9)])
@pytest.mark.parametrize("dm_final", [0.1, -0.1])
def test_enable_latest_of_cm_and_dm(cm_tau, dm_tau, dm_final):
    figures = enable_figures(*enable_case(cm_tau, dm_tau, dm_final))

    # CM leaves +-10 mV once 0.33 e^(-t/tau) = 10 mV, DM +-1 % once e^(-t/tau) = 0.01
    cm_ns = cm_tau * np.log(0.33 / 0.01) * 1e9
    dm_ns = dm_tau * np.log(100) * 1e9
    assert figures["cm_settle_ns"] == pytest.approx(cm_ns, abs=0.01)
    assert figures["dm_settle_ns"] == pytest.approx(dm_ns, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(max(cm_ns, dm_ns), abs=0.01)
    assert figures["ocm_v"] == pytest.approx(0.33, abs=1e-6)
    assert figures["odm_mv"] == pytest.approx(dm_final * 1e3, abs=1e-3)


def test_enable_takes_last_exit_not_first_entry():
    knots = np.array([EDGE, EDGE + RISE, T0, 40e-9, 50e-9, 60e-9])
    time = grid(seed=1, knots=knots)
    # DM ramps into the band at 39.8 ns, bumps out to 105 mV and falls back in at 58 ns
    differential = np.interp(time, [0, T0, 40e-9, 50e-9, 60e-9, STOP], [0, 0, 0.1, 0.105, 0.1, 0.1])
    common = approach(time, 0.0, 0.33, 2e-9)
    figures = enable_figures(time, common + differential / 2, common - differential / 2, enable_ramp(time))
    assert figures["dm_settle_ns"] == pytest.approx((58e-9 - T0) * 1e9, abs=1e-6)
    assert figures["settle_ns"] == figures["dm_settle_ns"]


def test_enable_never_settles_fails():
    with pytest.raises(MeasureError, match="still moves|does not settle|end of the record"):
        enable_figures(*enable_case(8e-9, 150e-9, stop=250e-9))


def slow_tail_case(stop):
    # CM steps fast to 0.33 V, then a 30 mV tail of 150 ns takes it to 0.30 V, out of its band until 150 ln 3 ns
    time = grid(stop, seed=3, knots=[EDGE, EDGE + RISE, T0])
    common = approach(time, 0.0, 0.30, 5e-9) + approach(time, 0.0, -0.03, 150e-9) + 0.03
    differential = approach(time, 0.0, 0.1, 8e-9)
    return time, common + differential / 2, common - differential / 2, enable_ramp(time)


def test_enable_short_record_with_slow_tail_fails():
    # At 420 ns the tail still moves about 2 mV over the last 100 ns, against a tenth of the 10 mV band
    with pytest.raises(MeasureError, match="CM still moves"):
        enable_figures(*slow_tail_case(420e-9))


def test_enable_long_record_times_the_slow_tail():
    figures = enable_figures(*slow_tail_case(1.5e-6))
    assert figures["cm_settle_ns"] == pytest.approx(150 * np.log(3), abs=0.05)
    assert figures["ocm_v"] == pytest.approx(0.30, abs=1e-5)


def test_enable_ringing_at_the_end_fails():
    time, outp, outn, en = enable_case(8e-9, 8e-9)
    ripple = 0.4e-3 * np.sin(2 * np.pi * time / 30e-9)
    with pytest.raises(MeasureError, match="DM still moves"):
        enable_figures(time, outp + ripple / 2, outn - ripple / 2, en)


def test_enable_without_edge_fails():
    time, outp, outn, _ = enable_case(8e-9, 8e-9)
    with pytest.raises(MeasureError, match="does not end high"):
        enable_figures(time, outp, outn, np.zeros_like(time))
    with pytest.raises(MeasureError, match="already above"):
        enable_figures(time, outp, outn, np.full_like(time, 1.2))


def test_enable_rising_twice_fails():
    time, outp, outn, en = enable_case(8e-9, 8e-9)
    en = en - enable_ramp(time, edge=30e-9) + enable_ramp(time, edge=35e-9)
    with pytest.raises(MeasureError, match="crosses half its final value 3 times"):
        enable_figures(time, outp, outn, en)


def test_enable_settled_before_en_fails():
    time, outp, outn, _ = enable_case(8e-9, 8e-9)
    with pytest.raises(MeasureError, match="before en rises"):
        enable_figures(time, outp, outn, enable_ramp(time, edge=300e-9))


def test_enable_final_window_too_long_fails():
    with pytest.raises(MeasureError, match="longer than the record"):
        enable_figures(*enable_case(8e-9, 8e-9), final=1e-6)


def startup_case(tau, start=0.2, seed=2):
    time = grid(seed=seed, knots=[EDGE, EDGE + RISE, T0])
    # vt starts part way up, so its band must come from its final value, not its swing
    return time, approach(time, start, 0.48, tau), enable_ramp(time)


@pytest.mark.parametrize("tau", [6e-9, 12e-9])
def test_startup_known_settling(tau):
    figures = startup_figures(*startup_case(tau))
    vt_ns = tau * np.log(0.28 / 0.0048) * 1e9
    assert figures["vt_settle_ns"] == pytest.approx(vt_ns, abs=0.01)
    assert figures["settle_ns"] == figures["vt_settle_ns"]
    assert figures["vt_v"] == pytest.approx(0.48, abs=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert set(figures) == {"settle_ns", "vt_settle_ns", "vt_v", "overshoot_pct"}


def test_startup_from_above():
    figures = startup_figures(*startup_case(10e-9, start=0.9))
    assert figures["settle_ns"] == pytest.approx(10 * np.log(0.42 / 0.0048), abs=0.01)


@pytest.mark.parametrize("peak_at", [70e-9, 150e-9])
def test_startup_overshoot(peak_at):
    time, vt, en = startup_case(6e-9)
    # a 0.12 V bump on top of the settled 0.48 V, gone long before the final window
    vt = vt + 0.12 * np.exp(-((time - peak_at) / 5e-9) ** 2)
    figures = startup_figures(time, vt, en)
    assert figures["overshoot_pct"] == pytest.approx(25.0, abs=0.5)


def test_startup_overshoot_from_above():
    figures = startup_figures(*startup_case(10e-9, start=0.9))
    assert figures["overshoot_pct"] == pytest.approx(100 * 0.42 / 0.48, abs=0.5)


def test_startup_stuck_line_fails():
    time, _, en = startup_case(6e-9)
    with pytest.raises(MeasureError, match="vt"):
        startup_figures(time, np.zeros_like(time), en)


def test_startup_slow_tail_fails():
    time, vt, en = startup_case(6e-9)
    # 2 % of vt left to a 200 ns tail: 0.3 mV over the last 100 ns against a tenth of its 4.8 mV band
    vt = vt + approach(time, 0.0, -0.0096, 200e-9) + 0.0096
    with pytest.raises(MeasureError, match="vt still moves"):
        startup_figures(time, vt, en)


def ready_step(time, at, level=1.2):
    """ready rising through its half level at the time given, 100 ps edge."""
    return level * np.clip((time - at) / 100e-12 + 0.5, 0, 1)


@pytest.mark.parametrize("cm_tau, dm_tau", [(15e-9, 8e-9), (8e-9, 15e-9)])
def test_ready_after_settling(cm_tau, dm_tau):
    time, outp, outn, en = enable_case(cm_tau, dm_tau)
    figures = enable_figures(time, outp, outn, en, ready=ready_step(time, 150e-9))
    settle_ns = max(cm_tau * np.log(0.33 / 0.01), dm_tau * np.log(100)) * 1e9
    assert figures["ready_ns"] == pytest.approx(150 - T0 * 1e9, abs=0.05)
    assert figures["ready_after_settle_ns"] == pytest.approx(150 - T0 * 1e9 - settle_ns, abs=0.05)


def test_ready_before_settling_is_negative():
    time, outp, outn, en = enable_case(15e-9, 8e-9)
    figures = enable_figures(time, outp, outn, en, ready=ready_step(time, 40e-9))
    assert figures["ready_after_settle_ns"] == pytest.approx(40 - T0 * 1e9 - 15 * np.log(33), abs=0.05)
    assert figures["ready_after_settle_ns"] < 0


def test_ready_high_at_en_fails():
    time, outp, outn, en = enable_case(15e-9, 8e-9)
    with pytest.raises(MeasureError, match="already high"):
        enable_figures(time, outp, outn, en, ready=np.full_like(time, 1.2))


def test_ready_never_rising_fails():
    time, outp, outn, en = enable_case(15e-9, 8e-9)
    with pytest.raises(MeasureError, match="does not end high"):
        enable_figures(time, outp, outn, en, ready=np.zeros_like(time))


def test_ready_rising_twice_fails():
    time, outp, outn, en = enable_case(15e-9, 8e-9)
    ready = ready_step(time, 100e-9) - ready_step(time, 120e-9) + ready_step(time, 150e-9)
    with pytest.raises(MeasureError, match="2 times|3 times"):
        enable_figures(time, outp, outn, en, ready=ready)


HOLD_FALL = 150e-9


def hold_step(time, at=HOLD_FALL, level=1.2):
    """hold high from the start, falling through its half level at the time given, 100 ps edge."""
    return level * np.clip((at - time) / 100e-12 + 0.5, 0, 1)


def vcm_case(step=-0.02, tau=60e-9, final=0.65, at=HOLD_FALL):
    """vcm from final + step at en towards final, hold falling at the time given."""
    time, outp, outn, en = enable_case(15e-9, 8e-9)
    time_knots = np.unique(np.concatenate((time, [at])))
    outp, outn, en = (np.interp(time_knots, time, signal) for signal in (outp, outn, en))
    vcm = approach(time_knots, final + step, final, tau)
    return time_knots, outp, outn, en, vcm, hold_step(time_knots, at)


@pytest.mark.parametrize("step", [-0.02, 0.03])
@pytest.mark.parametrize("at", [120e-9, 165e-9])
def test_vcm_at_hold_known_answer(step, at):
    time, outp, outn, en, vcm, hold = vcm_case(step=step, at=at)
    figures = enable_figures(time, outp, outn, en, vcm=vcm, hold=hold)
    # the final value is the mean over the last 20 ns, where 1e-3 of the step is still left at 30 mV
    window = 60e-9 / 20e-9 * (np.exp(-(STOP - 20e-9 - T0) / 60e-9) - np.exp(-(STOP - T0) / 60e-9))
    expected = step * (np.exp(-(at - T0) / 60e-9) - window) * 1e3
    assert figures["vcm_hold_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["hold_ns"] == pytest.approx((at - T0) * 1e9, abs=0.01)
    assert figures["vcm_v"] == pytest.approx(0.65 + step * window, abs=1e-6)


def test_vcm_at_hold_leaves_other_figures():
    time, outp, outn, en, vcm, hold = vcm_case()
    ready = ready_step(time, 190e-9)
    before = enable_figures(time, outp, outn, en, ready=ready)
    after = enable_figures(time, outp, outn, en, ready=ready, vcm=vcm, hold=hold)
    assert {name: after[name] for name in before} == before
    assert set(after) - set(before) == {"hold_ns", "vcm_v", "vcm_hold_mv"}


def test_hold_never_falling_fails():
    time, outp, outn, en, vcm, _ = vcm_case()
    with pytest.raises(MeasureError, match="hold does not fall"):
        enable_figures(time, outp, outn, en, vcm=vcm, hold=np.full_like(time, 1.2))
    with pytest.raises(MeasureError, match="hold does not fall"):
        enable_figures(time, outp, outn, en, vcm=vcm, hold=np.zeros_like(time))


def test_hold_falling_twice_fails():
    time, outp, outn, en, vcm, hold = vcm_case()
    hold = hold - hold_step(time, 110e-9) + hold_step(time, 100e-9)
    with pytest.raises(MeasureError, match="3 times"):
        enable_figures(time, outp, outn, en, vcm=vcm, hold=hold)


def test_hold_falling_in_final_window_fails():
    time, outp, outn, en, vcm, hold = vcm_case(at=STOP - 10e-9)
    with pytest.raises(MeasureError, match="hold falls inside the final window"):
        enable_figures(time, outp, outn, en, vcm=vcm, hold=hold)


def test_vcm_still_moving_fails():
    time, outp, outn, en, vcm, hold = vcm_case(step=-0.05, tau=200e-9)
    with pytest.raises(MeasureError, match="vcm still moves"):
        enable_figures(time, outp, outn, en, vcm=vcm, hold=hold)


def test_vcm_without_hold_fails():
    time, outp, outn, en, vcm, hold = vcm_case()
    with pytest.raises(MeasureError, match="together"):
        enable_figures(time, outp, outn, en, vcm=vcm)
    with pytest.raises(MeasureError, match="differ in length"):
        enable_figures(time, outp, outn, en, vcm=vcm[:-1], hold=hold[:-1])
