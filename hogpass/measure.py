"""Figures from simulation records."""

from pathlib import Path

import numpy as np

from . import prototype

HALF_POWER_DB = 10 * np.log10(2)


class MeasureError(ValueError):
    """A record that cannot give the figure asked for."""


def _array(values, name, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs at least two points in one dimension")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def _scale(values, name, positive=True):
    scale = _array(values, name)
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    if positive and scale[0] <= 0:
        raise MeasureError(f"{name} must be positive")
    return scale


def _pair(f, h, complex_ok=True):
    f = _scale(f, "frequency")
    h = _array(h, "response", complex_ok)
    if f.size != h.size:
        raise MeasureError(f"frequency and response differ in length ({f.size} and {h.size})")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude, so it has no level in dB")
    return f, 20 * np.log10(magnitude)


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def dc_gain_db(f, h):
    """Gain at the lowest frequency of the record, in dB."""
    return float(_pair(f, h)[1][0])


def cutoff_hz(f, h):
    """First frequency at which the gain is 3.01 dB below its DC value, interpolated in log f."""
    f, gain = _pair(f, h)
    relative = gain - gain[0] + HALF_POWER_DB
    below = np.nonzero(relative <= 0)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its DC gain")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own DC level")
    x0, x1 = np.log10(f[index - 1]), np.log10(f[index])
    y0, y1 = relative[index - 1], relative[index]
    return float(10 ** (x0 + (x1 - x0) * y0 / (y0 - y1)))


def peaking_db(f, h, fc, upto=0.8):
    """Largest rise of the gain above its DC value up to exactly upto times fc; 0 for a falling response."""
    f, gain = _pair(f, h)
    fc = _finite(fc, "cutoff")
    edge = upto * fc
    if fc <= 0 or not f[0] < edge <= f[-1]:
        raise MeasureError(f"the peaking window up to {edge:g} Hz does not end inside the record")

    # the window's end falls between points, so read the gain there by interpolation
    top = np.interp(np.log10(edge), np.log10(f), gain)
    highest = max(np.max(gain[f < edge]), top)
    return float(max(0.0, highest - gain[0]))


def deviation_db(f, h, fc, lo=0.1, hi=1.0):
    """Largest difference in dB from the prototype of the same cutoff, both taken to 0 dB at DC."""
    f, gain = _pair(f, h)
    fc = _finite(fc, "cutoff")
    window = (f >= lo * fc) & (f <= hi * fc)
    if fc <= 0 or np.count_nonzero(window) < 2:
        raise MeasureError("the deviation window holds fewer than two points of the record")
    ideal = 20 * np.log10(np.abs(prototype.ladder_response(f[window], fc)))
    return float(np.max(np.abs(gain[window] - gain[0] - ideal)))


def integrated_noise_v(f, density, f1, f2):
    """Rms noise from a density in V/sqrt(Hz), integrated from f1 to f2."""
    f = _scale(f, "frequency")
    density = _array(density, "noise density")
    if f.size != density.size:
        raise MeasureError("frequency and noise density differ in length")
    if np.any(density < 0):
        raise MeasureError("a noise density cannot be negative")
    f1, f2 = _finite(f1, "start"), _finite(f2, "stop")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise MeasureError(f"the band {f1:g} to {f2:g} Hz is not inside the record {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f1) & (f < f2)
    edges = np.interp(np.log10([f1, f2]), np.log10(f), density)
    band = np.concatenate([[f1], f[inside], [f2]])
    level = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return float(np.sqrt(np.trapezoid(level ** 2, band)))


def _uniform(t, v, frequencies, periods):
    """The record's end, resampled on a uniform grid over a span holding whole periods of every frequency."""
    t = _scale(t, "time", positive=False)
    v = _array(v, "signal")
    if t.size != v.size:
        raise MeasureError("time and signal differ in length")
    frequencies = [_finite(value, "tone frequency") for value in frequencies]
    if min(frequencies) <= 0:
        raise MeasureError("tone frequencies must be positive")
    base = min(frequencies)
    ratios = [value / base for value in frequencies]
    if any(abs(ratio - round(ratio)) > 1e-6 for ratio in ratios):
        raise MeasureError("every tone must be a whole multiple of the lowest one")
    span = t[-1] - t[0]
    if periods is None:
        periods = int(np.floor(span * base + 1e-9))
    if periods < 1 or periods / base > span * (1 + 1e-9):
        raise MeasureError(f"the record of {span:g} s does not hold {periods} periods of {base:g} Hz")
    highest = max(frequencies)
    points = int(2 ** np.ceil(np.log2(max(64 * highest / base * periods, 256))))
    grid = t[-1] - periods / base + np.arange(points) * (periods / base / points)
    return np.interp(grid, t, v), periods


def _bin(samples, periods, harmonic):
    spectrum = np.fft.rfft(samples) / samples.size * 2
    index = int(round(periods * harmonic))
    if index >= spectrum.size:
        raise MeasureError("the tone lies above the resampled record's Nyquist frequency")
    return abs(spectrum[index])


def tone_amplitude(t, v, f0, periods=None):
    """Amplitude of the tone at f0, from whole periods at the end of the record."""
    samples, periods = _uniform(t, v, [f0], periods)
    return float(_bin(samples, periods, 1))


def hd3_dbc(t, v, f0, periods=None):
    """Third harmonic over the fundamental, in dB."""
    samples, periods = _uniform(t, v, [f0, 3 * f0], periods)
    fundamental = _bin(samples, periods, 1)
    if fundamental <= 0:
        raise MeasureError("the record holds no fundamental")
    return float(20 * np.log10(max(_bin(samples, periods, 3), 1e-300) / fundamental))


def rejection_db(t, v, f_pass, f_stop, periods=None):
    """Level of the passband tone over the stopband tone, in dB."""
    samples, periods = _uniform(t, v, [f_pass, f_stop], periods)
    base = min(f_pass, f_stop)
    passband = _bin(samples, periods, f_pass / base)
    stopband = _bin(samples, periods, f_stop / base)
    if passband <= 0 or stopband <= 0:
        raise MeasureError("a tone is missing from the record")
    return float(20 * np.log10(passband / stopband))


def level_error_db(measured, expected, limit):
    """Measured level over the expected one in dB, failing when further apart than limit."""
    measured, expected = _finite(measured, "measured level"), _finite(expected, "expected level")
    if measured <= 0 or expected <= 0:
        raise MeasureError("a level must be positive to compare in dB")
    error = float(20 * np.log10(measured / expected))
    if abs(error) > limit:
        raise MeasureError(f"the level {measured:.4g} is {error:+.2f} dB from the expected {expected:.4g}, "
                           f"beyond {limit:g} dB")
    return error


def settling_time(t, v, t0, tol, final, flatness=0.25, tail=0.2):
    """Time after t0 at which v last leaves final +- tol.

    The record's last share tail must stay within flatness times tol of final, so that a slow
    drift or a final value that the record never reaches fails rather than reads as settled.
    """
    t = _scale(t, "time", positive=False)
    v = _array(v, "signal")
    if t.size != v.size:
        raise MeasureError("time and signal differ in length")
    t0, tol, final = _finite(t0, "start"), _finite(tol, "tolerance"), _finite(final, "final value")
    if tol <= 0 or not t[0] <= t0 < t[-1]:
        raise MeasureError("the tolerance must be positive and the start inside the record")
    if not 0 < flatness <= 1 or not 0 < tail < 1:
        raise MeasureError("the flatness must lie in (0, 1] and the tail in (0, 1)")

    # check the end of the record against the final value
    end = t >= t[-1] - tail * (t[-1] - t[0])
    stray = float(np.max(np.abs(v[end] - final)))
    if stray > flatness * tol:
        raise MeasureError(f"the record's last {tail:.0%} strays {stray:.3g} from the final value {final:.6g}, "
                           f"more than {flatness * tol:.3g}")

    # find the last exit from the band
    after = t >= t0
    outside = np.nonzero(after & (np.abs(v - final) > tol))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(v[last] - final) * tol
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t0)


def crossings(f, loop):
    """Frequency and phase margin in degrees at every fall of the loop gain through 1."""
    f = _scale(f, "frequency")
    loop = _array(loop, "loop gain", complex_ok=True)
    if f.size != loop.size:
        raise MeasureError("frequency and loop gain differ in length")
    magnitude = np.abs(loop)
    if np.any(magnitude <= 0):
        raise MeasureError("the loop gain has a zero magnitude")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts at or below 1, so it has no crossover")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {f[-1]:g} Hz, the sweep's top")
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain's DC phase is not near 0, so its sign is wrong")

    # interpolate each fall in log f and log gain
    x, y = np.log10(f), np.log10(magnitude)
    falls = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    found = []
    for index in falls:
        fraction = y[index] / (y[index] - y[index + 1])
        frequency = 10 ** (x[index] + fraction * (x[index + 1] - x[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(frequency), float(180 + np.degrees(angle))))
    return found


def phase_margin_deg(f, loop):
    """Least phase margin over every crossover of the loop gain."""
    return min(margin for _, margin in crossings(f, loop))


def crossover_hz(f, loop):
    """Frequency of the crossover with the least phase margin."""
    return min(crossings(f, loop), key=lambda crossing: crossing[1])[0]


def worst(values, sense):
    """Largest value for sense "max", smallest for "min"."""
    values = list(values)
    if not values:
        raise MeasureError("no value to choose the worst of")
    array = np.array([_finite(value, "figure") for value in values])
    if sense == "max":
        return float(np.max(array))
    if sense == "min":
        return float(np.min(array))
    raise MeasureError(f"sense must be max or min, not {sense!r}")


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(row)} columns where the header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}; it has {', '.join(header)}")
        columns[name] = table[:, header.index(name)]
    return columns


def odd_terms(x, y, span):
    """Linear and cubic coefficients of y(x) over |x| <= span, from a fit of the odd terms up to the fifth.

    The fifth-order term takes up the curve's far ends, so that the cubic term is the local one.
    """
    x = _scale(x, "sweep", positive=False)
    y = _array(y, "response")
    if x.size != y.size:
        raise MeasureError("sweep and response differ in length")
    span = _finite(span, "span")
    inside = np.abs(x) <= span
    if span <= 0 or np.count_nonzero(inside) < 7 or x[0] > -span * 0.99 or x[-1] < span * 0.99:
        raise MeasureError(f"the sweep from {x[0]:g} to {x[-1]:g} does not cover +-{span:g} with seven points")

    # remove the even part, which a balanced circuit lacks and a fit of odd terms cannot hold
    odd = (y[inside] - np.interp(-x[inside], x, y)) / 2
    basis = np.column_stack([x[inside], x[inside] ** 3, x[inside] ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return float(coefficients[0]), float(coefficients[1])


def white_and_flicker(f, density):
    """White level and flicker coefficient of a current noise density S(f) = white + flicker / f.

    density is in A/sqrt(Hz); the fit weighs every point by its own level, so that the low
    frequencies, where flicker rules, count as much as the high ones.
    """
    f = _scale(f, "frequency")
    density = _array(density, "noise density")
    if f.size != density.size:
        raise MeasureError("frequency and noise density differ in length")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive to fit")
    power = density ** 2
    basis = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"the density does not fit white plus flicker noise (white {white:.3g}, flicker {flicker:.3g})")
    return float(white), float(flicker)
