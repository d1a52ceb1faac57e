"""Spectrum and linearity of code records."""
import numpy as np

from midstep.measure import MeasureError


def _codes(codes, least=2):
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"codes: not numeric ({error})") from None
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise MeasureError(f"codes: expected at least {least} finite values")
    return array


def power_spectrum(codes):
    """One-sided power in each bin 0..N/2 of a coherent record, rectangular window, in code^2."""
    codes = _codes(codes, 8)
    count = codes.size
    if count % 2:
        raise MeasureError("a coherent record needs an even number of points")
    spectrum = np.fft.rfft(codes) / count
    power = np.abs(spectrum) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion of a coherent record with its signal in one bin, in dB."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < power.size - 1:
        raise MeasureError(f"signal bin {signal_bin} is not inside the record's spectrum")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the signal bin")
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion to measure")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(codes, full_scale):
    """Power of each bin relative to a full-scale sine of full_scale codes peak to peak, in dB."""
    power = power_spectrum(codes)
    reference = (full_scale / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / reference)


def linearity(levels):
    """DNL and INL of each code from its transition levels (into codes 1..N-1), in LSB.

    The LSB is the endpoint fit's, (last - first) / (N - 2); DNL[c] is the width of code c for
    c = 1..N-2, and INL[c] the distance of transition c from the endpoint line.
    """
    levels = _codes(levels, 3)
    if np.any(np.diff(levels) < 0):
        raise MeasureError("transition levels are not monotonic")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise MeasureError("transition levels span no range")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl


def histogram_linearity(codes, bits):
    """DNL and INL of codes 1..2^bits-2 from the code histogram of a uniform ramp, in LSB.

    The end codes take the ramp's overrange and are left out.
    """
    codes = _codes(codes, 16)
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise MeasureError(f"codes must be integers in 0..{2 ** bits - 1}")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits)[1:-1].astype(float)
    if np.any(counts == 0):
        raise MeasureError("missing codes: the ramp is too short or the converter skips codes")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
