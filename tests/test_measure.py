# Bench measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zebias import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURES = np.arange(-40.0, 86.0)


def write_table(path, names, *columns):
    rows = [" ".join(f"{value: .15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    return path


def run(kind, path, capsys):
    code = measure.main([kind, str(path)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, err


def drift(tmp_path, capsys, sweep, *currents, kind="temp"):
    names = ["temp-sweep" if kind == "temp" else "v-sweep"]
    names += [f"iout{number}" for number in range(1, len(currents) + 1)]
    code, figures, err = run(kind, write_table(tmp_path / "drift.txt", names, sweep, *currents), capsys)
    assert code == 0, err
    return figures


def fast_path(time, **signals):
    """Return the byp, ng, tap, nk and vdd columns of a clean release halfway through the run.

    A signal given as None is left out of the table.
    """
    time = np.asarray(time, dtype=float)
    columns = {
        "byp": np.where(time < 0.5 * (time[0] + time[-1]), 1.8, 0.0),
        "ng": np.full(time.size, 0.6),
        "tap": np.full(time.size, 0.6),
        "nk": np.zeros(time.size),
        "vdd": np.full(time.size, 1.8),
    }
    columns.update(signals)
    return {name: values for name, values in columns.items() if values is not None}


def startup(tmp_path, capsys, time, t0, *currents, **signals):
    names = ["time"] + [f"iout{number}" for number in range(1, len(currents) + 1)] + ["t0"]
    columns = [time, *currents, np.full(len(time), t0)]
    for name, values in fast_path(time, **signals).items():
        names.append(name)
        columns.append(values)
    return run("startup", write_table(tmp_path / "startup.txt", names, *columns), capsys)


def assert_error(code, figures, err):
    assert code == 2
    assert figures == {}
    assert err.strip()


# Temperature drift

@pytest.mark.parametrize(
    "slope, low, high",
    [(2e-4, -1.34, 1.16), (-2e-4, -1.16, 1.34)],
)
def test_linear_slope(tmp_path, capsys, slope, low, high):
    current = 10e-6 * (1 + slope * (TEMPERATURES - 27))
    figures = drift(tmp_path, capsys, TEMPERATURES, current, current)

    assert figures["dev_pct"] == [pytest.approx(1.34, abs=1e-6)]
    assert figures["dev_low_pct"] == [pytest.approx(low, abs=1e-6)]
    assert figures["dev_high_pct"] == [pytest.approx(high, abs=1e-6)]
    assert figures["iref_ua"] == [pytest.approx(10.0), pytest.approx(10.0)]


@pytest.mark.parametrize(
    "cold, hot, low, high",
    [
        (-0.5, 2.0, -0.5, 2.0),
        (2.0, -0.5, -0.5, 2.0),
        (0.5, -2.0, -2.0, 0.5),
        (-2.0, 0.5, -2.0, 0.5),
    ],
)
def test_unequal_extremes(tmp_path, capsys, cold, hot, low, high):
    sweep = np.array([-40.0, 0.0, 27.0, 50.0, 85.0])
    current = 10e-6 * (1 + np.array([cold, 0.1, 0.0, 0.1, hot]) / 100)
    figures = drift(tmp_path, capsys, sweep, current, current)

    assert figures["dev_pct"] == [pytest.approx(2.0, abs=1e-6)]
    assert figures["dev_low_pct"] == [pytest.approx(low, abs=1e-6)]
    assert figures["dev_high_pct"] == [pytest.approx(high, abs=1e-6)]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_output_wins(tmp_path, capsys, worst_first):
    flat = np.full(TEMPERATURES.size, 10e-6)
    drifting = 12e-6 * (1 - 3e-4 * (TEMPERATURES - 27))
    columns = (drifting, flat) if worst_first else (flat, drifting)
    figures = drift(tmp_path, capsys, TEMPERATURES, *columns)

    # Check each output against its own 27 C current
    assert figures["dev_pct"] == [pytest.approx(2.01, abs=1e-6)]
    assert figures["dev_low_pct"] == [pytest.approx(-1.74, abs=1e-6)]
    assert figures["dev_high_pct"] == [pytest.approx(2.01, abs=1e-6)]
    expected = [12.0, 10.0] if worst_first else [10.0, 12.0]
    assert figures["iref_ua"] == pytest.approx(expected)


def test_reference_with_float_noise(tmp_path, capsys):
    sweep = TEMPERATURES.copy()
    sweep[67] = 26.9999999
    current = 10e-6 * (1 + 2e-4 * (TEMPERATURES - 27))
    figures = drift(tmp_path, capsys, sweep, current, 1.1 * current)

    assert figures["dev_pct"] == [pytest.approx(1.34, abs=1e-6)]
    assert figures["iref_ua"] == pytest.approx([10.0, 11.0])


# Supply and output sweeps

@pytest.mark.parametrize(
    "kind, sweep",
    [
        ("supply", [1.62, 1.71, 1.8000000004, 1.89, 1.98]),
        ("vout", [1.8, 1.5, 1.2, 1.05, 0.9]),
    ],
)
def test_voltage_reference(tmp_path, capsys, kind, sweep):
    current = 10e-6 * (1 + np.array([-0.4, -0.1, 0.0, 0.2, 0.8]) / 100)
    figures = drift(tmp_path, capsys, sweep, current, current, kind=kind)

    assert figures["dev_pct"] == [pytest.approx(0.8, abs=1e-6)]
    assert figures["dev_low_pct"] == [pytest.approx(-0.4, abs=1e-6)]
    assert figures["iref_ua"] == pytest.approx([10.0, 10.0])


# Missing reference points

@pytest.mark.parametrize(
    "kind, sweep",
    [
        ("temp", [-40.0, 0.0, 27.00001, 50.0, 85.0]),
        ("supply", [1.62, 1.7, 1.75, 1.9, 1.98]),
        ("vout", [0.9, 1.0, 1.1, 1.3, 1.4]),
    ],
)
def test_missing_reference(tmp_path, capsys, kind, sweep):
    name = "temp-sweep" if kind == "temp" else "v-sweep"
    current = np.linspace(9e-6, 11e-6, len(sweep))
    path = write_table(tmp_path / "drift.txt", [name, "iout1", "iout2"], sweep, current, current)

    code, figures, err = run(kind, path, capsys)
    assert_error(code, figures, err)
    assert "reference" in err


def test_table_without_27c(capsys):
    code, figures, err = run("temp", CASES / "temp_without_27c.txt", capsys)
    assert_error(code, figures, err)
    assert "reference 27" in err


# Unreadable tables

GARBLED = {
    "truncated row": "temp-sweep iout1 iout2\n -4.0e+01 9.9e-06 9.9e-06\n 2.7e+01 1.0e-05 1.0e-05\n 8.5e+01 1.0e-05\n",
    "NaN": "temp-sweep iout1 iout2\n -4.0e+01 9.9e-06 9.9e-06\n 2.7e+01 1.0e-05 1.0e-05\n 8.5e+01 nan 1.0e-05\n",
    "no header": " -4.0e+01 9.9e-06 9.9e-06\n 2.7e+01 1.0e-05 1.0e-05\n 8.5e+01 1.0e-05 1.0e-05\n",
    "no iout column": "temp-sweep i1 i2\n -4.0e+01 9.9e-06 9.9e-06\n 2.7e+01 1.0e-05 1.0e-05\n",
    "empty": "",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table(tmp_path, capsys, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    assert_error(*run("temp", path, capsys))


def test_ngspice_error_log(capsys):
    assert_error(*run("temp", CASES / "ngspice_error.txt", capsys))


def test_missing_file(tmp_path, capsys):
    code, figures, err = run("temp", tmp_path / "absent.txt", capsys)
    assert_error(code, figures, err)
    assert "absent.txt" in err


def test_unknown_kind(capsys):
    assert_error(*run("noise", CASES / "temp_linear.txt", capsys))


# Start-up

def test_settled_before_t0(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    current = np.interp(time, [0, 2e-6], [0, 10e-6])
    code, figures, err = startup(tmp_path, capsys, time, 5e-6, current, 1.2 * current)

    assert code == 0, err
    assert figures["t90_us"] == [0.0, 0.0]
    assert figures["iout_end_ua"] == pytest.approx([10.0, 12.0])


def test_exponential_settling(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 401)
    t0 = 3e-6
    tau = 2e-6
    current = 10e-6 * (1 - np.exp(-np.clip(time - t0, 0, None) / tau))
    code, figures, err = startup(tmp_path, capsys, time, t0, current, current)

    # Compare with the analytic 90% point, tau ln 10 after t0
    assert code == 0, err
    expected = tau * math.log(10) * 1e6
    assert figures["t90_us"] == [pytest.approx(expected, rel=0.01)] * 2
    assert figures["iout_end_ua"] == pytest.approx([10.0, 10.0], rel=1e-6)


def test_late_dip(tmp_path, capsys):
    time = np.array([0, 1, 5, 29, 30, 32, 50]) * 1e-6
    current = np.array([0, 0, 12, 12, 8, 10, 10]) * 1e-6
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current)

    # Overshoot, then recover through 9 uA at 31 us, 30 us after t0
    assert code == 0, err
    assert figures["t90_us"] == [pytest.approx(30.0, abs=1e-6)] * 2


def test_stuck_at_zero(tmp_path, capsys):
    time = np.linspace(0, 50e-6, 51)
    stuck = np.full(time.size, 1e-12)
    running = np.interp(time, [0, 1e-6, 6e-6], [0, 0, 10e-6])
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, stuck, running)

    # Expect the failure line for iout1, its final current and the t90 of iout2 only
    assert code == 0
    assert "startup failed: iout1" in err
    assert "iout2" not in err
    assert figures["t90_us"] == [pytest.approx(4.5, abs=1e-6)]
    assert figures["iout_end_ua"] == pytest.approx([1e-6, 10.0])


# Settling within 1%

def test_band_settling_exponential(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 4001)
    t0 = 3e-6
    tau = 2e-6
    current = 10e-6 * (1 - np.exp(-np.clip(time - t0, 0, None) / tau))
    code, figures, err = startup(tmp_path, capsys, time, t0, current, 1.5 * current)

    # Compare with the analytic 1% point, tau ln 100 after t0
    assert code == 0, err
    assert figures["settle_us"] == [pytest.approx(tau * math.log(100) * 1e6, rel=0.01)] * 2


@pytest.mark.parametrize("above, t90", [(True, 10 + 0.2 / 1.8 * 5 - 1), (False, 1 + 9 / 11.5 * 4 - 1)])
def test_band_settling_ringing(tmp_path, capsys, above, t90):
    time = np.array([0, 1, 5, 10, 15, 20, 25, 30, 60]) * 1e-6
    swing = np.array([-10, -10, 1.5, -1.2, 0.6, 0.3, -0.05, 0, 0])
    if not above:
        swing[3:] = -swing[3:]
    current = (10 + swing) * 1e-6
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current)

    # Leave the band last at 20 us on either side, and enter it at 22.86 us
    assert code == 0, err
    assert figures["settle_us"] == [pytest.approx(20 + 0.2 / 0.35 * 5 - 1, abs=1e-6)] * 2
    assert figures["t90_us"] == [pytest.approx(t90, abs=1e-6)] * 2


def test_band_settling_lasting_ringing(tmp_path, capsys):
    time = np.arange(0, 101) * 1e-6
    current = np.where(np.arange(time.size) % 2, 10.2e-6, 9.8e-6)
    current[:2] = 0
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current)

    # Ringing of 2% to the end of the run never settles, so the figure runs to the last step
    assert code == 0, err
    assert figures["settle_us"] == [pytest.approx(99 + 0.302 / 0.4 - 1, abs=1e-6)] * 2
    assert figures["t90_us"] == [pytest.approx(0.9, abs=1e-6)] * 2


def test_band_settling_before_t0(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    current = np.interp(time, [0, 2e-6], [0, 10e-6])
    code, figures, err = startup(tmp_path, capsys, time, 5e-6, current, current)
    assert code == 0, err
    assert figures["settle_us"] == [0.0, 0.0]


def test_startup_without_t0(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 21)
    names = ["time", "iout1", "iout2", *fast_path(time)]
    path = write_table(tmp_path / "startup.txt", names, time, time, time, *fast_path(time).values())
    code, figures, err = run("startup", path, capsys)
    assert_error(code, figures, err)
    assert "t0" in err


@pytest.mark.parametrize("t0", [-1e-6, 60e-6])
def test_t0_outside_run(tmp_path, capsys, t0):
    time = np.linspace(0, 50e-6, 51)
    current = np.full(time.size, 10e-6)
    code, figures, err = startup(tmp_path, capsys, time, t0, current, current)
    assert_error(code, figures, err)
    assert "outside the run" in err


# Kick firings

@pytest.mark.parametrize(
    "gate, kicks",
    [
        ([0, 0.6, 0.45, 0.6, 0.3, 0.55, 0.39, 0.2], 2),
        ([0, 0.6, 0.41, 0.9, 0.41, 0.6], 1),
        ([0.7, 0.3, 0.51, 0.39, 0.52], 3),
        ([0, 0.5, 0.45, 0.2], 0),
    ],
)
def test_count_kicks(gate, kicks):
    assert measure.count_kicks(gate) == kicks


def test_startup_kicks(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    current = np.full(time.size, 10e-6)
    kick = np.interp(time, [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6], [0, 1.8, 0.45, 1.8, 0.1, 1.0, 0])
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current, nk=kick)

    # The dip to 0.45 V stays above 0.4 V, so it splits no firing
    assert code == 0, err
    assert figures["kicks"] == [2.0]


# Release of the fast path

def test_release_at_edge_start():
    time = np.array([0, 1, 2, 3, 4]) * 1e-6
    supply = np.array([1.0, 1.2, 1.4, 1.6, 1.8])
    byp = np.array([1.0, 1.1, 1.3, 0.2, 0.0])

    # byp - 0.9 vdd runs 0.04 V to -1.24 V between 2 and 3 us, which a fixed level would not give
    assert measure.release_time(time, byp, supply) == pytest.approx(2e-6 + 1e-6 / 32, abs=1e-15)


def test_release_takes_last_fall():
    time = np.arange(11) * 1e-6
    byp = np.array([1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 0, 0])
    assert measure.release_time(time, byp, np.full(11, 1.8)) == pytest.approx(7.1e-6, abs=1e-15)


@pytest.mark.parametrize(
    "byp, message",
    [
        (np.zeros(11), "no release"),
        (np.full(11, 1.8), "no release"),
        (np.array([1.8, 1.8, 0, 0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8]), "still on"),
    ],
)
def test_release_missing(byp, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.release_time(np.arange(11) * 1e-6, byp, np.full(11, 1.8))


@pytest.mark.parametrize("t0, release", [(1e-6, 8.91), (15e-6, -5.09)])
def test_release_from_t0(tmp_path, capsys, t0, release):
    time = np.linspace(0, 20e-6, 201)
    current = np.full(time.size, 10e-6)
    byp = np.where(time < 10e-6, 1.8, 0.0)
    code, figures, err = startup(tmp_path, capsys, time, t0, current, current, byp=byp)

    # Fall through 1.62 V between 9.9 and 10 us, at 9.91 us, before t0 in the second case
    assert code == 0, err
    assert figures["release_us"] == [pytest.approx(release, abs=1e-6)]


def test_startup_without_release(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    current = np.full(time.size, 10e-6)
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current, byp=np.full(time.size, 1.8))

    # Keep the currents, which a stuck loop must fail as measured figures, and leave out every release figure
    assert code == 0, err
    assert figures["iout_end_ua"] == [pytest.approx(10.0), pytest.approx(10.0)]
    assert "kicks" in figures
    assert not {"release_us", "gate_error_mv", "release_margin_us"} & set(figures)
    assert "byp" in err


# Gate at the release

@pytest.mark.parametrize("sign", [1, -1])
def test_gate_error(tmp_path, capsys, sign):
    time = np.linspace(0, 20e-6, 201)
    current = np.full(time.size, 10e-6)
    byp = np.where(time < 10e-6, 1.8, 0.0)
    gate = 0.6 + sign * np.interp(time, [0, 9.9e-6, 10e-6, 20e-6], [0.1, 1.3e-3, 1.1e-3, 0.3e-3])
    tap = np.interp(time, [0, 10e-6, 20e-6], [0.5, 0.6, 0.6])
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current, byp=byp, ng=gate, tap=tap)

    # Take ng at the 9.91 us release, 1.28 mV off the tap's final value, with its sign, and never settle
    assert code == 0, err
    assert figures["gate_error_mv"] == [pytest.approx(sign * 1.28, abs=1e-9)]
    assert figures["release_margin_us"] == [pytest.approx(-(20 - 9.91), abs=1e-9)]


MARGIN_TIME = np.linspace(0, 20e-6, 201)


def approach(sign):
    # 2 mV falling to zero at 8 us, within 0.25 mV from 7 us on
    return sign * 2e-3 * np.clip(1 - MARGIN_TIME / 8e-6, 0, None)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("release, margin", [(10e-6, 3.0), (7.05e-6, 0.05), (5e-6, -2.0), (6.95e-6, -0.05)])
def test_release_margin_approach(sign, release, margin):
    gate = 0.6 + approach(sign)
    value = measure.release_margin(MARGIN_TIME, gate, 0.6, release)
    assert value * 1e6 == pytest.approx(margin, abs=1e-9)


def test_release_margin_never_settles():
    gate = np.full(MARGIN_TIME.size, 0.601)
    assert measure.release_margin(MARGIN_TIME, gate, 0.6, 5e-6) * 1e6 == pytest.approx(-15.0, abs=1e-9)


def test_release_margin_ignores_later_step():
    gate = 0.6 + approach(1) + np.where(MARGIN_TIME > 10.5e-6, 0.4e-3, 0.0)

    # Charge injection after the release moves the gate out of the band and is not counted
    assert measure.release_margin(MARGIN_TIME, gate, 0.6, 10e-6) * 1e6 == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_release_margin_excursion(sign):
    bump = np.interp(MARGIN_TIME, [0, 4e-6, 5e-6, 6e-6, 20e-6], [0, 0, 1e-3, 0, 0])
    gate = 0.6 + sign * bump

    # Count from the return into the band at 5.75 us, not from the first entry
    assert measure.release_margin(MARGIN_TIME, gate, 0.6, 10e-6) * 1e6 == pytest.approx(4.25, abs=1e-9)


def test_release_margin_from_table(tmp_path, capsys):
    current = np.full(MARGIN_TIME.size, 10e-6)
    gate = 0.6 + approach(1)
    byp = np.where(MARGIN_TIME < 10e-6, 1.8, 0.0)
    code, figures, err = startup(tmp_path, capsys, MARGIN_TIME, 1e-6, current, current, byp=byp, ng=gate)
    assert code == 0, err
    assert figures["release_margin_us"] == [pytest.approx(2.91, abs=1e-9)]
    assert figures["gate_error_mv"] == [pytest.approx(0.0, abs=1e-9)]


# Unreadable start-up tables

@pytest.mark.parametrize("name", ["byp", "ng", "tap", "nk", "vdd"])
def test_startup_missing_column(tmp_path, capsys, name):
    time = np.linspace(0, 20e-6, 21)
    current = np.full(time.size, 10e-6)
    code, figures, err = startup(tmp_path, capsys, time, 1e-6, current, current, **{name: None})
    assert_error(code, figures, err)
    assert f"no column named {name}" in err


@pytest.mark.parametrize("garble", ["nan", "cut"])
def test_startup_garbled_table(tmp_path, capsys, garble):
    time = np.linspace(0, 20e-6, 21)
    current = np.full(time.size, 10e-6)
    startup(tmp_path, capsys, time, 1e-6, current, current)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join(fields[:-1] + ["nan"]) if garble == "nan" else " ".join(fields[:-2])
    path.write_text("\n".join(lines) + "\n")
    assert_error(*run("startup", path, capsys))


# Supply dip

DIP_TIME = np.linspace(0, 170e-6, 1701)
DIP_START = 60e-6
DIP_RETURN = 67e-6


def dip(tmp_path, capsys, *currents, nk=None, t_dip=DIP_START, t_return=DIP_RETURN, time=DIP_TIME, drop=()):
    columns = {"time": time}
    columns.update({f"iout{number}": current for number, current in enumerate(currents, 1)})
    columns["nk"] = np.zeros(time.size) if nk is None else nk
    columns["t_dip"] = np.full(time.size, t_dip)
    columns["t_return"] = np.full(time.size, t_return)
    columns = {name: values for name, values in columns.items() if name not in drop}
    path = write_table(tmp_path / "dip.txt", list(columns), *columns.values())
    return run("dip", path, capsys)


def dip_current(before, low, tau):
    # Linear fall to low over the dip, then an exponential recovery from the return
    recovery = before - (before - low) * np.exp(-np.clip(DIP_TIME - DIP_RETURN, 0, None) / tau)
    falling = np.interp(DIP_TIME, [DIP_START, DIP_RETURN], [before, low])
    return np.where(DIP_TIME < DIP_RETURN, falling, recovery)


def piecewise(times_us, currents_ua):
    return np.interp(DIP_TIME, np.array(times_us) * 1e-6, np.array(currents_ua) * 1e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_dip_exponential_recovery(tmp_path, capsys, slow_first):
    slow = dip_current(10e-6, 8e-6, 5e-6)
    fast = dip_current(12e-6, 11.4e-6, 2e-6)
    columns = (slow, fast) if slow_first else (fast, slow)
    code, figures, err = dip(tmp_path, capsys, *columns)

    # Enter 1 % at tau ln(drop / 1 %) after the return
    assert code == 0, err
    recovery = [5 * math.log(20), 2 * math.log(5)]
    low = [80.0, 95.0]
    if not slow_first:
        recovery.reverse()
        low.reverse()
    assert figures["dip_recovery_us"] == [pytest.approx(value, rel=1e-3) for value in recovery]
    assert figures["dip_low_pct"] == [pytest.approx(value, abs=1e-6) for value in low]
    assert figures["dip_kicks"] == [0.0]


@pytest.mark.parametrize(
    "currents, low, recovery",
    [
        ([10, 10, 8, 10, 9, 10, 10], 80.0, 75 + 5 * 0.9 - 67),
        ([10, 10, 9, 10, 8.5, 10, 10], 85.0, 75 + 5 * 1.4 / 1.5 - 67),
    ],
)
def test_dip_lowest_trough(tmp_path, capsys, currents, low, recovery):
    current = piecewise([0, 60, 67, 70, 75, 80, 170], currents)
    code, figures, err = dip(tmp_path, capsys, current)

    # Take the deeper of the dip and the later undershoot, whichever comes first
    assert code == 0, err
    assert figures["dip_low_pct"] == [pytest.approx(low, abs=1e-6)]
    assert figures["dip_recovery_us"] == [pytest.approx(recovery, abs=1e-6)]


def test_dip_overshoot(tmp_path, capsys):
    current = piecewise([0, 60, 67, 70, 72, 170], [10, 10, 8, 11, 10, 10])
    code, figures, err = dip(tmp_path, capsys, current)

    # Enter the band from above at 71.8 us
    assert code == 0, err
    assert figures["dip_recovery_us"] == [pytest.approx(4.8, abs=1e-6)]


def test_dip_within_band(tmp_path, capsys):
    current = piecewise([0, 60, 67, 70, 170], [10, 10, 9.95, 10, 10])
    code, figures, err = dip(tmp_path, capsys, current)
    assert code == 0, err
    assert figures["dip_recovery_us"] == [0.0]
    assert figures["dip_low_pct"] == [pytest.approx(99.5, abs=1e-6)]


def test_dip_ends_outside_band(tmp_path, capsys):
    settled = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10])
    drifting = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10.2])
    code, figures, err = dip(tmp_path, capsys, settled, drifting)
    assert_error(code, figures, err)
    assert "iout2" in err and "outside the 1 % band" in err


def test_dip_before_start(tmp_path, capsys):
    current = piecewise([0, 60, 67, 80, 170], [1, 1, 0.5, 1, 1])
    code, figures, err = dip(tmp_path, capsys, current)
    assert_error(code, figures, err)
    assert "before the dip" in err


def test_dip_kicks(tmp_path, capsys):
    current = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10])
    kick = np.interp(DIP_TIME, np.array([0, 5, 6, 62, 63, 64, 65, 70, 71, 170]) * 1e-6,
                     [0, 1.8, 0, 1.2, 0.45, 1.2, 0, 1.5, 0, 0])

    # Leave out the power-up kick at 5 us and the chatter at 0.45 V
    code, figures, err = dip(tmp_path, capsys, current, nk=kick)
    assert code == 0, err
    assert figures["dip_kicks"] == [2.0]


@pytest.mark.parametrize("name", ["nk", "t_dip", "t_return", "iout1"])
def test_dip_missing_column(tmp_path, capsys, name):
    current = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10])
    code, figures, err = dip(tmp_path, capsys, current, drop=(name,))
    assert_error(code, figures, err)
    assert name.rstrip("1") in err


@pytest.mark.parametrize("t_dip, t_return", [(60e-6, 180e-6), (67e-6, 60e-6), (-1e-6, 67e-6)])
def test_dip_edges_outside_run(tmp_path, capsys, t_dip, t_return):
    current = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10])
    assert_error(*dip(tmp_path, capsys, current, t_dip=t_dip, t_return=t_return))


def test_dip_garbled_table(tmp_path, capsys):
    current = piecewise([0, 60, 67, 80, 170], [10, 10, 8, 10, 10])
    dip(tmp_path, capsys, current)
    path = tmp_path / "dip.txt"
    path.write_text(path.read_text().replace(" 0.000000000000000e+00", " nan", 1))
    assert_error(*run("dip", path, capsys))


# Wake from power-down

WAKE_TIME = np.round(np.arange(0, 1600.5) * 0.1e-6, 12)
WAKE_FALLS = (60e-6, 120e-6)
WAKE_RISE = 100e-6


def wake_current(ramps, finals=(10, 10), overshoot=None):
    """Return a current that is off from 40 to 60 us and from 100 to 120 us, and ramps to its final value after each fall.

    ramps and finals are in us and uA, one for each wake. overshoot adds a peak of that many uA halfway through
    the first ramp's length after its end.
    """
    first, second = ramps
    knots = [(0, 10), (40, 10), (40.1, 0), (60, 0), (60 + first, finals[0])]
    if overshoot is not None:
        knots += [(60 + 1.5 * first, finals[0] + overshoot), (60 + 2 * first, finals[0])]
    knots += [(100, finals[0]), (100.1, 0), (120, 0), (120 + second, finals[1]), (160, finals[1])]
    times, currents = zip(*knots)
    return np.interp(WAKE_TIME, np.array(times) * 1e-6, np.array(currents) * 1e-6)


def wake_signal(high_us, low=0.0, high=1.8):
    """Return a signal that is high over each (start, end) interval in us, with 0.1 us edges.

    An interval whose end is None stays high to the end of the run.
    """
    times, values = [0.0], [low]
    for start, end in high_us:
        times += [start, start + 0.1]
        values += [low, high]
        if end is not None:
            times += [end, end + 0.1]
            values += [high, low]
    return np.interp(WAKE_TIME, np.array(times) * 1e-6, values, right=values[-1])


def wake(tmp_path, capsys, *currents, drop=(), edges=(WAKE_FALLS[0], WAKE_RISE, WAKE_FALLS[1]), **signals):
    columns = {"time": WAKE_TIME}
    columns.update({f"iout{number}": current for number, current in enumerate(currents, 1)})
    for name, value in zip(("t_fall1", "t_rise2", "t_fall2"), edges):
        columns[name] = np.full(WAKE_TIME.size, value)

    # Release the bypass 5 us after each fall by default, and fire no kick
    columns["byp"] = wake_signal([(40, 65), (100, 125)])
    columns["nk"] = np.zeros(WAKE_TIME.size)
    columns["vdd"] = np.full(WAKE_TIME.size, 1.8)
    columns.update(signals)
    columns = {name: values for name, values in columns.items() if name not in drop}
    path = write_table(tmp_path / "wake.txt", list(columns), *columns.values())
    return run("wake", path, capsys)


def test_wake_known_answer(tmp_path, capsys):
    current = wake_current((4, 4))
    code, figures, err = wake(tmp_path, capsys, current, current)

    # Reach 90 % at 3.6 us and stay within 1 % from 3.96 us on a 4 us ramp
    assert code == 0, err
    assert figures["wake_us"] == [pytest.approx(3.6, abs=1e-6)]
    assert figures["wake_settle_us"] == [pytest.approx(3.96, abs=1e-6)]
    assert figures["wake_kicks"] == [0.0, 0.0]
    assert figures["wake_release_us"] == [pytest.approx(5.01, abs=1e-6), pytest.approx(5.01, abs=1e-6)]


@pytest.mark.parametrize("ramps", [(5, 3), (3, 5)])
def test_wake_worst_wake(tmp_path, capsys, ramps):
    current = wake_current(ramps)
    code, figures, err = wake(tmp_path, capsys, current, current)
    assert code == 0, err
    assert figures["wake_us"] == [pytest.approx(4.5, abs=1e-6)]
    assert figures["wake_settle_us"] == [pytest.approx(4.95, abs=1e-6)]


@pytest.mark.parametrize("slow_first", [True, False])
def test_wake_worst_output(tmp_path, capsys, slow_first):
    slow, fast = wake_current((2, 4)), wake_current((2, 2))
    columns = (slow, fast) if slow_first else (fast, slow)
    code, figures, err = wake(tmp_path, capsys, *columns)
    assert code == 0, err
    assert figures["wake_us"] == [pytest.approx(3.6, abs=1e-6)]
    assert figures["wake_settle_us"] == [pytest.approx(3.96, abs=1e-6)]


def test_wake_own_final_current(tmp_path, capsys):
    current = wake_current((4, 4), finals=(8, 12))

    # Judge the first wake against 8 uA at the next rise of pd, not the 12 uA that ends the run
    code, figures, err = wake(tmp_path, capsys, current)
    assert code == 0, err
    assert figures["wake_us"] == [pytest.approx(3.6, abs=1e-6)]
    assert figures["wake_settle_us"] == [pytest.approx(3.96, abs=1e-6)]


def test_wake_overshoot(tmp_path, capsys):
    current = wake_current((2, 2), overshoot=1)

    # Peak at 11 uA 3 us after the fall and enter the band from above at 3.9 us
    code, figures, err = wake(tmp_path, capsys, current)
    assert code == 0, err
    assert figures["wake_us"] == [pytest.approx(1.8, abs=1e-6)]
    assert figures["wake_settle_us"] == [pytest.approx(3.9, abs=1e-6)]


def test_wake_kicks_and_release(tmp_path, capsys):
    current = wake_current((4, 4))
    kick = wake_signal([(5, 6), (61, 62), (63, 64), (121, 122)])
    byp = wake_signal([(0, 10), (40, 65), (100, 127)])

    # Leave out the power-up kick at 5 us, and time each release from its own fall
    code, figures, err = wake(tmp_path, capsys, current, nk=kick, byp=byp)
    assert code == 0, err
    assert figures["wake_kicks"] == [2.0, 1.0]
    assert figures["wake_release_us"] == [pytest.approx(5.01, abs=1e-6), pytest.approx(7.01, abs=1e-6)]


def test_wake_never_wakes(tmp_path, capsys):
    current = wake_current((4, 4), finals=(10, 0))
    code, figures, err = wake(tmp_path, capsys, current)
    assert_error(code, figures, err)
    assert "iout1" in err and "under 5 uA" in err


def test_wake_output_not_off(tmp_path, capsys):
    current = np.full(WAKE_TIME.size, 10e-6)
    code, figures, err = wake(tmp_path, capsys, wake_current((4, 4)), current)
    assert_error(code, figures, err)
    assert "iout2" in err and "not turned it off" in err


def test_wake_without_release(tmp_path, capsys):
    current = wake_current((4, 4))
    code, figures, err = wake(tmp_path, capsys, current, byp=wake_signal([(40, 65), (100, None)]))
    assert_error(code, figures, err)
    assert "byp" in err


@pytest.mark.parametrize("edges", [(100e-6, 60e-6, 120e-6), (60e-6, 130e-6, 120e-6), (60e-6, 100e-6, 170e-6)])
def test_wake_edges_out_of_order(tmp_path, capsys, edges):
    current = wake_current((4, 4))
    assert_error(*wake(tmp_path, capsys, current, edges=edges))


@pytest.mark.parametrize("name", ["t_fall1", "t_rise2", "t_fall2", "byp", "nk", "vdd", "iout1"])
def test_wake_missing_column(tmp_path, capsys, name):
    current = wake_current((4, 4))
    code, figures, err = wake(tmp_path, capsys, current, drop=(name,))
    assert_error(code, figures, err)
    assert name.rstrip("1") in err


@pytest.mark.parametrize("garble", ["nan", "cut"])
def test_wake_garbled_table(tmp_path, capsys, garble):
    current = wake_current((4, 4))
    wake(tmp_path, capsys, current)
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    lines[700] = " ".join(fields[:1] + ["nan"] + fields[2:]) if garble == "nan" else " ".join(fields[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_error(*run("wake", path, capsys))


# Power-down currents

PD_TIME = np.round(np.arange(0, 801) * 10e-6, 12)
PD_START = 4e-3
PD_END = 8e-3


def pd(tmp_path, capsys, supply, *currents, start=PD_START, end=PD_END, drop=()):
    columns = {"time": PD_TIME, "isupply": supply}
    columns.update({f"iout{number}": current for number, current in enumerate(currents, 1)})
    columns["t_start"] = np.full(PD_TIME.size, start)
    columns["t_end"] = np.full(PD_TIME.size, end)
    columns = {name: values for name, values in columns.items() if name not in drop}
    path = write_table(tmp_path / "pd.txt", list(columns), *columns.values())
    return run("pd", path, capsys)


def running_then(level, running=27e-6):
    # The running current until pd rises at 40 us, then a decay onto level
    decay = level + 1e-9 * np.exp(-(PD_TIME - 40e-6) / 100e-6)
    return np.where(PD_TIME < 40e-6, running, decay)


def test_pd_known_answer(tmp_path, capsys):
    supply = running_then(0.5e-9)
    code, figures, err = pd(tmp_path, capsys, supply, running_then(0.02e-9, 10e-6), running_then(0.02e-9, 10e-6))
    assert code == 0, err
    assert figures["pd_current_na"] == [pytest.approx(0.5, abs=1e-9)]
    assert figures["pd_output_na"] == [pytest.approx(0.02, abs=1e-9)]


@pytest.mark.parametrize("start, end", [(4e-3, 8e-3), (4.005e-3, 6.013e-3)])
def test_pd_window_average(tmp_path, capsys, start, end):
    supply = np.interp(PD_TIME, [0, 40e-6, 41e-6, 8e-3], [27e-6, 27e-6, 0.2e-9, 1.0e-9])

    # Average a straight line to its value at the middle of the window, ends interpolated
    middle = np.interp((start + end) / 2, PD_TIME, supply)
    code, figures, err = pd(tmp_path, capsys, supply, np.zeros(PD_TIME.size), start=start, end=end)
    assert code == 0, err
    assert figures["pd_current_na"] == [pytest.approx(middle * 1e9, abs=1e-9)]


@pytest.mark.parametrize("larger_first", [True, False])
def test_pd_larger_output(tmp_path, capsys, larger_first):
    small, large = running_then(0.03e-9, 10e-6), -running_then(0.08e-9, 10e-6)
    columns = (large, small) if larger_first else (small, large)

    # Take the output of larger magnitude, whichever way its current flows
    code, figures, err = pd(tmp_path, capsys, running_then(0.5e-9), *columns)
    assert code == 0, err
    assert figures["pd_output_na"] == [pytest.approx(0.08, abs=1e-9)]


def test_pd_supply_keeps_sign(tmp_path, capsys):
    code, figures, err = pd(tmp_path, capsys, running_then(-0.1e-9), running_then(0.02e-9, 10e-6))
    assert code == 0, err
    assert figures["pd_current_na"] == [pytest.approx(-0.1, abs=1e-9)]


@pytest.mark.parametrize("start, end", [(4e-3, 9e-3), (-1e-3, 8e-3), (6e-3, 6e-3), (6e-3, 5e-3)])
def test_pd_window_outside_run(tmp_path, capsys, start, end):
    supply = running_then(0.5e-9)
    assert_error(*pd(tmp_path, capsys, supply, supply, start=start, end=end))


@pytest.mark.parametrize("name", ["isupply", "iout1", "t_start", "t_end"])
def test_pd_missing_column(tmp_path, capsys, name):
    supply = running_then(0.5e-9)
    code, figures, err = pd(tmp_path, capsys, supply, running_then(0.02e-9, 10e-6), drop=(name,))
    assert_error(code, figures, err)
    assert name.rstrip("1") in err


@pytest.mark.parametrize("garble", ["nan", "cut"])
def test_pd_garbled_table(tmp_path, capsys, garble):
    supply = running_then(0.5e-9)
    pd(tmp_path, capsys, supply, running_then(0.02e-9, 10e-6))
    path = tmp_path / "pd.txt"
    lines = path.read_text().splitlines()
    fields = lines[600].split()
    lines[600] = " ".join(fields[:1] + ["nan"] + fields[2:]) if garble == "nan" else " ".join(fields[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_error(*run("pd", path, capsys))


# Output floor

def knee(voltage, corner):
    return 10e-6 * (1 - np.exp(-np.asarray(voltage) / corner))


@pytest.mark.parametrize("descending", [True, False])
def test_floor_known_answer(tmp_path, capsys, descending):
    voltage = np.round(np.arange(0, 1.8001, 0.005), 6)
    if descending:
        voltage = voltage[::-1]
    figures = drift(tmp_path, capsys, voltage, knee(voltage, 0.05), knee(voltage, 0.1), kind="floor")

    # Within 1% above corner ln 100, so a doubled corner doubles the floor
    assert figures["floor_v"] == [pytest.approx(0.05 * math.log(100), abs=2e-3),
                                  pytest.approx(0.1 * math.log(100), abs=2e-3)]


@pytest.mark.parametrize("rise", [True, False])
def test_floor_leaves_band_either_side(tmp_path, capsys, rise):
    voltage = np.array([1.2, 1.0, 0.8, 0.6, 0.4, 0.2, 0.0])
    error = np.array([0, 0.002, 0.005, 0.008, 0.018, 0.05, 1.0]) * (1 if rise else -1)
    figures = drift(tmp_path, capsys, voltage, 10e-6 * (1 + error), kind="floor")

    # Cross 1% between 0.6 and 0.4 V, at 0.56 V
    assert figures["floor_v"] == [pytest.approx(0.56, abs=1e-9)]


def test_floor_dip_above_knee(tmp_path, capsys):
    voltage = np.array([1.2, 1.0, 0.8, 0.6, 0.4, 0.2, 0.0])
    current = 10e-6 * (1 + np.array([0, -0.02, 0, 0, 0, -0.5, -1.0]))
    figures = drift(tmp_path, capsys, voltage, current, kind="floor")

    # Take the first exit below 1.2 V, not the knee further down
    assert figures["floor_v"] == [pytest.approx(1.1, abs=1e-9)]


def test_floor_never_reached(tmp_path, capsys):
    voltage = np.array([1.2, 1.0, 0.8, 0.6])
    path = write_table(tmp_path / "floor.txt", ["v-sweep", "iout1"], voltage, np.full(4, 10e-6))
    code, figures, err = run("floor", path, capsys)
    assert_error(code, figures, err)
    assert "never reaches" in err


def test_floor_without_reference(tmp_path, capsys):
    voltage = np.array([1.25, 1.0, 0.5, 0.0])
    path = write_table(tmp_path / "floor.txt", ["v-sweep", "iout1"], voltage, knee(voltage, 0.05))
    code, figures, err = run("floor", path, capsys)
    assert_error(code, figures, err)
    assert "reference 1.2" in err


@pytest.mark.parametrize("case", ["truncated row", "NaN", "no iout column"])
def test_floor_garbled_table(tmp_path, capsys, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case].replace("temp-sweep", "v-sweep"))
    assert_error(*run("floor", path, capsys))


# Command line

def run_module(kind, name, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "zebias.measure", kind, name],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )


def test_signoff_dir_resolution():
    result = run_module("temp", "temp_linear.txt", signoff_dir=CASES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "dev_pct = 1.34",
        "dev_low_pct = -1.34",
        "dev_high_pct = 1.16",
        "iref_ua = 10",
        "iref_ua = 10",
    ]


def test_name_without_signoff_dir():
    result = run_module("temp", "temp_linear.txt")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "temp_linear.txt" in result.stderr
