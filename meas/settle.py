"""Settling after enable, from transient records with uneven time steps."""

import numpy as np

from .wrdata import MeasureError


def _check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.size < 3:
        raise MeasureError(f"{time.size} samples, at least 3 needed")
    if any(signal.shape != time.shape for signal in signals):
        raise MeasureError("signal and time differ in length")
    if any(not np.all(np.isfinite(signal)) for signal in (time, *signals)):
        raise MeasureError("NaN or infinite sample")
    return time, signals


def window_start(time, final):
    since = time[-1] - final
    if not final > 0:
        raise MeasureError(f"final window {final:g} s is not positive")
    if since <= time[0]:
        raise MeasureError(f"final window of {final:.4g} s is longer than the record")
    if np.count_nonzero(time >= since) < 2:
        raise MeasureError("fewer than 2 samples in the final window")
    return since


def window_mean(time, values, since):
    """Time-weighted mean from since to the end of the record."""
    inside = time > since
    t = np.concatenate(([since], time[inside]))
    x = np.concatenate(([np.interp(since, time, values)], values[inside]))
    return float(np.sum(np.diff(t) * (x[1:] + x[:-1]) / 2) / (t[-1] - t[0]))


def enable_time(time, en, since):
    """Time of the single rise of en through half its final value."""
    level = window_mean(time, en, since) / 2
    if not level > 0:
        raise MeasureError("en does not end high")
    if en[0] > level:
        raise MeasureError("en is already above half its final value at the start")
    return single_crossing(time, en, level, 0, since, "en", "half its final value", "", "rise")


def single_crossing(time, values, level, start, since, name, description, where, direction):
    """Time of the one crossing of level from sample start on, interpolated; direction is rise or fall."""
    above = values[start:] > level
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    if edges.size != 1:
        raise MeasureError(f"{name} crosses {description} {edges.size} times{where}, expected one {direction}")
    index = start + edges[0]
    first, second = values[index], values[index + 1]
    crossing = float(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))
    if crossing >= since:
        raise MeasureError(f"{name} {direction}s inside the final window")
    return crossing


def check_still(time, values, tolerance, name, span=100e-9):
    """Fail a record whose last span still moves by more than a tenth of the settling band."""
    start = time[-1] - span
    if start <= time[0]:
        raise MeasureError(f"{name}: record shorter than the {span:.3g} s stillness window")
    inside = time >= start
    values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    movement = float(np.max(values) - np.min(values))
    if movement > tolerance / 10:
        raise MeasureError(
            f"{name} still moves {movement:.3g} over the last {span * 1e9:.0f} ns, more than a tenth of "
            f"its band {tolerance:.3g}: the record is too short to know its final value")


def exit_time(time, values, final, tolerance, since, name):
    """Last time values leave final +- tolerance, interpolated to the band edge."""
    if not tolerance > 0:
        raise MeasureError(f"{name}: settling band is empty (final value {final:.4g})")
    deviation = values - final
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if outside.size == 0:
        raise MeasureError(f"{name} never leaves {final:.4g} +- {tolerance:.3g}: the record shows no settling")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"{name} is outside {final:.4g} +- {tolerance:.3g} at the end of the record")

    edge = np.copysign(tolerance, deviation[last])
    first, second = deviation[last], deviation[last + 1]
    fraction = (edge - first) / (second - first)
    crossing = float(time[last] + fraction * (time[last + 1] - time[last]))
    if crossing >= since:
        raise MeasureError(f"{name} does not settle before the final window ({crossing:.4g} s)")
    return crossing


def _after_enable(crossing, t0, name):
    # A band entered before en rises means the record misses the response we are timing
    if crossing <= t0:
        raise MeasureError(f"{name} is inside its band before en rises")
    return (crossing - t0) * 1e9


def ready_time(time, ready, t0, since):
    """Time of the single rise of ready through half its final value, after en rises at t0."""
    level = window_mean(time, ready, since) / 2
    if not level > 0:
        raise MeasureError("ready does not end high")
    start = int(np.searchsorted(time, t0))
    if ready[start] > level:
        raise MeasureError("ready is already high when en rises")
    return single_crossing(time, ready, level, start, since, "ready", "half its final value", " after en", "rise")


def hold_release(time, hold, t0, since):
    """Time of the single fall of hold after en rises at t0, through half its swing."""
    high = float(np.interp(t0, time, hold))
    low = window_mean(time, hold, since)
    if not (high > 0 and high - low > high / 2):
        raise MeasureError(f"hold does not fall (from {high:.3g} V when en rises to {low:.3g} V at the end)")
    start = int(np.searchsorted(time, t0))
    return single_crossing(time, hold, (high + low) / 2, start, since, "hold", "half its swing", " after en", "fall")


def vcm_at_hold(time, vcm, hold, t0, since, band):
    """vcm when hold falls, less its final value."""
    check_still(time, vcm, band, "vcm")
    release = hold_release(time, hold, t0, since)
    settled = window_mean(time, vcm, since)
    return {
        "hold_ns": (release - t0) * 1e9,
        "vcm_v": settled,
        "vcm_hold_mv": (float(np.interp(release, time, vcm)) - settled) * 1e3,
    }


def enable_figures(time, outp, outn, en, final=20e-9, cm_band=0.01, dm_share=0.01, ready=None, vcm=None,
                   hold=None):
    if (vcm is None) != (hold is None):
        raise MeasureError("vcm and hold go together")
    extra = {name: signal for name, signal in (("ready", ready), ("vcm", vcm), ("hold", hold)) if signal is not None}
    time, signals = _check_record(time, outp, outn, en, *extra.values())
    outp, outn, en = signals[:3]
    extra = dict(zip(extra, signals[3:]))
    since = window_start(time, final)
    t0 = enable_time(time, en, since)

    common = (outp + outn) / 2
    differential = outp - outn
    common_final = window_mean(time, common, since)
    differential_final = window_mean(time, differential, since)

    dm_band = dm_share * abs(differential_final)
    check_still(time, common, cm_band, "CM")
    check_still(time, differential, dm_band, "DM")
    cm_ns = _after_enable(exit_time(time, common, common_final, cm_band, since, "CM"), t0, "CM")
    dm_ns = _after_enable(exit_time(time, differential, differential_final, dm_band, since, "DM"), t0, "DM")

    figures = {
        "settle_ns": max(cm_ns, dm_ns),
        "cm_settle_ns": cm_ns,
        "dm_settle_ns": dm_ns,
        "ocm_v": common_final,
        "odm_mv": differential_final * 1e3,
    }

    # ready must not rise before the output has settled
    if "ready" in extra:
        ready_ns = (ready_time(time, extra["ready"], t0, since) - t0) * 1e9
        figures["ready_ns"] = ready_ns
        figures["ready_after_settle_ns"] = ready_ns - figures["settle_ns"]

    # The CM loops follow vcm, so vcm still moving when hold falls shows in the output CM (Design review, R8.4)
    if "vcm" in extra:
        figures.update(vcm_at_hold(time, extra["vcm"], extra["hold"], t0, since, cm_band))
    return figures


def startup_figures(time, vt, en, final=20e-9, share=0.01):
    time, (vt, en) = _check_record(time, vt, en)
    since = window_start(time, final)
    t0 = enable_time(time, en, since)

    settled = window_mean(time, vt, since)
    band = share * abs(settled)
    check_still(time, vt, band, "vt")
    settle_ns = _after_enable(exit_time(time, vt, settled, band, since, "vt"), t0, "vt")

    # largest excursion past the final value after en, as a share of it
    peak = np.max(vt[time >= t0]) - settled
    overshoot_pct = 100 * max(peak, 0.0) / abs(settled)
    return {"settle_ns": settle_ns, "vt_settle_ns": settle_ns, "vt_v": settled, "overshoot_pct": overshoot_pct}
