# ============================================================================
# nukar.py  --  noise and pile-up model of the Nukar channel
# ============================================================================
import dataclasses
import itertools
import pathlib

import numpy as np

ELECTRON = 1.602176634e-19


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
def read_wrdata(path, vectors, complex_values=False):
    """Scale and vectors of an ngspice wrdata file, one vector a column.

    wrdata repeats the scale in front of every vector, and writes a complex
    vector as its real and imaginary parts.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such simulator output")
    width = 3 if complex_values else 2
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != width * vectors:
        raise ModelError(f"{path}: {data.shape[1]} columns where {vectors} vectors need {width * vectors}")
    if data.shape[0] < 16:
        raise ModelError(f"{path}: {data.shape[0]} rows, too few for the model")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds nan or inf")

    scale = data[:, 0]
    for column in range(width, data.shape[1], width):
        if not np.array_equal(data[:, column], scale):
            raise ModelError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise ModelError(f"{path}: the scale does not rise")

    if complex_values:
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2]
    return scale, values


# ----------------------------------------------------------------------------
# Input noise of the charge amplifier
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class InputNoise:
    current: float      # i_n^2, A^2/Hz
    voltage: float      # e_n^2, V^2/Hz
    flicker: float      # A_f, V^2
    amplifier: float    # input capacitance of the amplifier itself, F

    def capacitance(self, sensor):
        return sensor + self.amplifier


def nonnegative_fit(basis, target):
    """Least squares of basis @ x = target with every x at least zero.

    Where the best fit wants a term below zero, that term is dropped and the
    others are fitted again; the best fit of every subset that stays positive
    wins.
    """
    norm = np.abs(basis).max(axis=0)
    norm[norm == 0] = 1
    columns = range(basis.shape[1])
    best = None
    for size in range(len(columns), 0, -1):
        for kept in itertools.combinations(columns, size):
            kept = list(kept)
            solution, *_ = np.linalg.lstsq(basis[:, kept] / norm[kept], target, rcond=None)
            terms = np.zeros(basis.shape[1])
            terms[kept] = solution / norm[kept]
            if np.any(terms < 0):
                continue
            error = np.sum((basis @ terms - target) ** 2)
            if best is None or error < best[0]:
                best = (error, terms)
    if best is None:
        raise ModelError("no fit of the noise spectrum has every term positive")
    return best[1]


def in_band(frequency, band, *spectra):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise ModelError(f"only {inside.sum()} points of the spectrum lie in {band[0]:.3g} to {band[1]:.3g} Hz")
    return (frequency[inside], *(spectrum[inside] for spectrum in spectra))


def fit_input_noise(frequency, density_small, density_large, sensor_small, sensor_large, band, series_band=None):
    """i_n, e_n, A_f and the amplifier's input capacitance, from two sensors.

    The input-referred spectrum is S(f) = i_n^2 + (2 pi f C)^2 e_n^2(f), with
    e_n^2(f) = e_n^2 + A_f/f and C the sensor plus the amplifier. The
    difference of the two sensors' spectra holds the series noise alone,
    D(f) = (2 pi f)^2 e_n^2(f) (C_large^2 - C_small^2), so over band
    S_small = i_n^2 + r D with r = C_small^2 / (C_large^2 - C_small^2).
    r gives the amplifier's capacitance, and D/(2 pi f)^2 the series
    spectrum, whose white and 1/f terms are fitted over series_band.
    Every fit weights its points by the inverse of the measured value.
    """
    frequency = np.asarray(frequency, float)
    small = np.asarray(density_small, float) ** 2
    large = np.asarray(density_large, float) ** 2
    if np.any(small <= 0) or np.any(large <= 0):
        raise ModelError("the noise spectrum is not positive")
    difference = large - small

    f, s, d = in_band(frequency, band, small, difference)
    current, ratio = nonnegative_fit(np.vstack([np.ones_like(f), d]).T / s[:, None], np.ones_like(f))
    if not ratio > 0:
        raise ModelError("the series noise does not grow with the sensor capacitance")

    # r = x^2 / (2 x step + step^2), x the small sensor's total capacitance
    step = sensor_large - sensor_small
    total = step * (ratio + np.sqrt(ratio ** 2 + ratio))

    f, d = in_band(frequency, series_band or band, difference)
    series = d / ((2 * np.pi * f) ** 2 * (2 * total * step + step ** 2))
    if np.any(series <= 0):
        raise ModelError("the series noise does not grow with the sensor capacitance")
    voltage, flicker = nonnegative_fit(np.vstack([np.ones_like(f), 1 / f]).T / series[:, None], np.ones_like(f))

    return InputNoise(current=current, voltage=voltage, flicker=flicker, amplifier=total - sensor_small)


# ----------------------------------------------------------------------------
# Impulse response and shape factors
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Shape:
    peaking: float      # T_p, s
    current: float      # F_i
    voltage: float      # F_v
    flicker: float      # F_vf
    area: float         # integral of the normalised response, s


def uniform(time, value, step, start, stop):
    """A waveform on an even time grid from start to stop."""
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1]:
        raise ModelError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def impulse_response(time, output, start, step=0.1e-9, before=100e-9):
    """The response from start, less the mean baseline before it, peak at +1.

    Returns the time since start, the normalised response h and the peak height.
    """
    time = np.asarray(time, float)
    output = np.asarray(output, float)
    quiet = (time >= start - before) & (time < start)
    if quiet.sum() < 2:
        raise ModelError("no baseline before the impulse")
    baseline = np.mean(output[quiet])

    grid, value = uniform(time, output - baseline, step, start, time[-1])
    if abs(value.min()) > abs(value.max()):
        value = -value
    height = value.max()
    if not height > 0:
        raise ModelError("the impulse response has no peak")
    return grid - start, value / height, height


def shape_factors(t, h):
    """F_i, F_v and F_vf of a response h(t) that peaks at 1, on an even grid.

    F_i = 1/(2 T_p) int h^2 dt, F_v = T_p/2 int h'^2 dt and
    F_vf = int 4 pi^2 f |H(f)|^2 df over positive f.
    """
    t = np.asarray(t, float)
    h = np.asarray(h, float)
    step = t[1] - t[0]
    if not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise ModelError("the response is not on an even grid")
    if abs(h.max() - 1) > 1e-9:
        raise ModelError("the response does not peak at 1")
    peaking = t[np.argmax(h)]
    if not peaking > 0:
        raise ModelError("the response peaks at its start")

    slope = np.gradient(h, step)
    points = 1 << int(np.ceil(np.log2(8 * len(h))))
    transform = np.fft.rfft(h, points) * step
    frequency = np.fft.rfftfreq(points, step)

    return Shape(peaking=peaking,
                 current=np.sum(h ** 2) * step / (2 * peaking),
                 voltage=peaking / 2 * np.sum(slope ** 2) * step,
                 flicker=np.sum(4 * np.pi ** 2 * frequency * np.abs(transform) ** 2) * (frequency[1] - frequency[0]),
                 area=np.sum(h) * step)


def sensor_pulse(step, width, edge):
    """The sensor's current pulse of unit charge: a trapezoid of the given edges."""
    t = np.arange(0, width + edge + step, step)
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((width + edge - t) / edge, 0, 1)
    pulse = np.minimum(rise, fall) / width
    return pulse / (np.sum(pulse) * step)


def pulse_response(t, h, width, edge):
    """The response to the sensor's pulse, as h convolved with it, on t."""
    step = t[1] - t[0]
    return np.convolve(h, sensor_pulse(step, width, edge))[: len(h)] * step


# ----------------------------------------------------------------------------
# Equivalent noise charge
# ----------------------------------------------------------------------------
def enc_terms(noise, shape, sensor, ballistic=1.0):
    """The parallel, series and 1/f parts of the charge amplifier's ENC, in electrons.

    ENC^2 q^2 = i_n^2 F_i T_p + e_n^2 F_v C^2/T_p + F_vf A_f C^2, divided by
    the ballistic deficit of the signal against an impulse.
    """
    c = noise.capacitance(sensor)
    parts = (noise.current * shape.current * shape.peaking,
             noise.voltage * shape.voltage * c ** 2 / shape.peaking,
             shape.flicker * noise.flicker * c ** 2)
    return tuple(np.sqrt(part) / ballistic / ELECTRON for part in parts)


def enc_amplifier(noise, shape, sensor, ballistic=1.0):
    """ENC of the charge amplifier's input noise, in electrons."""
    return enc_total(*enc_terms(noise, shape, sensor, ballistic))


def enc_shaper(output_rms, gain):
    """The shaper's own output noise, referred through the channel gain in V/C."""
    return output_rms / gain / ELECTRON


def enc_total(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))


# ----------------------------------------------------------------------------
# Poisson arrivals
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Pileup:
    rate: float             # arrivals per second
    baseline: float         # mean output just before an arrival, in the pulse's unit
    baseline_error: float   # standard error of that mean
    gain_error: float       # mean sample at the peaking time over the lone peak, less 1
    gain_spread: float      # rms of that sample over the lone peak
    gain_error_error: float # standard error of gain_error


def poisson_arrivals(rate, count, seed):
    generator = np.random.default_rng(seed)
    return np.cumsum(generator.exponential(1 / rate, count))


def superpose(t, pulse, arrivals, times):
    """The sum of pulse(time - arrival) over every arrival, at each time."""
    step = t[1] - t[0]
    length = t[-1] + step
    arrivals = np.asarray(arrivals, float)
    times = np.asarray(times, float)
    first = np.searchsorted(arrivals, times - length, side="right")
    last = np.searchsorted(arrivals, times, side="right")

    total = np.zeros_like(times)
    for offset in range(int(np.max(last - first, initial=0))):
        index = first + offset
        inside = index < last
        delay = times[inside] - arrivals[index[inside]]
        total[inside] += np.interp(delay, t, pulse, right=0.0)
    return total


def batch_error(values, batches=20):
    """Standard error of a mean of correlated samples, from batch means."""
    means = np.array([part.mean() for part in np.array_split(values, batches)])
    return means.std(ddof=1) / np.sqrt(batches)


def pileup(t, pulse, rate, count, seed):
    """Baseline shift and gain error of a pulse under Poisson arrivals.

    Each arrival is read twice: just before it (the baseline that earlier
    pulses leave) and one peaking time after it (what a pipeline sampled at
    that latency holds). Arrivals within one pulse length of the start are
    left out, so that the pile-up has settled.
    """
    t = np.asarray(t, float)
    pulse = np.asarray(pulse, float)
    peak_index = int(np.argmax(np.abs(pulse)))
    height = pulse[peak_index]
    peaking = t[peak_index]

    arrivals = poisson_arrivals(rate, count, seed)
    settled = arrivals[arrivals > t[-1]]
    if len(settled) < 100:
        raise ModelError(f"{len(settled)} arrivals after the pile-up settles, too few")

    baseline = superpose(t, pulse, arrivals, np.nextafter(settled, -np.inf))
    sample = superpose(t, pulse, arrivals, settled + peaking) / height

    return Pileup(rate=rate,
                  baseline=baseline.mean(),
                  baseline_error=batch_error(baseline),
                  gain_error=sample.mean() - 1,
                  gain_spread=sample.std(),
                  gain_error_error=batch_error(sample))
