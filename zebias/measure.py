# Zebias bench measurements

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

REFERENCES = {"temp": 27.0, "supply": 1.8, "vout": 1.2}
KINDS = ("temp", "supply", "vout", "floor", "startup", "dip", "wake", "pd")
REFERENCE_TOLERANCE = 1e-6
SETTLED_FRACTION = 0.9
SETTLED_BAND = 0.01
FLOOR_BAND = 0.01
MIN_FINAL_CURRENT = 5e-6
KICK_ON = 0.5
KICK_OFF = 0.4
GATE_BAND = 0.25e-3
RELEASE_LEVEL = 0.9
OUTPUT_NAME = re.compile(r"iout\d+")

EXIT_OK = 0
EXIT_ERROR = 2


class MeasureError(Exception):
    pass


@dataclass
class Table:
    path: str
    names: list
    data: np.ndarray

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names[1:]:
            raise MeasureError(f"{self.path}: no column named {name}")
        return self.data[:, self.names.index(name)]

    def outputs(self):
        names = [name for name in self.names[1:] if OUTPUT_NAME.fullmatch(name)]
        if not names:
            raise MeasureError(f"{self.path}: no iout column in the header")
        return names, np.array([self.column(name) for name in names])


def read_table(path):
    path = os.fspath(path)

    # Read the whole file
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text table ({error.reason})") from error

    # Drop blank lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    # Check the header
    _, names = lines[0]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds numbers, not vector names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: repeated column names {', '.join(duplicates)}")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, the header has {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    return Table(path, names, np.array(rows))


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def check_monotonic(values, name, increasing_only=False):
    steps = np.diff(values)
    if np.all(steps > 0):
        return
    if not increasing_only and np.all(steps < 0):
        return
    raise MeasureError(f"the {name} is not strictly monotonic")


def reference_index(sweep, reference):
    matches = np.flatnonzero(np.abs(np.asarray(sweep) - reference) <= REFERENCE_TOLERANCE)
    if matches.size == 0:
        raise MeasureError(f"the sweep has no point at the reference {reference:g}")
    return int(matches[0])


def deviation(sweep, currents, reference):
    """Return the reference currents and the deviation from them in percent.

    currents holds one output per row. The deviations keep that shape.
    """
    sweep = np.asarray(sweep, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != sweep.size:
        raise MeasureError("the currents and the sweep differ in length")
    check_monotonic(sweep, "sweep")

    # Pick the reference currents
    iref = currents[:, reference_index(sweep, reference)]
    if not np.all(iref > 0):
        raise MeasureError(f"the reference current is not positive ({iref.min():g} A)")

    return iref, (currents / iref[:, None] - 1.0) * 100.0


def check_run(time, t0):
    check_monotonic(time, "time", increasing_only=True)
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside the run")


def settling_run(time, current, t0):
    """Check a start-up run and return its time and current as arrays, with the final current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_run(time, t0)
    final = current[-1]
    if final <= 0:
        raise MeasureError(f"the final current is not positive ({final:g} A)")
    return time, current, final


def settling_time(time, current, t0):
    """Return the time in seconds from t0 until the current last reaches 90% of its final value."""
    time, current, final = settling_run(time, current, t0)

    # Find the last sample under the threshold
    threshold = SETTLED_FRACTION * final
    below = np.flatnonzero(current < threshold)
    if below.size == 0:
        return 0.0
    index = below[-1]

    # Interpolate the crossing on the next segment
    fraction = (threshold - current[index]) / (current[index + 1] - current[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])

    # Clamp a crossing before t0, which means the output had settled already
    return max(crossing - t0, 0.0)


def band_settling_time(time, current, t0):
    """Return the time in seconds from t0 until the current stays within 1% of its final value."""
    time, current, final = settling_run(time, current, t0)

    # Find the last sample outside the band, and interpolate where it enters it from above or below
    error = current / final - 1
    outside = np.flatnonzero(np.abs(error) > SETTLED_BAND)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    return max(band_edge_time(time, error, index, index + 1, SETTLED_BAND) - t0, 0.0)


def output_floor(voltage, current, reference=REFERENCES["vout"]):
    """Return the lowest output voltage down to which the current stays within 1% of its 1.2 V value."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != voltage.shape:
        raise MeasureError("the current and the sweep differ in length")
    check_monotonic(voltage, "sweep")

    # Order the sweep from the reference down
    order = np.argsort(voltage)[::-1]
    voltage, current = voltage[order], current[order]
    start = reference_index(voltage, reference)
    iref = current[start]
    if iref <= 0:
        raise MeasureError(f"the reference current is not positive ({iref:g} A)")
    voltage, error = voltage[start:], current[start:] / iref - 1.0

    # Find the first point below the reference outside the band
    outside = np.flatnonzero(np.abs(error) > FLOOR_BAND)
    if outside.size == 0:
        raise MeasureError(f"the current stays within the band down to {voltage[-1]:g} V, so the sweep never reaches the floor")
    index = outside[0]

    # Interpolate where it leaves the band
    edge = FLOOR_BAND if error[index] > 0 else -FLOOR_BAND
    fraction = (edge - error[index - 1]) / (error[index] - error[index - 1])
    return voltage[index - 1] + fraction * (voltage[index] - voltage[index - 1])


def count_kicks(gate):
    """Return the number of kick firings, each a rise of the kick gate above 0.5 V after it was under 0.4 V."""
    count = 0
    armed = True
    for value in np.asarray(gate, dtype=float):
        if armed and value > KICK_ON:
            count += 1
            armed = False
        elif value < KICK_OFF:
            armed = True
    return count


def release_time(time, byp, supply):
    """Return the time in seconds of the last fall of byp through 90 % of the supply.

    The bypass starts to open there. Its edge is slow, so at half the supply the switch is already off and
    its charge is already on the gate.
    """
    time = np.asarray(time, dtype=float)
    excess = np.asarray(byp, dtype=float) - RELEASE_LEVEL * np.asarray(supply, dtype=float)

    # Refuse a run in which the fast path never turns off, or turns on again
    falling = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if falling.size == 0:
        raise MeasureError("byp never falls through 90 % of the supply, so the run has no release")
    if excess[-1] > 0:
        raise MeasureError("byp is above 90 % of the supply at the end of the run, so the fast path is still on")

    # Interpolate the last crossing
    index = falling[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def samples_until(time, values, moment):
    """Return the samples before moment, with the value at moment interpolated and appended."""
    before = time < moment
    return (np.append(time[before], moment),
            np.append(values[before], np.interp(moment, time, values)))


def samples_from(time, values, moment):
    """Return the samples after moment, with the value at moment interpolated and put first."""
    after = time > moment
    return (np.insert(time[after], 0, moment),
            np.insert(values[after], 0, np.interp(moment, time, values)))


def band_edge_time(time, error, outside, inside, band):
    """Interpolate where error passes the band edge between an outside and an inside sample."""
    edge = math.copysign(band, error[outside])
    first, last = sorted((outside, inside))
    fraction = (edge - error[first]) / (error[last] - error[first])
    return time[first] + fraction * (time[last] - time[first])


def gate_error(time, gate, tap, release):
    """Return the sink gate at the release less the settled gate, the tap at the end of the run, in volts."""
    return float(np.interp(release, time, gate) - tap[-1])


def release_margin(time, gate, settled, release):
    """Return how long in seconds the gate had been within 0.25 mV of settled at the release.

    A gate still outside the band at the release gives minus the time it then takes to enter it, or minus
    the rest of the run if it never does. Leaving the band after the release does not count.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(gate, dtype=float) - settled

    # Look back from a release inside the band
    if abs(np.interp(release, time, error)) <= GATE_BAND:
        times, errors = samples_until(time, error, release)
        outside = np.flatnonzero(np.abs(errors) > GATE_BAND)
        if outside.size == 0:
            return release - times[0]
        index = outside[-1]
        return release - band_edge_time(times, errors, index, index + 1, GATE_BAND)

    # Look ahead from a release outside it
    times, errors = samples_from(time, error, release)
    inside = np.flatnonzero(np.abs(errors) <= GATE_BAND)
    if inside.size == 0:
        return -(times[-1] - release)
    index = inside[0]
    return -(band_edge_time(times, errors, index - 1, index, GATE_BAND) - release)


def recovery_time(time, current, before, back):
    """Return the time in seconds from back until the current stays within 1% of before."""
    times, errors = samples_from(np.asarray(time, dtype=float), np.asarray(current, dtype=float) / before - 1, back)
    if abs(errors[-1]) > SETTLED_BAND:
        raise MeasureError(
            f"the current ends {errors[-1] * 100:+.3g} % from its value before the dip, outside the 1 % band"
        )

    # Find the last sample outside the band
    outside = np.flatnonzero(np.abs(errors) > SETTLED_BAND)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    return band_edge_time(times, errors, index, index + 1, SETTLED_BAND) - back


def lowest_share(time, current, before, start):
    """Return the lowest current from start to the end of the run, in percent of before."""
    _, currents = samples_from(np.asarray(time, dtype=float), np.asarray(current, dtype=float), start)
    return float(currents.min() / before * 100)


def constant(table, name):
    column = table.column(name)
    value = float(column[0])
    if not np.all(column == value):
        raise MeasureError(f"{table.path}: the {name} column is not constant")
    return value


def drift_figures(table, reference):
    _, currents = table.outputs()
    iref, percent = deviation(table.scale, currents, reference)

    # Collect the figures
    figures = [
        ("dev_pct", float(np.abs(percent).max())),
        ("dev_low_pct", float(percent.min())),
        ("dev_high_pct", float(percent.max())),
    ]
    figures += [("iref_ua", float(value) * 1e6) for value in iref]
    return figures


def startup_figures(table):
    names, currents = table.outputs()
    t0 = constant(table, "t0")
    check_run(table.scale, t0)
    byp, gate, tap, kick, supply = (table.column(name) for name in ("byp", "ng", "tap", "nk", "vdd"))

    figures = []
    failures = []
    for name, current in zip(names, currents):
        final = float(current[-1])
        figures.append(("iout_end_ua", final * 1e6))

        # Report an output that never started, which has no t90
        if final < MIN_FINAL_CURRENT:
            failures.append(
                f"startup failed: {name} ends at {final * 1e6:.3g} uA, "
                f"under {MIN_FINAL_CURRENT * 1e6:g} uA"
            )
            continue
        figures.append(("t90_us", settling_time(table.scale, current, t0) * 1e6))
        figures.append(("settle_us", band_settling_time(table.scale, current, t0) * 1e6))

    # Time the release of the fast path against the gate. A run with no release still gives its
    # currents, and leaves out the release figures, so their rows have no value and fail.
    figures.append(("kicks", float(count_kicks(kick))))
    try:
        release = release_time(table.scale, byp, supply)
    except MeasureError as error:
        failures.append(f"startup failed: {error}")
        return figures, failures
    figures += [
        ("release_us", (release - t0) * 1e6),
        ("gate_error_mv", gate_error(table.scale, gate, tap, release) * 1e3),
        ("release_margin_us", release_margin(table.scale, gate, tap[-1], release) * 1e6),
    ]
    return figures, failures


def dip_figures(table):
    names, currents = table.outputs()
    time = table.scale
    start, back = constant(table, "t_dip"), constant(table, "t_return")
    check_run(time, start)
    check_run(time, back)
    if not start < back < time[-1]:
        raise MeasureError(f"{table.path}: the dip from {start:g} s to {back:g} s does not end inside the run")
    kick = table.column("nk")

    figures = []
    for name, current in zip(names, currents):
        before = float(np.interp(start, time, current))
        if before < MIN_FINAL_CURRENT:
            raise MeasureError(
                f"{name} carries {before * 1e6:.3g} uA before the dip, under {MIN_FINAL_CURRENT * 1e6:g} uA"
            )
        try:
            figures.append(("dip_recovery_us", recovery_time(time, current, before, back) * 1e6))
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {name}: {error}") from error
        figures.append(("dip_low_pct", lowest_share(time, current, before, start)))

    # Count only the kicks from the start of the dip on
    figures.append(("dip_kicks", float(count_kicks(kick[time >= start]))))
    return figures


def window(time, values, start, end):
    """Return the samples from start to end, with the values at both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < end)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)])))


def average(time, values, start, end):
    """Return the time average of values from start to end, by the trapezoid rule."""
    times, values = window(time, values, start, end)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (end - start))


def wake_run(time, current, start, end):
    """Return the 90 % and 1 % settling times in seconds of one output woken at start.

    The final current is the one at end, the next rise of pd or the end of the run.
    """
    times, values = window(time, current, start, end)
    final = values[-1]
    if final < MIN_FINAL_CURRENT:
        raise MeasureError(f"ends at {final * 1e6:.3g} uA, under {MIN_FINAL_CURRENT * 1e6:g} uA")

    # Refuse an output that was not off when pd fell, which has no wake to time
    if values[0] >= SETTLED_FRACTION * final:
        raise MeasureError(f"carries {values[0] * 1e6:.3g} uA when pd falls, so power-down had not turned it off")

    return settling_time(times, values, start), band_settling_time(times, values, start)


def wake_figures(table):
    names, currents = table.outputs()
    time = table.scale
    first, rise, second = (constant(table, name) for name in ("t_fall1", "t_rise2", "t_fall2"))
    check_monotonic(time, "time", increasing_only=True)
    if not time[0] <= first < rise < second < time[-1]:
        raise MeasureError(
            f"{table.path}: pd falls at {first:g} s, rises at {rise:g} s and falls at {second:g} s, "
            "which is not two wakes in order inside the run"
        )
    byp, kick, supply = (table.column(name) for name in ("byp", "nk", "vdd"))

    # Judge each wake up to the next rise of pd, or to the end of the run
    wakes, settles, kicks, releases = [], [], [], []
    for start, end in ((first, rise), (second, time[-1])):
        for name, current in zip(names, currents):
            try:
                wake, settle = wake_run(time, current, start, end)
            except MeasureError as error:
                raise MeasureError(f"{table.path}: wake at {start * 1e6:g} us: {name} {error}") from error
            wakes.append(wake)
            settles.append(settle)

        # Count the kicks and time the release of the fast path after this fall alone
        times, gate = window(time, kick, start, end)
        kicks.append(count_kicks(gate))
        _, levels = window(time, byp, start, end)
        _, supplies = window(time, supply, start, end)
        try:
            releases.append(release_time(times, levels, supplies) - start)
        except MeasureError as error:
            raise MeasureError(f"{table.path}: wake at {start * 1e6:g} us: {error}") from error

    figures = [("wake_us", max(wakes) * 1e6), ("wake_settle_us", max(settles) * 1e6)]
    figures += [("wake_kicks", float(count)) for count in kicks]
    figures += [("wake_release_us", release * 1e6) for release in releases]
    return figures


def pd_figures(table):
    names, currents = table.outputs()
    time = table.scale
    start, end = constant(table, "t_start"), constant(table, "t_end")
    check_run(time, start)
    check_run(time, end)
    if not start < end:
        raise MeasureError(f"{table.path}: the window from {start:g} s to {end:g} s is empty")
    supply = table.column("isupply")

    # Average the supply with its sign, and the larger output by magnitude
    outputs = [abs(average(time, current, start, end)) for current in currents]
    return [("pd_current_na", average(time, supply, start, end) * 1e9), ("pd_output_na", max(outputs) * 1e9)]


def floor_figures(table):
    _, currents = table.outputs()
    return [("floor_v", float(output_floor(table.scale, current))) for current in currents]


def measure(kind, path):
    if kind not in KINDS:
        raise MeasureError(f"unknown kind {kind}, expected {', '.join(KINDS)}")
    table = read_table(path)
    if kind == "startup":
        return startup_figures(table)
    if kind == "dip":
        return dip_figures(table), []
    if kind == "wake":
        return wake_figures(table), []
    if kind == "pd":
        return pd_figures(table), []
    if kind == "floor":
        return floor_figures(table), []
    return drift_figures(table, REFERENCES[kind]), []


def format_value(value):
    # Add zero to turn -0.0 into 0.0
    return f"{value + 0.0:.9g}"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 2:
        print(f"usage: python3 -m zebias.measure {{{','.join(KINDS)}}} FILE", file=sys.stderr)
        return EXIT_ERROR
    kind, name = arguments

    # Resolve the file against the run folder
    path = os.path.join(os.environ.get("SIGNOFF_DIR") or "", name)

    # Measure before printing so that an error leaves stdout empty
    try:
        figures, failures = measure(kind, path)
    except MeasureError as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return EXIT_ERROR

    for figure, value in figures:
        print(f"{figure} = {format_value(value)}")
    # Exit cleanly on a stuck output, whose low iout_end_ua fails the start-up rows as a measured figure
    for failure in failures:
        print(failure, file=sys.stderr)
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
