"""Loop gain by double injection and the stability figures taken from it."""

import numpy as np

from .freq import check_sweep, decibel, log_crossing
from .wrdata import MeasureError

# Return ratio from Tian's double injection
#
# Method from M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
# Small-Signal Stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1,
# pp. 31-41, 2001.
#
# The loop is cut at one node into sides a and b. A voltage source Vp has its
# plus terminal on a and its minus terminal on b, and a current source injects
# into a. Run 1 has Vp = 1, Ip = 0 and run 2 has Vp = 0, Ip = 1. In each run we
# read v = v(a) and i, the current through Vp from a to b (the SPICE branch
# current of Vp). Either side may face the driving stage.
#
# The rest of the circuit is a two-port at a and b with currents into it
# ia = Y11 va + Y12 vb and ib = Y21 va + Y22 vb, and S = Y11 + Y12 + Y21 + Y22 is
# the admittance of the uncut node, whose zeros are the closed-loop poles. The
# loop gain at the cut counts what each side passes round to the other against
# what each side loads itself:
#
#   1 + T = S / (Y11 + Y22),   so   T = (Y12 + Y21) / (Y11 + Y22).
#
# This does not change when a and b swap, and for a unilateral cut (Y21 = 0) it
# is Bode's return ratio Y12 / (Y11 + Y22). With no feedback T = 0, and T > 0 at
# DC for negative feedback.
#
# Run 1: va - vb = 1 and ia + ib = 0 give v1 = (Y12 + Y22) / S and
# i1 = ib = -(Y11 Y22 - Y12 Y21) / S.
# Run 2: va = vb and ia + ib = 1 give v2 = 1 / S and i2 = ib = (Y21 + Y22) / S.
# Then i1 v2 - v1 i2 = -Y22 / S, since Y11 Y22 - Y12 Y21 + (Y12 + Y22)(Y21 + Y22)
# = Y22 S, so
#
#   D = 2 (i1 v2 - v1 i2) + v1 + i2 = (Y12 + Y21) / S
#
# and 1 - D = (Y11 + Y22) / S, which leaves
#
#   T = D / (1 - D) = -1 / (1 - 1 / D).


def tian_return_ratio(v1, i1, v2, i2):
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    cross = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    rest = 1 - cross
    if np.any(rest == 0) or not np.all(np.isfinite(cross)):
        raise MeasureError("probe data give no finite loop gain (1 - D is zero or not finite)")
    return cross / rest


def stability_figures(frequency, loop_gain):
    """Phase margin, unity-gain frequency and low-frequency gain of a return ratio T."""
    frequency = check_sweep(frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    level = decibel(loop_gain)

    # Phase unwrapped from the lowest frequency, where T must sit near the positive real axis
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"T has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0: positive feedback, "
            "or the probe is wired the wrong way")

    signs = np.sign(level)
    crossings = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(level == 0)[0]
    if crossings.size == 0 and exact.size == 0:
        raise MeasureError(
            f"|T| never crosses 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
            f"(from {level[0]:.1f} to {level[-1]:.1f} dB)")

    # The crossing with the least margin sets both figures
    candidates = []
    for index in crossings:
        crossing = log_crossing(frequency, level, 0.0, index)
        phase_there = np.interp(np.log10(crossing), np.log10(frequency[index:index + 2]), phase[index:index + 2])
        candidates.append((180 + phase_there, crossing))
    for index in exact:
        candidates.append((180 + phase[index], frequency[index]))
    margin, unity = min(candidates)

    return {
        "pm_deg": float(margin),
        "ugf_mhz": float(unity / 1e6),
        "t_dc_db": float(level[0]),
    }
