"""Random-jitter estimate of the line from .noise at bias points and kicked transients.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate: the noise current at a node
comes from .noise at a DC point of the cycle, and its effect on an edge from
the delay that a small charge kick at that node and moment gives.
"""

import numpy as np


class NoiseError(ValueError):
    """A noise record or sensitivity that cannot give a jitter figure."""


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a finite, non-empty sequence")
    return values


def kick_sensitivity(kicked_delays, reference_delays, charge):
    """Delay per charge (s/C) of each kicked edge against the unkicked delay at that edge."""
    kicked = _finite(kicked_delays, "kicked delays")
    reference = np.broadcast_to(np.asarray(reference_delays, dtype=float), kicked.shape)
    if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise NoiseError("the unkicked delay must be positive")
    if charge == 0 or not np.isfinite(charge):
        raise NoiseError("the kick charge must be finite and non-zero")
    return (kicked - reference) / charge


def paired_sensitivity(end_shift, between_shift, charge):
    """Delay per charge (s/C) of two kicks that share a wave.

    The first kick's shift is read alone at a node between the two, and the
    second's is what it adds at the end of the path. Returns both.
    """
    end = _finite(end_shift, "shifts at the end")
    between = _finite(between_shift, "shifts between the kicks")
    if end.shape != between.shape:
        raise NoiseError("shifts at the end and between the kicks must be of one length")
    if charge == 0 or not np.isfinite(charge):
        raise NoiseError("the kick charge must be finite and non-zero")
    return between / charge, (end - between) / charge


def psd_rms(freq, psd, f_low, f_high, highpass=0.0):
    """RMS of a one-sided PSD (unit^2/Hz) from f_low to f_high, optionally through
    a first-order high-pass of corner highpass (Hz)."""
    freq = _finite(freq, "frequency")
    psd = _finite(psd, "noise density")
    if freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("frequency and noise density must be of one length, two or more")
    if np.any(np.diff(freq) <= 0):
        raise NoiseError("frequency must rise")
    if np.any(psd < 0):
        raise NoiseError("noise density is negative")
    if not (f_low < f_high) or f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is not inside the record "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    # log-spaced grid inside the band, interpolated on log-log axes
    grid = np.geomspace(f_low, f_high, 2000)
    floor = np.max(psd) * 1e-30 + 1e-300
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd + floor)))
    if highpass > 0:
        ratio = (grid / highpass) ** 2
        density = density * ratio / (1 + ratio)
    return float(np.sqrt(np.trapezoid(density, grid)))


def white_level(freq, psd, f_from, f_to):
    """Mean of a one-sided PSD over a band where it is flat."""
    freq = _finite(freq, "frequency")
    psd = _finite(psd, "noise density")
    inside = (freq >= f_from) & (freq <= f_to)
    if not np.any(inside):
        raise NoiseError(f"no noise point between {f_from:g} and {f_to:g} Hz")
    return float(np.mean(psd[inside]))


def edge_jitter(kick_times, sensitivity, current_psd):
    """RMS jitter of one edge from white noise currents along its transition.

    kick_times (s) are the moments of the kicks, sensitivity (s/C) the delay
    each gives, current_psd (A^2/Hz, one-sided) the node's noise current at the
    bias point of that moment. The variance is the integral of
    h(t)^2 S(t) / 2 over the transition.
    """
    times = _finite(kick_times, "kick times")
    h = _finite(sensitivity, "sensitivity")
    density = _finite(current_psd, "noise current density")
    if not times.shape == h.shape == density.shape:
        raise NoiseError("kick times, sensitivities and densities must be of one length")
    if times.size < 3:
        raise NoiseError("an edge needs three or more kicks across its transition")
    if np.any(np.diff(times) <= 0):
        raise NoiseError("kick times must rise")
    if np.any(density < 0):
        raise NoiseError("noise current density is negative")
    return float(np.sqrt(np.trapezoid(h * h * density / 2, times)))


def slow_sensitivity(kick_times, sensitivity):
    """Delay per unit of a steady current at a node (s/A), the area under h(t)."""
    times = _finite(kick_times, "kick times")
    h = _finite(sensitivity, "sensitivity")
    if times.shape != h.shape or times.size < 2:
        raise NoiseError("kick times and sensitivities must be of one length, two or more")
    return float(np.trapezoid(h, times))


def combine(parts):
    """Root sum of squares of independent parts."""
    values = _finite(list(parts), "parts")
    if np.any(values < 0):
        raise NoiseError("a jitter part is negative")
    return float(np.sqrt(np.sum(values ** 2)))


def loop_corner(reference_hz, updates_per_reference=1 / 8, gain=0.25):
    """Corner of the loop's high-pass on bias noise (Hz).

    The tracking loop moves the code by gain codes an update against an error
    of about one code, so it follows a disturbance up to about
    gain * update rate / (2 pi).
    """
    if reference_hz <= 0 or updates_per_reference <= 0 or gain <= 0:
        raise NoiseError("reference, update rate and gain must be positive")
    return reference_hz * updates_per_reference * gain / (2 * np.pi)
