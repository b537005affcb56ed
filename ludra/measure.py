"""Measurements on sampled filter outputs: sine fits, THD, gain at a frequency, settling time, phase margin."""
import numpy as np

from .wave import WaveformError, need_span

T_CLOCK = 500e-9


def sample_instants(start, stop, period=T_CLOCK, offset=0.0):
    """Sampling instants n*period + offset lying in [start, stop)."""
    first = np.ceil((start - offset) / period - 1e-9)
    last = np.floor((stop - offset) / period - 1e-9)
    if last < first:
        raise WaveformError(f"no sampling instant between {start} and {stop}")
    return offset + period * np.arange(first, last + 1)


def sample(t, y, instants):
    need_span(t, instants[0], instants[-1], "sampling")
    return np.interp(instants, t, y)


def sine_fit(t, y, f, harmonics=1):
    """Least-squares fit of y = c0 + sum_k a_k cos(2 pi k f t) + b_k sin(2 pi k f t).

    Returns the DC value and the amplitude and phase of each harmonic k = 1..harmonics.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) != len(y):
        raise WaveformError("time and value records differ in length")
    if len(t) < 2 * harmonics + 2:
        raise WaveformError(f"{len(t)} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        w = 2 * np.pi * k * f
        columns += [np.cos(w * t), np.sin(w * t)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    a = coefficients[1::2]
    b = coefficients[2::2]
    amplitude = np.hypot(a, b)
    phase = np.arctan2(-b, a)
    residual = y - basis @ coefficients
    return {"dc": coefficients[0], "amplitude": amplitude, "phase": phase,
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def whole_periods(start, stop, f):
    periods = int(np.floor((stop - start) * f + 1e-6))
    if periods < 1:
        raise WaveformError(f"the window {start} to {stop} holds no whole period of {f} Hz")
    return periods


def thd_dbc(t, y, f, harmonics=7):
    """THD in dBc of a tone at a known frequency, from a fit with its harmonics."""
    fit = sine_fit(t, y, f, harmonics)
    fundamental = fit["amplitude"][0]
    if fundamental <= 0:
        raise WaveformError("no fundamental in the record")
    distortion = np.sqrt(np.sum(fit["amplitude"][1:] ** 2))
    return 20 * np.log10(distortion / fundamental), fit


def gain_relative_db(t, u, y, f, u_ref, y_ref, harmonics=3):
    """Gain at f relative to the gain at DC, from fits of input u and output y (a tone on a DC level).

    The DC gain is the change of the output's mean over the change of the input's mean from a
    settled reference level (u_ref, y_ref) to the tone's DC level, so an output offset cancels.
    """
    fit_u = sine_fit(t, u, f, harmonics)
    fit_y = sine_fit(t, y, f, harmonics)
    step = fit_u["dc"] - u_ref
    if abs(step) < 1e-6 or fit_u["amplitude"][0] < 1e-6:
        raise WaveformError("the input has no DC step or no tone to refer the gain to")
    gain_dc = (fit_y["dc"] - y_ref) / step
    gain_f = fit_y["amplitude"][0] / fit_u["amplitude"][0]
    if gain_dc <= 0:
        raise WaveformError(f"the DC gain {gain_dc:.4g} is not positive")
    return 20 * np.log10(gain_f / gain_dc), gain_dc, gain_f


def settle_time(t, y, start, band, final=None, final_window=10e-6):
    """Time after start until y enters and stays within band of its final value.

    The final value is the mean over the last final_window of the record unless given.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if final is None:
        if t[-1] - final_window < start:
            raise WaveformError("the record is too short to find a final value after the start")
        final = float(np.mean(y[t >= t[-1] - final_window]))
    after = t >= start
    if not np.any(after):
        raise WaveformError("no sample after the start")
    outside = np.nonzero(after & (np.abs(y - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(t) - 1:
        raise WaveformError("the record ends outside the band")
    if t[-1] - t[last + 1] < final_window:
        raise WaveformError("the record does not stay within the band long enough to call it settled")
    return t[last + 1] - start, final


def periods_off(periods, tolerance=1.0):
    """Number of periods that differ from the median period by more than the tolerance (in clocks)."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) == 0:
        raise WaveformError("no period to compare")
    return int(np.sum(np.abs(periods - np.median(periods)) > tolerance + 1e-9))


def loop_gain(tv, ti):
    """Return ratio from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, loop):
    """Phase margin in degrees at the first unity crossing of |T|, and the crossing frequency."""
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise WaveformError(f"the loop gain is {magnitude[0]:.3g} at {f[0]:.3g} Hz, so it never crosses unity")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise WaveformError("the loop gain does not fall to unity within the sweep")
    k = below[0]
    x0, x1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = x0 / (x0 - x1)
    crossing = np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1])))
    if abs(np.angle(loop[0])) > np.pi / 2:
        raise WaveformError("the loop is not negative feedback at the lowest frequency of the sweep")
    phase = np.unwrap(np.angle(loop))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(phase_at), crossing
