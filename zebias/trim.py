# Zebias trim search

import sys
from pathlib import Path

import numpy as np

from zebias.fit import TRIM_CODES, trim_name
from zebias.measure import REFERENCES, MeasureError, Table, drift_figures, format_value, read_table
from zebias.model_bench import BenchError, corner, ngspice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "zebias.spice"

CODES = TRIM_CODES
TARGET = 10e-6
SEARCH_TEMP = REFERENCES["temp"]
SEARCH_VDD = REFERENCES["supply"]
READ_TIME = 99e-6
EARLY_TIME = 80e-6
SETTLED_SHARE = 1e-3
RUNNING_SHARE = 5e-3
MIN_CURRENT = 5e-6
PIN_LEVEL_SHARE = 0.1
SUPPLY_TOLERANCE = 5e-3
TEMP_TOLERANCE = 0.01
THERMOMETER_TC = 1e-3
EXIT_ERROR = 2

# Two codes whose errors differ by less than this share of the target count as a tie, because the
# float subtraction alone can split an exact tie
TIE_SHARE = 1e-9

# Columns of every table, the pins and thermometer included so that each run can be checked
VECTORS = """\
let iout1 = i(vm1)
let iout2 = i(vm2)
let supply = v(vdd)
let pin0 = v(t0)
let pin1 = v(t1)
let pin2 = v(t2)
let thermometer = v(ntherm)
wrdata {name} iout1 iout2 supply pin0 pin1 pin2 thermometer
"""

TRANSIENT = "tran 10n 100u 0 50n"


def fixture(code):
    return f"""\
* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {{vdd}})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 t0 t1 t2 0 zebias

* trim pins from the signed code, each following the supply through 1 kohm
.param code = {code}
.param bits = {{code < 0 ? code + 8 : code}}
etrim0 nd0 0 vdd 0 {{bits - 2*floor(bits/2)}}
etrim1 nd1 0 vdd 0 {{floor(bits/2) - 2*floor(bits/4)}}
etrim2 nd2 0 vdd 0 {{floor(bits/4)}}
rt0 nd0 t0 1k
rt1 nd1 t1 1k
rt2 nd2 t2 1k

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* thermometer of 1 V at 27 C and 1 mV/K, which reads the temperature that the devices see
itherm 0 ntherm 1m
rtherm ntherm 0 1k tc1={THERMOMETER_TC}

.options method=gear
"""


def table_name(code):
    return f"code_{trim_name(code)}.txt"


def deck(title, includes, code, control):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [fixture(code), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save i(vm1) i(vm2) v(vdd) v(t0) v(t1) v(t2) v(ntherm)", "", control, ".endc", ".end", ""]
    return "\n".join(lines)


def search_deck(header, netlist):
    blocks = [f"alterparam vdd = {SEARCH_VDD}"]

    # Set the temperature after each reset, which brings back the header's .temp
    for code in CODES:
        blocks += ["", f"* code {code}", f"alterparam code = {code}", "reset", f"option temp = {SEARCH_TEMP}",
                   TRANSIENT, VECTORS.format(name=table_name(code))]
    return deck(f"Zebias trim search: codes {CODES[0]} to {CODES[-1]} at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V",
                [header, netlist, TOP], 0, "\n".join(blocks))


def sweep_deck(header, netlist, code, vdd):
    # Give the supply its dc value only after the start-up, because a pwl source alone stays at 0 V
    # through a dc sweep, and one with a dc value starts the transient there and skips the ramp
    control = "\n".join([
        "* start-up at 27 C", f"option temp = {SEARCH_TEMP}", TRANSIENT, VECTORS.format(name="sweep_start.txt"),
        "* temperature in 1 C steps, 27 C included", f"alter vsup dc = {vdd}", "dc temp -40 85 1",
        VECTORS.format(name="sweep_temp.txt"),
    ])
    return deck(f"Zebias trim sweep: code {code} over temperature at {vdd:g} V", [header, netlist, TOP], code, control)


def pin_codes(table):
    """Decode the code that the pins held in each row, and check that each pin sat at a rail."""
    supply = table.column("supply")
    pins = np.array([table.column(f"pin{bit}") for bit in range(3)])
    high = pins > supply / 2
    level = np.where(high, supply - pins, pins)
    if np.any(level > PIN_LEVEL_SHARE * supply):
        bit, row = np.argwhere(level > PIN_LEVEL_SHARE * supply)[0]
        raise BenchError(f"{table.path}: pin trim{bit} sits at {pins[bit, row]:.3g} V, "
                         f"away from both rails of {supply[row]:.3g} V")
    bits = high[0] + 2 * high[1] + 4 * high[2]
    return np.where(bits >= 4, bits - 8, bits)


def temperatures(table):
    return SEARCH_TEMP + (table.column("thermometer") - 1) / THERMOMETER_TC


def check_run(table, code, temp=None, vdd=None):
    """Check that the pins held the code, and the temperature and supply where they are given."""
    held = pin_codes(table)
    if not np.all(held == code):
        wrong = held[held != code][0]
        raise BenchError(f"{table.path}: the pins read code {wrong}, not {code}, so the table is not of this run")
    if temp is not None:
        reading = temperatures(table)
        if not np.all(np.abs(reading - temp) <= TEMP_TOLERANCE):
            raise BenchError(f"{table.path}: the devices ran at {reading.min():.3g} to {reading.max():.3g} C, "
                             f"not at {temp:g} C")
    if vdd is not None:
        supply = table.column("supply")
        if not np.all(np.abs(supply - vdd) <= SUPPLY_TOLERANCE):
            raise BenchError(f"{table.path}: the supply ran at {supply.min():.4g} to {supply.max():.4g} V, "
                             f"not at {vdd:g} V")


def settled(path, code, vdd):
    """Return the two output currents at the read time of a start-up run, with its temperature and supply."""
    table = read_table(path)
    time = table.scale
    if not np.all(np.diff(time) > 0) or time[-1] < READ_TIME:
        raise BenchError(f"{path}: the time does not rise steadily to {READ_TIME * 1e6:g} us")
    if abs(table.column("supply")[0]) > SUPPLY_TOLERANCE:
        raise BenchError(f"{path}: the supply starts at {table.column('supply')[0]:.3g} V, so the run is no start-up")

    # Check the settled point alone, since the ramp passes every level on its way
    _, currents = table.outputs()
    if currents.shape[0] != 2:
        raise BenchError(f"{path}: {currents.shape[0]} output columns, expected iout1 and iout2")
    end = time >= EARLY_TIME
    end_table = Table(table.path, table.names, table.data[end])
    check_run(end_table, code, temp=SEARCH_TEMP, vdd=vdd)

    # Read both outputs at one time point, and check that they had stopped moving
    final = np.array([np.interp(READ_TIME, time, current) for current in currents])
    early = np.array([np.interp(EARLY_TIME, time, current) for current in currents])
    if np.any(final < MIN_CURRENT):
        raise BenchError(f"{path}: the loop did not start at code {code} ({final.min() * 1e6:.3g} uA)")
    drift = np.abs(final / early - 1)
    if np.any(drift > SETTLED_SHARE):
        raise BenchError(f"{path}: the outputs still move by {drift.max() * 100:.3g} % "
                         f"from {EARLY_TIME * 1e6:g} to {READ_TIME * 1e6:g} us at code {code}")
    return final, float(temperatures(end_table)[-1]), float(end_table.column("supply")[-1])


def search_table(folder):
    """Return the two settled currents of every code, one row a code, and the conditions of the search."""
    rows = []
    conditions = []
    for code in CODES:
        currents, temp, supply = settled(Path(folder) / table_name(code), code, SEARCH_VDD)
        print(f"code {code:+d}: {currents[0] * 1e6:.4f} uA and {currents[1] * 1e6:.4f} uA "
              f"at {temp:.2f} C and {supply:.4f} V", file=sys.stderr)
        rows.append(currents)
        conditions.append((temp, supply))

    # Report the temperature and supply farthest from the search's own
    temps, supplies = np.array(conditions).T
    figures = [
        ("search_temp_c", temps[np.argmax(np.abs(temps - SEARCH_TEMP))]),
        ("search_vdd_v", supplies[np.argmax(np.abs(supplies - SEARCH_VDD))]),
    ]
    return np.array(rows), figures


def check_rising(currents):
    currents = np.atleast_2d(np.asarray(currents, dtype=float).T)
    for output, column in enumerate(currents, 1):
        falls = np.flatnonzero(np.diff(column) <= 0)
        if falls.size:
            index = falls[0]
            raise BenchError(f"the trim is not monotonic: iout{output} is {column[index] * 1e6:.4g} uA at code "
                             f"{CODES[index]} and {column[index + 1] * 1e6:.4g} uA at code {CODES[index + 1]}")


def pick(current):
    """Return the index of the code closest to the target; a tie goes to the code nearer 0."""
    error = np.abs(np.asarray(current, dtype=float) - TARGET)
    ties = np.flatnonzero(error <= error.min() + TIE_SHARE * TARGET)
    return int(min(ties, key=lambda index: abs(CODES[index])))


def trim_figures(currents):
    """Return the figures of the search from the settled currents, one row a code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(CODES), 2):
        raise BenchError(f"the search holds {currents.shape} currents, expected {len(CODES)} codes of two outputs")
    check_rising(currents)

    # Take the mean of the two outputs as the current of a code
    current = currents.mean(axis=1)
    index = pick(current)
    trimmed = current[index]
    neighbours = [current[other] for other in (index - 1, index + 1) if 0 <= other < len(CODES)]
    signed = (trimmed / TARGET - 1) * 100
    figures = [
        ("code", CODES[index]),
        ("trimmed_ua", trimmed * 1e6),
        ("error_pct", abs(signed)),
        ("signed_error_pct", signed),
        ("step_pct", max(abs(other - trimmed) for other in neighbours) / trimmed * 100),
        ("low_ua", current.min() * 1e6),
        ("high_ua", current.max() * 1e6),
    ]
    figures += [(f"iout_{trim_name(code)}_ua", value * 1e6) for code, value in zip(CODES, current)]
    return figures


def sweep_figures(folder, code, vdd):
    """Return the temperature deviation at a code, from a sweep that starts from a running loop."""
    folder = Path(folder)
    start, _, supply = settled(folder / "sweep_start.txt", code, vdd)

    # Check every point of the sweep
    table = read_table(folder / "sweep_temp.txt")
    check_run(table, code, vdd=vdd)
    if not np.all(np.abs(temperatures(table) - table.scale) <= TEMP_TOLERANCE):
        raise BenchError(f"{table.path}: the thermometer does not follow the temperature sweep")
    _, currents = table.outputs()
    if np.any(currents < MIN_CURRENT):
        raise BenchError(f"{table.path}: the loop stops in the sweep ({currents.min() * 1e6:.3g} uA)")

    # Measure as the temperature row does, then hold its 27 C currents to the started loop's, because
    # the sweep begins from an operating point at -40 C, which can leave the loop off or metastable
    drift = drift_figures(table, REFERENCES["temp"])
    reference = np.array([value for name, value in drift if name == "iref_ua"]) * 1e-6
    if reference.shape != start.shape or np.any(np.abs(reference / start - 1) > RUNNING_SHARE):
        raise BenchError(f"{table.path}: the sweep reads {reference * 1e6} uA at 27 C, the started loop "
                         f"{start * 1e6} uA, so the sweep did not follow a running loop")
    deviation = dict(drift)["dev_pct"]
    print(f"code {code:+d} over temperature at {supply:.4f} V: {deviation:.4f} %", file=sys.stderr)
    return [("dev_pct", deviation), ("sweep_vdd_v", supply)]


def main():
    try:
        folder, header, netlist, vdd = corner()
        for path in [folder / table_name(code) for code in CODES] + [folder / "sweep_start.txt",
                                                                    folder / "sweep_temp.txt"]:
            path.unlink(missing_ok=True)

        # Run every code at 27 C and 1.8 V, and pick one
        ngspice(folder, "trim_search", search_deck(header, netlist))
        currents, conditions = search_table(folder)
        figures = trim_figures(currents)
        code = dict(figures)["code"]
        print(f"picked code {code:+d}", file=sys.stderr)

        # Sweep the picked code over temperature at the corner's supply
        ngspice(folder, "trim_sweep", sweep_deck(header, netlist, code, vdd))
        figures += sweep_figures(folder, code, vdd) + conditions
    except (BenchError, MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return EXIT_ERROR

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
