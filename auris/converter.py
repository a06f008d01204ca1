# Converter linearity and spectrum figures
import numpy as np

from .measure import MeasureError


def code_density(codes, bits):
    """DNL and INL in LSB from a histogram of a ramp that overdrives both ends.

    The end codes collect the overdrive and are left out. INL is the running sum of DNL
    with its end points at zero.
    """
    codes = np.asarray(codes)
    levels = 2 ** bits
    if codes.size < 8 * levels:
        raise MeasureError(f"{codes.size} samples are too few for {levels} codes")
    if codes.min() < 0 or codes.max() >= levels or not np.issubdtype(codes.dtype, np.integer):
        raise MeasureError(f"codes must be integers from 0 to {levels - 1}")
    counts = np.bincount(codes, minlength=levels)[1:-1]
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return {
        "dnl": dnl,
        "inl": inl,
        "missing_codes": int((counts == 0).sum()),
    }


def coherent_cycles(frequency, rate, samples):
    """The odd number of input periods in the record nearest to frequency."""
    cycles = int(round(frequency / rate * samples))
    if cycles % 2 == 0:
        cycles += 1
    if not 0 < cycles < samples / 2:
        raise MeasureError(f"{frequency:.4g} Hz does not fit a record of {samples} samples")
    return cycles


def spectrum(codes, cycles):
    """SNDR and SFDR in dB of a coherent record, its tone in bin `cycles`.

    No window is applied, so the record must hold a whole number of periods. DC is left out
    of the noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64 or not 0 < cycles < codes.size / 2:
        raise MeasureError("the record is too short or its tone is outside the band")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    rest = np.delete(power, cycles)
    if signal <= 0 or rest.sum() <= 0:
        raise MeasureError("the record has no tone or no noise")
    return {
        "sndr_db": 10 * np.log10(signal / rest.sum()),
        "sfdr_db": 10 * np.log10(signal / rest.max()),
    }
