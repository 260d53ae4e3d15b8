#!/usr/bin/env python3
# ============================================================================
# run_model_tests.py  --  known-answer tests of the Python model
# ============================================================================
# Each case checks one function of model/nukar.py against a closed form or a
# small input kept in tests/cases/model_*. A case named in
# tests/cases/known_misses is reported but not counted as a failure.
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import casework  # noqa: E402
from model import nukar  # noqa: E402

E = math.e
Q = 1.602176634e-19


def near(name, value, want, tol):
    """A reason for failing if value is not within the relative tolerance of want."""
    if abs(value - want) > tol * abs(want):
        return f"{name} = {value:.6g}, expected {want:.6g} within {tol * 100:.2g} %"
    return None


def first(*reasons):
    return next((reason for reason in reasons if reason), None)


def raises(call, *words):
    return casework.raises(call, nukar.ModelError, *words)


# ----------------------------------------------------------------------------
# a. Shape factors
# ----------------------------------------------------------------------------
# With x = t/tau and int_0^inf x^n e^-2x dx = n!/2^(n+1):
# CR-RC^2, h = (e^2/4) x^2 e^-x, T_p = 2 tau:
#   int h^2 dt = (e^4/16) tau 4!/2^5 = 3 e^4 tau/64, so F_i = 3 e^4/256;
#   h' = (e^2/4)/tau (2x - x^2) e^-x, int h'^2 dt = (e^4/16)/tau (1 - 3/2 + 3/4), so F_v = e^4/64;
#   H(w) = (e^2/2) tau/(1 + jw tau)^3 and F_vf = int_0^inf w |H|^2 dw = (e^4/4)/2 int_0^inf du/(1+u)^3 = e^4/16.
# CR-RC, h = e x e^-x, T_p = tau:
#   int h^2 dt = e^2 tau 2!/2^3, so F_i = e^2/8;
#   h' = e/tau (1 - x) e^-x, int h'^2 dt = e^2/tau (1/2 - 1/2 + 1/4), so F_v = e^2/8;
#   H(w) = e tau/(1 + jw tau)^2 and F_vf = e^2/2 int_0^inf du/(1+u)^2 = e^2/2.
def shape_case(order, f_i, f_v, f_vf, peaking):
    tau = 25e-9
    t = np.arange(0, 3e-6, 0.1e-9)
    h = (t / tau) ** order * np.exp(-t / tau)
    shape = nukar.shape_factors(t, h / h.max())
    return first(near("T_p", shape.peaking, peaking * tau, 0.01),
                 near("F_i", shape.current, f_i, 0.01),
                 near("F_v", shape.voltage, f_v, 0.01),
                 near("F_vf", shape.flicker, f_vf, 0.01))


def test_shape_crrc2():
    return shape_case(2, 3 * E ** 4 / 256, E ** 4 / 64, E ** 4 / 16, 2)


def test_shape_crrc():
    return shape_case(1, E ** 2 / 8, E ** 2 / 8, E ** 2 / 2, 1)


# ----------------------------------------------------------------------------
# b. Poisson arrivals and Campbell's theorem
# ----------------------------------------------------------------------------
# The mean of a Poisson sum of pulses is rate x area, just before an arrival
# as anywhere; one peaking time after it, the arrival's own peak adds 1.
def campbell_case(t, pulse, rate):
    area = np.trapezoid(pulse, t)
    height = pulse[np.argmax(np.abs(pulse))]
    result = nukar.pileup(t, pulse, rate, 20000, seed=7)
    for name, value, error, want in (("baseline", result.baseline, result.baseline_error, rate * area),
                                     ("gain_error", result.gain_error, result.gain_error_error, rate * area / height)):
        if abs(value - want) > 4 * error:
            return f"{name} = {value:.5g} +- {error:.2g}, expected {want:.5g}"
        if abs(want) < 10 * error:
            return f"{name} {want:.4g} is not clear of its error {error:.2g}; pick another rate"
    return None


def test_campbell_rectangle():
    # height 2 from 20 to 120 ns: peaking 20 ns, area 200 ns
    t = np.arange(0, 200e-9, 1e-9)
    return campbell_case(t, np.where((t >= 19.5e-9) & (t < 119.5e-9), 2.0, 0.0), 1e6)


def test_campbell_exponential():
    # negative-going, as shout: -0.5 e^(-t/50 ns), area -25 ns, peak -0.5 at 0
    t = np.arange(0, 1e-6, 1e-9)
    return campbell_case(t, -0.5 * np.exp(-t / 50e-9), 2e6)


def test_campbell_slow():
    # the exponential case slowed down 10^4 times: arrivals run to 100 s,
    # where a time less 1e-15 s rounds back to the time itself
    t = np.arange(0, 10e-3, 10e-6)
    return campbell_case(t, -0.5 * np.exp(-t / 0.5e-3), 200.0)


def test_arrivals_repeat():
    one = nukar.poisson_arrivals(1e6, 1000, seed=3)
    two = nukar.poisson_arrivals(1e6, 1000, seed=3)
    other = nukar.poisson_arrivals(1e6, 1000, seed=4)
    if not np.array_equal(one, two):
        return "the same seed gives different arrivals"
    if np.array_equal(one, other):
        return "another seed gives the same arrivals"
    if np.any(np.diff(one) <= 0):
        return "the arrivals do not rise"
    return None


def test_arrivals_mean():
    rate, count = 2.5e5, 100000
    interval = np.diff(nukar.poisson_arrivals(rate, count, seed=5), prepend=0.0)
    # exponential intervals: the spread equals the mean
    if abs(interval.mean() - 1 / rate) > 4 / rate / math.sqrt(count):
        return f"mean interval {interval.mean():.5g} s, expected {1 / rate:.5g} s"
    return None


# ----------------------------------------------------------------------------
# c. Equivalent noise charge
# ----------------------------------------------------------------------------
NOISE = nukar.InputNoise(current=(0.3e-12) ** 2, voltage=(3e-9) ** 2, flicker=2e-12, amplifier=1.5e-12)
SHAPE = nukar.Shape(peaking=50e-9, current=0.6, voltage=0.85, flicker=3.4, area=60e-9)
SENSOR = 4e-12


def ratios(noise=NOISE, shape=SHAPE, sensor=SENSOR):
    """Each ENC term with the changed inputs over the same term with the base ones."""
    base = nukar.enc_terms(NOISE, SHAPE, SENSOR)
    return [new / old for new, old in zip(nukar.enc_terms(noise, shape, sensor), base)]


def scaled(got, want):
    names = ("parallel", "series", "1/f")
    return first(*(near(f"{name} ratio", g, w, 1e-6) for name, g, w in zip(names, got, want)))


def test_enc_current():
    return scaled(ratios(noise=nukar.InputNoise(2 * NOISE.current, NOISE.voltage, NOISE.flicker, NOISE.amplifier)),
                  (math.sqrt(2), 1, 1))


def test_enc_voltage():
    return scaled(ratios(noise=nukar.InputNoise(NOISE.current, 2 * NOISE.voltage, NOISE.flicker, NOISE.amplifier)),
                  (1, math.sqrt(2), 1))


def test_enc_capacitance():
    noise = nukar.InputNoise(NOISE.current, NOISE.voltage, NOISE.flicker, 2 * NOISE.amplifier)
    return scaled(ratios(noise=noise, sensor=2 * SENSOR), (1, 2, 2))


def test_enc_peaking():
    shape = nukar.Shape(2 * SHAPE.peaking, SHAPE.current, SHAPE.voltage, SHAPE.flicker, SHAPE.area)
    return scaled(ratios(shape=shape), (math.sqrt(2), 1 / math.sqrt(2), 1))


def test_enc_quadrature():
    terms = nukar.enc_terms(NOISE, SHAPE, SENSOR)
    return first(near("enc_amplifier", nukar.enc_amplifier(NOISE, SHAPE, SENSOR), math.hypot(*terms), 1e-9),
                 near("enc_total", nukar.enc_total(*terms), math.hypot(*terms), 1e-9))


def test_enc_ballistic():
    return first(near("ENC at deficit 0.5", nukar.enc_amplifier(NOISE, SHAPE, SENSOR, ballistic=0.5),
                      2 * nukar.enc_amplifier(NOISE, SHAPE, SENSOR), 1e-9),
                 scaled([new / old for new, old in zip(nukar.enc_terms(NOISE, SHAPE, SENSOR, ballistic=0.5),
                                                       nukar.enc_terms(NOISE, SHAPE, SENSOR))], (2, 2, 2)))


def test_enc_absolute():
    # i_n = 0.5 pA/rtHz, F_i = 0.5, T_p = 100 ns:          2.5e-25 x 0.5 x 1e-7   = 1.25e-32 C^2
    # e_n = 2 nV/rtHz, F_v = 1, C = 9 + 1 pF:              4e-18 x 1e-22 / 1e-7   = 4e-33 C^2
    # A_f = 1e-12 V^2, F_vf = 2:                           2 x 1e-12 x 1e-22      = 2e-34 C^2
    # ENC = sqrt(1.67e-32) / 1.602176634e-19 = 806.58 e; terms 697.82, 394.75 and 88.27 e
    noise = nukar.InputNoise(current=0.25e-24, voltage=4e-18, flicker=1e-12, amplifier=1e-12)
    shape = nukar.Shape(peaking=100e-9, current=0.5, voltage=1.0, flicker=2.0, area=0.0)
    terms = nukar.enc_terms(noise, shape, 9e-12)
    return first(near("ENC", nukar.enc_amplifier(noise, shape, 9e-12), 806.58, 1e-4),
                 *(near(name, value, want, 1e-4)
                   for name, value, want in zip(("parallel", "series", "1/f"), terms, (697.82, 394.75, 88.27))))


# ----------------------------------------------------------------------------
# d. Fit of the input noise
# ----------------------------------------------------------------------------
FREQUENCY = 10 ** np.arange(3, 9 + 1e-9, 1 / 20)
BAND = (1e5, 2e7)
C_A, E_N, I_N, A_F = 1.1e-12, 3.4e-9, 0.28e-12, 2e-12


def density(sensor, flicker=A_F, voltage=E_N ** 2):
    f = FREQUENCY
    return np.sqrt(I_N ** 2 + (2 * np.pi * f * (sensor + C_A)) ** 2 * (voltage + flicker / f))


def fitted(flicker):
    noise = nukar.fit_input_noise(FREQUENCY, density(3e-12, flicker), density(5e-12, flicker), 3e-12, 5e-12, BAND)
    return first(near("i_n^2", noise.current, I_N ** 2, 0.01),
                 near("e_n^2", noise.voltage, E_N ** 2, 0.01),
                 near("C_a", noise.amplifier, C_A, 0.01),
                 near("A_f", noise.flicker, flicker, 0.01) if flicker else
                 (f"A_f = {noise.flicker:.3g}, expected 0" if not 0 <= noise.flicker < 1e-3 * A_F else None))


def test_fit_known():
    return fitted(A_F)


def test_fit_no_flicker():
    return fitted(0.0)


def test_fit_wrong_order():
    return raises(lambda: nukar.fit_input_noise(FREQUENCY, density(5e-12), density(3e-12), 3e-12, 5e-12, BAND),
                  "does not grow")


def test_fit_flat_series():
    return raises(lambda: nukar.fit_input_noise(FREQUENCY, density(3e-12), density(3e-12), 3e-12, 5e-12, BAND),
                  "does not grow")


# ----------------------------------------------------------------------------
# e. Simulator output
# ----------------------------------------------------------------------------
def test_wrdata_good():
    scale, values = nukar.read_wrdata(CASES / "model_wrdata_good.txt", 2)
    i = np.arange(20)
    if values.shape != (20, 2):
        return f"values of shape {values.shape}, expected (20, 2)"
    if not (np.allclose(scale, i * 1e-9) and np.allclose(values[:, 0], 0.5 + 0.01 * i)
            and np.allclose(values[:, 1], -0.001 * i)):
        return "the values read back differ from the file's"
    return None


def test_wrdata_complex():
    scale, values = nukar.read_wrdata(CASES / "model_wrdata_complex.txt", 2, complex_values=True)
    i = np.arange(20)
    if values.shape != (20, 2):
        return f"values of shape {values.shape}, expected (20, 2)"
    if not (np.allclose(scale, 1e3 * (i + 1)) and np.allclose(values[:, 0], 1 - 0.01 * i - 0.02j * i)
            and np.allclose(values[:, 1], 0.1 * i + 1j * (1 + 0.1 * i))):
        return "the values read back differ from the file's"
    return None


def bad_wrdata(name, words, vectors=1):
    path = CASES / f"model_wrdata_{name}.txt"
    return raises(lambda: nukar.read_wrdata(path, vectors), str(path), *words)


def test_wrdata_missing():
    return bad_wrdata("missing", ["no such"])


def test_wrdata_text():
    return bad_wrdata("text", ["not a table"])


def test_wrdata_nan():
    return bad_wrdata("nan", ["nan"], 2)


def test_wrdata_columns():
    return bad_wrdata("columns", ["columns"])


def test_wrdata_scale():
    return bad_wrdata("scale", ["does not rise"], 2)


def test_wrdata_rows():
    return bad_wrdata("rows", ["too few"], 2)


# ----------------------------------------------------------------------------
# f. Impulse response
# ----------------------------------------------------------------------------
def test_impulse_polarity():
    # shout rests at 1.4 V and falls by 80 mV, CR-RC^2 of tau = 25 ns from 300 ns
    t = np.arange(0, 2e-6, 0.5e-9)
    x = np.clip(t - 300e-9, 0, None) / 25e-9
    pulse = 0.08 * (E ** 2 / 4) * x ** 2 * np.exp(-x)
    _, falling, fall_height = nukar.impulse_response(t, 1.4 - pulse, 300e-9)
    time, rising, rise_height = nukar.impulse_response(t, 1.4 + pulse, 300e-9)
    return first(near("falling height", fall_height, 0.08, 1e-3),
                 near("rising height", rise_height, fall_height, 1e-9),
                 None if np.allclose(falling, rising, rtol=0, atol=1e-9) else "falling and rising h differ",
                 near("peak of h", time[np.argmax(falling)], 50e-9, 0.01),
                 near("h peak", falling.max(), 1, 1e-9))


def test_impulse_no_baseline():
    t = np.arange(300e-9, 2e-6, 0.5e-9)
    return raises(lambda: nukar.impulse_response(t, np.ones_like(t), 300e-9), "baseline")


# ----------------------------------------------------------------------------
def main():
    cases = [("model_" + name.removeprefix("test_"), case) for name, case in globals().items()
             if name.startswith("test_") and callable(case)]
    return casework.run(cases)


if __name__ == "__main__":
    sys.exit(main())
