# Residue, gain and settling figures
import numpy as np

# The residue budget at the output, half an LSB of the 8-bit back end.
RESIDUE_BUDGET = 1.95e-3


class MeasureError(ValueError):
    pass


def falling_edges(time, value, level):
    """Times at which value falls through level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    step = value[index + 1] - value[index]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / step


def cycle_pairs(time, early_first, early_second, level):
    """Sampling instant and read instant of every complete cycle.

    A cycle's input is sampled at the fall of its first early phase, and its residue is read
    at the next fall of the second early phase. A sample with no read after it is left out.
    """
    samples = falling_edges(time, early_first, level)
    reads = falling_edges(time, early_second, level)
    pairs = []
    for instant in samples:
        later = reads[reads > instant]
        if later.size:
            pairs.append((instant, later[0]))
    return np.array(pairs).reshape(-1, 2)


def sampling_instants(time, early_first, early_second, level, skip, count):
    """Sampling and read instants of the measured cycles.

    The first `skip` cycles are passed over, and exactly `count` complete cycles must follow
    them, so that a run cut short or clocked differently from its testbench is never measured.
    """
    pairs = cycle_pairs(time, early_first, early_second, level)
    if len(pairs) != skip + count:
        raise MeasureError(f"{len(pairs)} complete cycles, expected {skip + count}")
    pairs = pairs[skip:]
    return pairs[:, 0], pairs[:, 1]


def decisions(plus, minus, supply):
    """D from the dp and dm levels: +1, 0, -1, or NaN where a line is between the rails."""
    high_plus, low_plus = plus > 0.8 * supply, plus < 0.2 * supply
    high_minus, low_minus = minus > 0.8 * supply, minus < 0.2 * supply
    result = np.full(np.shape(plus), np.nan)
    result[high_plus & low_minus] = 1
    result[low_plus & high_minus] = -1
    result[low_plus & low_minus] = 0
    return result


def ideal_decisions(vin, vref):
    return np.where(vin > vref / 4, 1, np.where(vin < -vref / 4, -1, 0))


def ideal_residue(vin, decision, vref):
    """2 vin - D vref, with an undefined D taken as 0."""
    return 2 * vin - np.where(np.isfinite(decision), decision, 0) * vref


def residue_figures(vin, vout, decision, vref):
    """Worst residue error with offset removed, the offset, and the count of code errors.

    The error of each sample is vout - (2 vin - D vref), with vin and vref taken at the pins.
    The offset is the mean error over the defined samples. A code error is a sample whose D is
    undefined, whose D differs from the ideal one while vin lies more than vref/4 from both
    thresholds, or whose residue, offset removed, leaves +-(vref + 1.95 mV).
    """
    vin, vout, decision, vref = (np.asarray(x, dtype=float) for x in (vin, vout, decision, vref))
    defined = np.isfinite(decision)
    if not defined.any():
        raise MeasureError("no sample has a defined decision")

    error = vout - ideal_residue(vin, decision, vref)
    offset = error[defined].mean()
    centred = error - offset

    distance = np.minimum(np.abs(vin - vref / 4), np.abs(vin + vref / 4))
    wrong = defined & (distance > vref / 4) & (decision != ideal_decisions(vin, vref))
    outside = defined & (np.abs(vout - offset) > vref + RESIDUE_BUDGET)
    return {
        "residue_error_mv": 1e3 * np.abs(centred[defined]).max(),
        "offset_mv": 1e3 * offset,
        "code_errors": int((~defined | wrong | outside).sum()),
        "errors_mv": 1e3 * centred,
    }


def gain_error_pct(vin_high, vout_high, vin_low, vout_low):
    """Gain error of the residue slope against the ideal gain of two, in percent."""
    span = vin_high - vin_low
    if span <= 0:
        raise MeasureError("the inputs of a gain measurement are not in rising order")
    return 100 * ((vout_high - vout_low) / span / 2 - 1)


def settling_error_mv(fast, settled):
    """Differential settling error against the fully settled value, in mV."""
    return 1e3 * abs(fast - settled)


def average_power(time, power, start, stop):
    """Mean of a power waveform between two instants, by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return np.trapezoid(values, grid) / (stop - start)
