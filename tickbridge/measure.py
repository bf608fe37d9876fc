import numpy as np


class MeasureError(ValueError):
    pass


def tian_loop_gain(v_drv1, v_fb1, i_brk1, v_drv2, v_fb2, i_brk2, iac=1.0):
    """Loop gain T of a loop broken by Tian's method, from its two AC runs.

    The formula holds for exactly this break. The op-amp drives node drv, and
    the rest of the loop (load and feedback) hangs on node fb, joined by

        Vbrk drv fb dc 0 ac {vac}
        Ibrk 0 fb dc 0 ac {iac}

    Run 1 has vac=1 and iac=0, run 2 has vac=0 and iac=1, and each saves
    v(drv), v(fb) and i(vbrk), the current flowing from drv through Vbrk to
    fb. Let the rest of the circuit, seen from drv and fb, have the admittance
    matrix Y, with currents into the circuit

        J_drv = y11 v(drv) + y12 v(fb),   J_fb = y21 v(drv) + y22 v(fb).

    The function returns Tian's loop gain T = (y12 + y21) / (y11 + y22). With
    the break shorted the determinant is y11 + y12 + y21 + y22, which equals
    (y11 + y22)(1 + T), and for a loop through one controlled source T is that
    source's return ratio. The feedback sign is taken out, so a stable
    negative-feedback loop has T(0) large and positive.

    The run 1 drive is read from the vectors (v_drv1 - v_fb1), and the run 2
    drive is iac. T is bilinear in the two runs, so the sum or difference of
    two breaks driven in phase or in anti-phase can be passed as one break.
    In that case iac=2, because each break carries its own unit current.

    Reference: M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving
    for small-signal stability," IEEE Circuits and Devices Magazine, vol. 17,
    no. 1, pp. 31-41, January 2001.
    """
    arrays = [np.asarray(vector, dtype=complex) for vector in
              (v_drv1, v_fb1, i_brk1, v_drv2, v_fb2, i_brk2)]
    shape = arrays[0].shape
    if any(vector.shape != shape for vector in arrays) or arrays[0].size == 0:
        raise MeasureError("the six vectors must be non-empty and of one length")
    if not all(np.all(np.isfinite(vector)) for vector in arrays):
        raise MeasureError("non-finite value in a break vector")
    v_drv1, v_fb1, i_brk1, v_drv2, v_fb2, i_brk2 = arrays

    # run checks
    vac = v_drv1 - v_fb1
    if np.any(np.abs(vac) <= 1e-9 * np.maximum(np.abs(v_drv1), np.abs(v_fb1))):
        raise MeasureError("run 1 has no voltage drive across Vbrk (runs swapped?)")
    offset = np.abs(v_drv2 - v_fb2)
    if np.any(offset > 1e-6 * np.max(np.abs(v_fb2)) + 1e-300):
        raise MeasureError("run 2 has a voltage across Vbrk (runs swapped?)")
    if iac == 0:
        raise MeasureError("iac must not be zero")

    cross = 2 * (v_fb2 * i_brk1 - v_fb1 * i_brk2) - v_fb1 * iac - i_brk2 * vac
    denominator = iac * vac - cross
    if np.any(denominator == 0):
        raise MeasureError("loop gain is infinite at some frequency")
    return cross / denominator


def db(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("zero or non-finite value has no level in dB")
    return 20 * np.log10(magnitude)


def phase_margin(freq, loop):
    """Phase margin in degrees and its unity-gain frequency.

    loop is a complex loop gain T as tian_loop_gain returns it, with the
    feedback sign taken out. The margin is 180 + phase(T) where |T| = 1, with
    the phase unwrapped from the lowest frequency. The phase at the lowest
    frequency is taken between -270 and +90 degrees, so a loop whose feedback
    sign is reversed (T(0) negative) starts at -180 and gives a margin near
    or below zero. With several unity crossings the lowest margin is returned.
    """
    freq, loop = _spectrum(freq, loop)
    level = db(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)

    margins = []
    for lower, fraction in _crossings(level, 0.0):
        upper = min(lower + 1, len(freq) - 1)
        frequency = _log_interpolate(freq[lower], freq[upper], fraction)
        angle = phase[lower] + fraction * (phase[upper] - phase[lower])
        margins.append((180 + angle, frequency))
    if not margins:
        raise MeasureError("loop gain never crosses unity")
    margin, frequency = min(margins)
    return float(margin), float(frequency)


def unity_gain_frequency(freq, values):
    """Highest frequency at which |values| falls through 1."""
    freq, values = _spectrum(freq, values)
    level = db(values)
    falling = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(falling) == 0:
        raise MeasureError("gain never falls through unity")
    lower = falling[-1]
    fraction = level[lower] / (level[lower] - level[lower + 1])
    return float(_log_interpolate(freq[lower], freq[lower + 1], fraction))


def gain_at(freq, values, f):
    """Value at frequency f, interpolated in log frequency.

    A complex value is interpolated in dB and unwrapped phase, a real one
    linearly. f must lie within the sweep.
    """
    freq, values = _spectrum(freq, values)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    position = np.log10(f)
    grid = np.log10(freq)
    if np.iscomplexobj(values):
        level = np.interp(position, grid, db(values))
        angle = np.interp(position, grid, np.unwrap(np.angle(values)))
        return complex(10 ** (level / 20) * np.exp(1j * angle))
    return float(np.interp(position, grid, values))


def psrr_db(supply_gain, signal_gain):
    """Input-referred supply rejection, 20 log10(|signal gain| / |supply gain|)."""
    result = db(signal_gain) - db(supply_gain)
    return float(result) if np.ndim(result) == 0 else result


def settling_time(t, y, t_start, final, tolerance):
    """Time from t_start until y last leaves the band final +- tolerance.

    The exit is interpolated between samples. It raises if y is outside the
    band at the end of the record, and also if it never leaves the band after
    t_start, because then there is no step to time.
    """
    t, y = _waveform(t, y)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    window = np.flatnonzero(t >= t_start)
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples after {t_start} s")
    t, y = t[window], y[window]

    error = np.abs(y - final) - tolerance
    if error[-1] > 0:
        raise MeasureError(f"not settled: {y[-1]} at the end, band {final} +- {tolerance}")
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        raise MeasureError("never outside the band after t_start, no step seen")
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    exit_time = t[last] + fraction * (t[last + 1] - t[last])
    return float(exit_time - t_start)


def slew_rate(t, y, levels=None):
    """Slope of one edge between two levels, negative for a falling edge.

    The record must hold one edge, from a settled start (y[0]) to a settled
    end (y[-1]). By default the levels are the 10 % and 90 % points of that
    step. Given levels (a pair, either order) are taken in the edge's own
    direction. The times are those of the first crossing of the first level
    and the next crossing of the second.
    """
    t, y = _waveform(t, y)
    step = y[-1] - y[0]
    if step == 0:
        raise MeasureError("no edge: the record starts and ends at one level")
    direction = np.sign(step)
    if levels is None:
        first, second = y[0] + 0.1 * step, y[0] + 0.9 * step
    else:
        first, second = sorted(levels, key=lambda level: direction * level)
        if first == second:
            raise MeasureError("the two levels are equal")

    t_first, index = _first_crossing(t, y, first, direction, 0)
    t_second, _ = _first_crossing(t, y, second, direction, index)
    if t_second == t_first:
        raise MeasureError("both levels crossed at one instant")
    return float((second - first) / (t_second - t_first))


def slew_limited_rate(t, y, span=(0.3, 0.7), flatness=0.25):
    """Slew rate of one edge, checked to be flat over the middle of the edge.

    The record holds one edge from a settled start (y[0]) to a settled end
    (y[-1]), overshoot allowed. span gives the part of the step to read, as
    fractions, and the slope is taken over each half of it between first
    crossings. A slewing amplifier moves at one rate, so the halves must
    agree within flatness, a fraction of their mean. A linear settling is at
    least 1.5 times slower in the second half and raises MeasureError.
    Returns the slope over the whole span and the spread of the halves,
    |first - second| / mean.
    """
    t, y = _waveform(t, y)
    step = y[-1] - y[0]
    if step == 0:
        raise MeasureError("no edge: the record starts and ends at one level")
    if not 0 < span[0] < span[1] < 1:
        raise MeasureError(f"span {span} must rise within 0 to 1")
    low, middle, high = y[0] + step * np.array([span[0], sum(span) / 2, span[1]])
    first, second = slew_rate(t, y, (low, middle)), slew_rate(t, y, (middle, high))
    spread = float(abs(first - second) / abs(first + second) * 2)
    if spread > flatness:
        raise MeasureError(f"not slew-limited: {first:.4g} and {second:.4g} V/s over the two halves "
                           f"of {span[0]:.0%} to {span[1]:.0%} differ by {spread:.0%}")
    return slew_rate(t, y, (low, high)), spread


def alias_frequency(frequency, rate):
    """Frequency at which a tone appears after sampling at rate, folded into 0 .. rate/2."""
    if not (np.isfinite(frequency) and np.isfinite(rate)) or frequency < 0 or rate <= 0:
        raise MeasureError(f"no alias of {frequency} Hz at {rate} Hz")
    remainder = float(np.fmod(frequency, rate))
    return min(remainder, rate - remainder)


def sine_fit(times, values, frequency):
    """Least-squares fit of uniform samples to offset + Re(phasor exp(j 2 pi f t)).

    frequency is the tone before sampling. The samples must be evenly spaced
    and hold a whole number of periods of the tone's alias, so the offset is
    their mean over whole periods and tones on other bins drop out. An alias
    at zero or at half the rate can't be resolved and raises. Returns the
    offset and the complex phasor, whose magnitude is the tone's amplitude.
    """
    times, values = _waveform(times, values)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} samples are too few for a sine fit")
    steps = np.diff(times)
    period = float(np.mean(steps))
    if period <= 0 or np.ptp(steps) > 1e-3 * period:
        raise MeasureError("samples are not evenly spaced")
    rate = 1 / period
    alias = alias_frequency(frequency, rate)
    if alias < 1e-6 * rate or abs(alias - rate / 2) < 1e-6 * rate:
        raise MeasureError(f"{frequency} Hz aliases to {alias} Hz at {rate} Hz and can't be resolved")
    periods = len(times) * alias / rate
    if periods < 1 - 1e-3 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the record holds {periods:.4f} periods of the {alias} Hz alias, "
                           "not a whole number")

    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.ones_like(times), np.cos(omega * times), np.sin(omega * times)))
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(offset), complex(cosine, -sine)


def fourier_phasor(t, y, frequency, start, periods):
    """Phasor of the component of y at frequency, over whole periods from start.

    y is taken as linear between its points, and the result A satisfies
    y = Re(A exp(j 2 pi f t)) for a pure tone.
    """
    t, y = _waveform(t, y)
    if frequency <= 0 or int(periods) != periods or periods < 1:
        raise MeasureError("the frequency must be positive and the periods a whole number")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{start} to {stop} s lies outside the record {t[0]} to {t[-1]} s")
    times, points = _segment(t, y, start, stop)
    weighted = points * np.exp(-2j * np.pi * frequency * times)
    area = np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(times))
    return complex(2 * area * frequency / periods)


def pair_tone_gain(first, second, halves, frequency, phasor):
    """Complex gain of a tone into the half differences of sample pairs.

    Pair k holds two samples of one record, taken at first[k] and second[k],
    and halves[k] is half the first less the second. The tone is
    Re(phasor exp(j 2 pi f t)) at its source, and every sample carries it
    times one complex gain, so the pairs are fitted by least squares to

        halves[k] = offset + Re(gain phasor (exp(j w first[k]) - exp(j w second[k])) / 2).

    A pair whose samples sit a whole number of periods apart carries no tone,
    so the pairs must spread over the tone's phase. Returns the gain and the
    offset.
    """
    first, second, halves = (np.asarray(values, dtype=float) for values in (first, second, halves))
    if not first.shape == second.shape == halves.shape or first.ndim != 1:
        raise MeasureError("first, second and halves must be 1-D of one length")
    if len(first) < 4:
        raise MeasureError(f"{len(first)} pairs are too few for a gain and an offset")
    if not all(np.all(np.isfinite(values)) for values in (first, second, halves)):
        raise MeasureError("non-finite time or value in the pairs")
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(phasor) and phasor != 0):
        raise MeasureError("the frequency must be positive and the phasor finite and not zero")

    omega = 2 * np.pi * frequency
    drive = phasor * (np.exp(1j * omega * first) - np.exp(1j * omega * second)) / 2
    if np.max(np.abs(drive)) < 1e-6 * abs(phasor):
        raise MeasureError("every pair spans a whole number of periods, so none carries the tone")
    basis = np.column_stack((np.ones_like(halves), drive.real, -drive.imag))
    scaled = basis / np.linalg.norm(basis, axis=0)
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] < 1e-3 * singular[0]:
        raise MeasureError("the pairs do not spread over the tone's phase")
    (offset, real, imaginary), *_ = np.linalg.lstsq(basis, halves, rcond=None)
    return complex(real, imaginary), float(offset)


def periodic_settling_time(t, y, t_start, period, tolerance):
    """Settling time of y from t_start to its own periodic steady state.

    The last period of the record is taken as the steady state. It is
    repeated back to t_start, and y less it is timed by settling_time against
    zero. The period before the last must match the last within a tenth of
    the tolerance, or the record ends unsettled and MeasureError is raised.
    """
    t, y = _waveform(t, y)
    if not (period > 0 and tolerance > 0):
        raise MeasureError("period and tolerance must be positive")
    end = t[-1]
    if t_start + 2 * period > end or t_start < t[0]:
        raise MeasureError(f"the record from {t_start} s holds fewer than two periods of {period} s")

    before = (t >= end - 2 * period) & (t <= end - period)
    drift = np.max(np.abs(y[before] - np.interp(t[before] + period, t, y)))
    if drift > 0.1 * tolerance:
        raise MeasureError(f"the last two periods differ by {drift:.4g}, more than a tenth of {tolerance}")

    after = t >= t_start
    steady = np.interp(end - period + np.mod(t[after] - end, period), t, y)
    return settling_time(t[after], y[after] - steady, t_start, 0.0, tolerance)


def time_average(t, y, start, stop):
    """Mean of y over start..stop, weighted by time, with y linear between its points."""
    t, y = _waveform(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start} to {stop} s is empty or outside the record {t[0]} to {t[-1]} s")
    times, points = _segment(t, y, start, stop)
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(times)) / (stop - start))


def clock_edges(t, clock, level, falling=True):
    """Interpolated times at which clock crosses level, falling or rising."""
    t, clock = _waveform(t, clock)
    offset = clock - level
    if falling:
        offset = -offset
    found = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    fraction = offset[found] / (offset[found] - offset[found + 1])
    return t[found] + fraction * (t[found + 1] - t[found])


def endpoint_deviation(x, y, low, high):
    """y between its ends at y = low and y = high, and its deviation from the line through them.

    x is the swept input, y the output, rising with x between the two ends.
    The ends are interpolated. The deviation is a fraction of high - low, at
    each sweep point between the ends.
    """
    x, y = _waveform(x, y)
    if not low < high:
        raise MeasureError("low must lie below high")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep must rise")
    start, _ = _first_crossing(x, y, low, 1, 0)
    stop, _ = _first_crossing(x, y, high, 1, 0)
    inside = (x > start) & (x < stop)
    if inside.sum() < 3:
        raise MeasureError("fewer than three sweep points between the ends")
    if np.any(np.diff(y[inside]) <= 0):
        raise MeasureError("the output does not rise between the ends")
    line = low + (x[inside] - start) * (high - low) / (stop - start)
    return y[inside], (y[inside] - line) / (high - low)


def endpoint_nonlinearity(x, y, low, high):
    """Largest deviation of y from the line through its ends, with its sign, as a fraction of
    high - low (see endpoint_deviation). The curve is interpolated between sweep points."""
    _, deviation = endpoint_deviation(x, y, low, high)
    return float(deviation[np.argmax(np.abs(deviation))])


def overshoot(t, y, initial, final):
    """Peak excursion beyond final, as a fraction of the step final - initial.

    y must start nearer initial and end nearer final. A response that never
    passes final gives 0.
    """
    t, y = _waveform(t, y)
    step = final - initial
    if step == 0:
        raise MeasureError("initial and final are equal")
    progress = (y - initial) / step
    if not (progress[0] < 0.5 < progress[-1]):
        raise MeasureError("the record does not step from initial to final")
    return float(max(progress.max() - 1.0, 0.0))


def integrated_noise(freq, density, f_low, f_high):
    """Rms noise over f_low..f_high from a density in V/sqrt(Hz).

    The power density is integrated by trapezoids over the sweep points, with
    the band edges interpolated in log frequency.
    """
    freq, density = _spectrum(freq, density)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(f"band {f_low} to {f_high} Hz is empty or outside the sweep")
    power = np.abs(density) ** 2

    inside = (freq > f_low) & (freq < f_high)
    edges = np.interp(np.log10([f_low, f_high]), np.log10(freq), power)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    area = np.sum(0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band_freq))
    return float(np.sqrt(area))


def worst(values, sense):
    """Worst (corner, value) of values by corner name.

    sense is 'max' when a larger value is worse and 'min' when a smaller one
    is. Corners are visited in name order, so the answer does not depend on
    the order of the dict, and a tie goes to the first name.
    """
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise MeasureError("no corners")
    items = sorted((str(corner), float(value)) for corner, value in values.items())
    if not all(np.isfinite(value) for _, value in items):
        raise MeasureError(f"non-finite value among {dict(items)}")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


# input checks

def _spectrum(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise MeasureError("frequency and values must be 1-D of one length, 2 points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise MeasureError("non-finite frequency or value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return freq, values


def _segment(t, y, start, stop):
    """The points of y strictly inside start..stop, with both ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    points = np.concatenate((np.interp([start], t, y), y[inside], np.interp([stop], t, y)))
    return times, points


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasureError("a waveform must be real")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and values must be 1-D of one length, 2 points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("non-finite time or value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    return t, y


# crossings

def _crossings(values, level):
    """(index, fraction) of each point where values crosses level.

    A sample exactly on level counts once, as fraction 0.
    """
    offset = values - level
    found = []
    for index in range(len(offset)):
        if offset[index] == 0:
            found.append((index, 0.0))
        elif index + 1 < len(offset) and offset[index] * offset[index + 1] < 0:
            found.append((index, offset[index] / (offset[index] - offset[index + 1])))
    return found


def _log_interpolate(low, high, fraction):
    return low * (high / low) ** fraction


def _first_crossing(t, y, level, direction, start):
    offset = direction * (y[start:] - level)
    after = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if len(after) == 0:
        raise MeasureError(f"the edge never crosses {level}")
    index = start + after[0]
    span = y[index + 1] - y[index]
    fraction = (level - y[index]) / span
    return t[index] + fraction * (t[index + 1] - t[index]), index
