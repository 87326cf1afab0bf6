"""Static figures of a DAC transfer curve."""

import numpy as np


def inl_dnl(output):
    """End-point INL and DNL in LSB (thesis, chapter 3), LSB = measured full scale / (codes - 1)."""
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or len(output) < 3:
        raise ValueError("a transfer curve needs at least three codes")
    if not np.all(np.isfinite(output)):
        raise ValueError("the transfer curve has a missing value")
    span = output[-1] - output[0]
    if span <= 0:
        raise ValueError("the transfer curve does not rise from the first code to the last")
    lsb = span / (len(output) - 1)
    codes = np.arange(len(output))
    inl = (output - output[0]) / lsb - codes
    dnl = np.diff(output) / lsb - 1.0
    return inl, dnl


def weight_error_rms(weights, currents):
    """Rms difference in LSB between weights and source currents, each scaled to the same full scale."""
    weights = np.asarray(weights, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if weights.shape != currents.shape or weights.ndim != 1 or len(weights) == 0:
        raise ValueError("weights and currents must be equal-length lists")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(currents))):
        raise ValueError("a weight or current is missing")
    if weights.sum() <= 0 or currents.sum() <= 0:
        raise ValueError("weights and currents must add up to a positive full scale")
    codes = 255
    scaled_weights = weights / weights.sum() * codes
    scaled_currents = currents / currents.sum() * codes
    return float(np.sqrt(np.mean((scaled_weights - scaled_currents) ** 2)))


def window_mean(time, wave, start):
    """Time average of a sampled waveform from start to its end, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise ValueError("time and waveform must be equal-length lists")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("the waveform has a missing value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    window = time >= start
    if np.count_nonzero(window) < 2 or time[window][-1] <= time[window][0]:
        raise ValueError("the averaging window holds fewer than two points")
    t = time[window]
    return float(np.trapezoid(wave[window], t) / (t[-1] - t[0]))
