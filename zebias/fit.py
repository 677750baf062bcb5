# Zebias model fit

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from zebias.measure import MeasureError, check_monotonic, reference_index

HALF_FRACTION = 0.5
EDGE_SHARE = 1e-5
POLE_STARTS = (1e2, 1e3, 1e4, 1e5, 1e6)
TRIM_CODES = tuple(range(-4, 4))
SETTLED_SHARE = 1e-4
WAKE_SHARE = 0.9
WAKE_TAIL = 5e-6


class FitError(MeasureError):
    pass


@dataclass
class NoiseParameters:
    own_white: float
    own_flicker: float
    shared_white: float
    shared_flicker: float
    shared_pole: float
    own_exponent: float = 1.0
    shared_exponent: float = 1.0

    def own(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.own_white**2 + self.own_flicker**2 / frequency**self.own_exponent

    def shared(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        source = self.shared_white**2 + self.shared_flicker**2 / frequency**self.shared_exponent
        return source / (1 + (frequency / self.shared_pole) ** 2)

    def output(self, frequency):
        """Noise power density of one output in A^2/Hz."""
        return self.own(frequency) + self.shared(frequency)

    def difference(self, frequency):
        """Noise power density of the difference of the two outputs in A^2/Hz."""
        return 2 * self.own(frequency)



def _sweep_and_currents(sweep, currents):
    sweep = np.asarray(sweep, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != sweep.size:
        raise FitError("the currents and the sweep differ in length")
    if sweep.size < 3:
        raise FitError(f"{sweep.size} sweep points, at least 3 are needed")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(sweep)):
        raise FitError("the sweep or the currents hold NaN or infinite values")
    check_monotonic(sweep, "sweep")
    return sweep, currents


def _reference_currents(sweep, currents, reference):
    iref = currents[:, reference_index(sweep, reference)]
    if not np.all(iref > 0):
        raise FitError(f"the reference current is not positive ({iref.min():g} A)")
    return iref


def _curve_fit(function, x, y, start):
    result = optimize.least_squares(lambda values: function(x, *values) - y, start, method="lm")
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the fit did not converge ({result.message})")
    return result.x


def _best_fit(residuals, starts, max_nfev):
    """Run least squares from every start and keep the lowest cost, or None if none converged."""
    best = None
    for start in starts:
        result = optimize.least_squares(residuals, start, method="lm", max_nfev=max_nfev)
        if result.success and np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    return best


def _within(frequency, top):
    return frequency <= (top if top is not None else frequency[-1])


def _paired(sweep, model, transistors):
    sweep, model = _sweep_and_currents(sweep, model)
    _, transistors = _sweep_and_currents(sweep, transistors)
    if model.shape != transistors.shape:
        raise FitError(f"the model has {model.shape[0]} outputs, the transistors {transistors.shape[0]}")
    return sweep, model, transistors


def ratio_fit(sweep, currents, reference, order, slope=None):
    """Fit i = iref (1 + k1 dx + k2 dx^2 + ...) with dx = x - reference to every output at once.

    slope = (x, value) holds the derivative of i / iref at x to value exactly. Returns the mean
    reference current and the coefficients k1 to k<order>.
    """
    sweep, currents = _sweep_and_currents(sweep, currents)
    free = order - (slope is not None)
    if sweep.size <= order or free < 0:
        raise FitError(f"{sweep.size} sweep points cannot fix {order} coefficients")
    iref = _reference_currents(sweep, currents, reference)

    # Fit the ratio to the reference, which every output shares
    delta = np.tile(sweep - reference, currents.shape[0])
    ratio = (currents / iref[:, None]).ravel()

    def coefficients_of(values):
        if slope is None:
            return list(values)
        at = slope[0] - reference
        higher = list(values)
        first = slope[1] - sum((power + 2) * k * at ** (power + 1) for power, k in enumerate(higher))
        return [first] + higher

    def curve(dx, *values):
        return 1 + sum(k * dx ** (power + 1) for power, k in enumerate(coefficients_of(values)))

    values = _curve_fit(curve, delta, ratio, [0.0] * free) if free else []
    return float(iref.mean()), [float(k) for k in coefficients_of(values)]


def half_point(supply, current):
    """Return the supply at which the current falls to half of its value at the highest supply."""
    supply, currents = _sweep_and_currents(supply, current)
    current = currents[0]

    # Order from the highest supply down
    order = np.argsort(supply)[::-1]
    supply, current = supply[order], current[order]
    if current[0] <= 0:
        raise FitError(f"the current at {supply[0]:g} V is not positive")

    # Find the first point under half
    threshold = HALF_FRACTION * current[0]
    below = np.flatnonzero(current < threshold)
    if below.size == 0:
        raise FitError(f"the current stays above half down to {supply[-1]:g} V")
    index = below[0]
    fraction = (current[index - 1] - threshold) / (current[index - 1] - current[index])
    return float(supply[index - 1] + fraction * (supply[index] - supply[index - 1]))


def noise_fit(frequency, output, difference):
    """Fit the own and shared noise terms to the density of one output and of the difference.

    Both densities are in A/rtHz, and the flicker terms are densities at 1 Hz. The fit is made on
    the logarithm of the power densities, so every frequency point weighs the same.
    """
    frequency, densities = _sweep_and_currents(frequency, [output, difference])
    if not np.all(frequency > 0):
        raise FitError("the noise sweep has a frequency that is not positive")
    if not np.all(densities > 0):
        raise FitError("a noise density is not positive")
    measured = np.log(densities**2)

    # Fit the logarithms of the densities and the pole, and the exponents as they are
    def parameters(values):
        return NoiseParameters(*np.exp(values[:5]), *values[5:])

    def residuals(values):
        model = parameters(values)
        return np.concatenate([
            np.log(model.output(frequency)) - measured[0],
            np.log(model.difference(frequency)) - measured[1],
        ])

    # Start from the ends of the sweep, and try several poles
    own = densities[1] / np.sqrt(2)
    shared = np.sqrt(np.maximum(densities[0] ** 2 - own**2, (0.01 * densities[0]) ** 2))
    start = [own[-1], own[0] * np.sqrt(frequency[0]), shared[0], shared[0] * np.sqrt(frequency[0])]
    starts = [np.concatenate([np.log(start + [pole]), [1.0, 1.0]]) for pole in POLE_STARTS]
    best = _best_fit(residuals, starts, 20000)
    if best is None:
        raise FitError("the noise fit did not converge")
    return parameters(best.x)


def largest_error(sweep, model, transistors, reference):
    """Return the largest difference between model and transistors, in percent of the
    transistors' current at the reference, over every output."""
    sweep, model, transistors = _paired(sweep, model, transistors)
    iref = _reference_currents(sweep, transistors, reference)
    return float((np.abs(model - transistors) / iref[:, None]).max() * 100)


def relative_error(frequency, model, transistors, at):
    """Return the largest difference of model and transistor densities at one frequency, in
    percent of the transistors' density, over every output."""
    frequency, model, transistors = _paired(frequency, model, transistors)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if not np.isclose(frequency[index], at, rtol=1e-6):
        raise FitError(f"the noise sweep has no point at {at:g} Hz")
    if not np.all(transistors[:, index] > 0):
        raise FitError("the transistors' noise density is not positive")
    return float((np.abs(model[:, index] / transistors[:, index] - 1)).max() * 100)


def band_error(frequency, model, transistors):
    """Return the largest difference of model and transistor densities over the whole sweep, in
    percent of the transistors' density, over every output."""
    frequency, model, transistors = _paired(frequency, model, transistors)
    if not np.all(transistors > 0):
        raise FitError("the transistors' noise density is not positive")
    return float((np.abs(model / transistors - 1)).max() * 100)


def _complex_table(frequency, real, imaginary):
    frequency, values = _sweep_and_currents(frequency, [real, imaginary])
    if not np.all(frequency > 0):
        raise FitError("the ac sweep has a frequency that is not positive")
    response = values[0] + 1j * values[1]
    if not np.all(np.abs(response) > 0):
        raise FitError("the ac response is zero at some frequency")
    return frequency, response


def ripple_response(frequency, static, share, pole, cgate, csup, cfast=0.0, fast_pole=np.inf):
    """Output current per volt of supply ripple: the static slope, a share of it through one pole,
    a feedthrough of cgate (A per V/s, either sign) through the same pole, a feedthrough of csup
    (A per V/s) that adds to the output current, and a feedthrough of cfast (either sign) from the
    supply high-passed at fast_pole."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2j * np.pi * frequency
    filtered = 1 / (1 + 1j * frequency / pole)
    fast = (1j * frequency / fast_pole) / (1 + 1j * frequency / fast_pole)
    return (static * ((1 - share) + share * filtered) + omega * cgate * filtered + omega * csup
            + omega * cfast * fast)


def ripple_fit(frequency, real, imaginary, static, top=None, fast=False):
    """Fit the pole, cgate and csup of ripple_response, with the whole supply term through the pole,
    to an ac sweep of the output current against the supply up to the frequency top, with the static
    slope (A/V) given. Returns (pole, cgate, csup), and cfast and fast_pole after them when fast is set.

    Any share gives the same response as a share of 1 with cgate larger by static (1 - share) / (2 pi
    pole), so the share is held at 1 and cgate carries the rest.
    """
    frequency, response = _complex_table(frequency, real, imaginary)
    within = _within(frequency, top)
    frequency, response = frequency[within], response[within]
    scale = np.abs(response)

    def unpack(values):
        terms = (np.exp(values[0]), values[1] * 1e-15, np.exp(values[2]))
        if fast:
            terms += (values[3] * 1e-15, np.exp(values[4]))
        return terms

    def residuals(values):
        error = (ripple_response(frequency, static, 1.0, *unpack(values)) - response) / scale
        return np.concatenate([error.real, error.imag])

    # Start the feedthrough from the top of the sweep, and try several poles and both signs of cgate
    # (and of cfast, from a fast pole near the top)
    feedthrough = max(response[-1].imag / (2 * np.pi * frequency[-1]), 1e-18)
    starts = [np.array([np.log(pole), sign * feedthrough * 1e15, np.log(feedthrough)])
              for pole in POLE_STARTS for sign in (-1, 1)]
    if fast:
        starts = [np.concatenate([start, [fast_sign * feedthrough * 1e15, np.log(fast_pole)]])
                  for start in starts for fast_sign in (-1, 1)
                  for fast_pole in (frequency[-1] / 10, frequency[-1] / 2)]
    best = _best_fit(residuals, starts, 5000)
    if best is None:
        raise FitError("the ripple fit did not converge")
    return tuple(float(value) for value in unpack(best.x))


def capacitance_fit(frequency, real, imaginary):
    """Fit the capacitance (F) of an admittance's imaginary part against frequency."""
    frequency, response = _complex_table(frequency, real, imaginary)
    omega = 2 * np.pi * frequency
    (capacitance,) = _curve_fit(lambda w, c: w * c * 1e-15, omega, response.imag, [1.0])
    return float(capacitance) * 1e-15


def edge_fit(supply, current, lowest):
    """Fit i = i(max) / (1 + exp((vdd_half - v) / vdd_edge)) to a turn-off sweep, with vdd_half at
    the half point and the edge no wider than takes 1e-5 of the current at the lowest supply.

    Returns (vdd_half, vdd_edge) in volts.
    """
    supply, currents = _sweep_and_currents(supply, current)
    current = currents[0]
    top = current[np.argmax(supply)]
    if top <= 0:
        raise FitError("the current at the highest supply is not positive")
    half = half_point(supply, current)
    widest = (lowest - half) / np.log(1 / EDGE_SHARE)
    if widest <= 0:
        raise FitError(f"the half point of {half:g} V is not under the lowest supply of {lowest:g} V")

    # Fit the edge alone, bounded, over the sweep below the lowest supply
    below = supply < lowest
    ratio = current[below] / top

    def residuals(values):
        return 1 / (1 + np.exp(np.clip((half - supply[below]) / values[0], -50, 50))) - ratio

    result = optimize.least_squares(residuals, [widest / 2], bounds=([widest * 1e-3], [widest]))
    if not result.success:
        raise FitError(f"the turn-off fit did not converge ({result.message})")
    return float(half), float(result.x[0])


def knee_fit(vout, current, kout):
    """Fit i = i(top) (1 + kout (v - top)) tanh(v / vknee) to an output sweep that ends above the knee.

    Returns vknee in volts.
    """
    vout, currents = _sweep_and_currents(vout, current)
    current = currents[0]
    top = np.argmax(vout)
    if current[top] <= 0:
        raise FitError("the current at the top of the knee sweep is not positive")
    line = current[top] * (1 + kout * (vout - vout[top]))
    (knee,) = _curve_fit(lambda v, k: np.tanh(v / abs(k)), vout, current / line, [0.05])
    return float(abs(knee))


def _paired_responses(frequency, model, transistors, top):
    frequency, model = _complex_table(frequency, model.real, model.imag)
    _, transistors = _complex_table(frequency, transistors.real, transistors.imag)
    within = _within(frequency, top)
    return model[within], transistors[within]


def response_error(frequency, model, transistors, top=None):
    """Return the largest magnitude of the model's complex error in percent of the transistors'
    response, up to the frequency top."""
    model, transistors = _paired_responses(frequency, model, transistors, top)
    return float((np.abs(model - transistors) / np.abs(transistors)).max() * 100)


def magnitude_error_db(frequency, model, transistors, top=None):
    """Return the largest difference in dB between the magnitudes of the model's and the
    transistors' responses, up to the frequency top."""
    model, transistors = _paired_responses(frequency, model, transistors, top)
    return float(np.abs(20 * np.log10(np.abs(model) / np.abs(transistors))).max())


def trim_name(code):
    """Return the suffix of a trim code in parameter and column names: m4 for -4, 0, p3 for +3."""
    if code == 0:
        return "0"
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def _transient(time, currents):
    """Return the time and the currents of a transient run as arrays, one current a row."""
    time = np.asarray(time, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != time.size:
        raise FitError("the currents and the time differ in length")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(time)):
        raise FitError("the time or the currents hold NaN or infinite values")
    check_monotonic(time, "time", increasing_only=True)
    return time, currents


def settled_currents(time, currents, window):
    """Return the last value of every current of a start-up run, each row one current.

    Every current must stay within SETTLED_SHARE of its last value over the final window (s).
    """
    time, currents = _transient(time, currents)
    if time[-1] - time[0] < window:
        raise FitError(f"the run of {time[-1] - time[0]:g} s is shorter than the settling window of {window:g} s")

    # Check the last window against the final values
    final = currents[:, -1]
    if not np.all(final > 0):
        raise FitError(f"a settled current is not positive ({final.min():g} A)")
    tail = currents[:, time >= time[-1] - window]
    moved = (np.abs(tail - final[:, None]).max(axis=1) / final).max()
    if moved > SETTLED_SHARE:
        raise FitError(f"a current moved by {moved * 100:.3g} % of its final value over the last {window:g} s, "
                       "so the run did not settle")
    return final


def trim_fit(codes, currents):
    """Return the ratio of the current at every trim code to the current at code 0, one ratio for
    each code of TRIM_CODES, from the settled currents of every output (one output a row)."""
    codes, currents = _sweep_and_currents(codes, currents)
    if codes.tolist() != list(TRIM_CODES):
        raise FitError(f"the trim table holds the codes {codes.tolist()}, not {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    if not np.all(currents > 0):
        raise FitError(f"a current of the trim table is not positive ({currents.min():g} A)")

    # Average the ratios of the outputs, which share one table
    ratios = (currents / currents[:, [TRIM_CODES.index(0)]]).mean(axis=0)
    if not np.all(np.diff(ratios) > 0):
        table = ", ".join(f"{ratio:.4g}" for ratio in ratios)
        raise FitError(f"the current does not rise with the code ({table})")
    return ratios


def trim_error(codes, model, transistors):
    """Return the largest difference between the model's and the transistors' currents over every
    code and output, in percent of the transistors' current at that code."""
    codes, model, transistors = _paired(codes, model, transistors)
    if not np.all(transistors > 0):
        raise FitError("a current of the transistors' trim table is not positive")
    return float((np.abs(model - transistors) / transistors).max() * 100)


def wake_time(time, currents, fall, share=WAKE_SHARE):
    """Return the latest time, after pd falls at fall (s), at which any current last rises through
    share of its final value, in s from the fall. Each row of currents is one output."""
    time, currents = _transient(time, currents)
    if not time[0] < fall < time[-1]:
        raise FitError(f"pd falls at {fall:g} s, outside the run of {time[0]:g} s to {time[-1]:g} s")

    # Take the last sample under the share after the fall, for each output
    after = time > fall
    final = currents[:, -1]
    if not np.all(final > 0):
        raise FitError(f"a final current is not positive ({final.min():g} A)")
    tail = currents[:, time >= time[-1] - WAKE_TAIL]
    if (np.abs(tail - final[:, None]).max(axis=1) / final).max() > 1 - share:
        raise FitError(f"an output still moved by more than {(1 - share) * 100:g} % over the last {WAKE_TAIL:g} s, "
                       "so it did not wake within the run")
    latest = 0.0
    for current, end in zip(currents[:, after], final):
        under = np.nonzero(current < share * end)[0]
        if under.size == 0:
            raise FitError("an output was never under its wake share after pd fell, so it never turned off")
        latest = max(latest, time[after][under[-1] + 1] - fall)
    return float(latest)
