# Trim search tests

import re
import shutil

import numpy as np
import pytest

from zebias import trim
from zebias.measure import MeasureError

CASES = trim.ROOT / "tests" / "cases"
TEMPERATURES = np.arange(-40.0, 86.0)
TIME = np.linspace(0, 100e-6, 1001)
UA = 1e-6

# Mean currents of the eight codes, -4 to 3, with the answer at code 0
KNOWN = np.array([7.7, 8.2, 8.8, 9.4, 9.95, 10.6, 11.3, 12.1]) * UA


def write_table(path, names, *columns):
    rows = [" ".join(f"{value: .15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    return path


def pins(code, supply):
    bits = code + 8 if code < 0 else code
    return [supply * (bits >> bit & 1) for bit in range(3)]


def thermometer(temp):
    return 1 + trim.THERMOMETER_TC * (np.asarray(temp, dtype=float) - 27)


def start_table(path, code, currents, temp=27.0, vdd=1.8, tau=3e-6):
    """Write a start-up run that ramps the supply in 1 us and settles each output with tau."""
    supply = vdd * np.clip(TIME / 1e-6, 0, 1)
    rise = 1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / tau)
    outputs = [current * rise for current in currents]
    names = ["time", "iout1", "iout2", "supply", "pin0", "pin1", "pin2", "thermometer"]
    return write_table(path, names, TIME, *outputs, supply, *pins(code, supply),
                       np.full(TIME.size, thermometer(temp)))


def search_folder(folder, means, spread=0.002, **options):
    """Write the run of every code, with the two outputs spread evenly about each mean."""
    for code, mean in zip(trim.CODES, means):
        start_table(folder / trim.table_name(code), code, [mean * (1 - spread), mean * (1 + spread)], **options)
    return folder


def sweep_folder(folder, code, curve, vdd=1.62, start=None):
    """Write the started loop at 27 C and the sweep, both outputs following curve."""
    reference = curve[list(TEMPERATURES).index(27.0)]
    start_table(folder / "sweep_start.txt", code, [reference, 1.1 * reference] if start is None else start, vdd=vdd)
    supply = np.full(TEMPERATURES.size, vdd)
    names = ["temp-sweep", "iout1", "iout2", "supply", "pin0", "pin1", "pin2", "thermometer"]
    write_table(folder / "sweep_temp.txt", names, TEMPERATURES, curve, 1.1 * curve, supply,
                *[np.full(TEMPERATURES.size, level) for level in pins(code, vdd)], thermometer(TEMPERATURES))
    return folder


def figures_of(currents):
    return dict(trim.trim_figures(currents))


def pair(means):
    means = np.asarray(means, dtype=float)
    return np.column_stack([means, means])


def around(low_code, low, high, step=0.6):
    """Return a rising table in uA with low at low_code and high at the next code."""
    index = trim.CODES.index(low_code)
    below = low - step * np.arange(index, 0, -1)
    above = high + step * np.arange(1, len(trim.CODES) - index - 1)
    return np.concatenate([below, [low, high], above]) * UA


# Known table

def test_known_table(tmp_path):
    currents, _ = trim.search_table(search_folder(tmp_path, KNOWN))
    figures = figures_of(currents)

    # Expect code 0 at 0.5 % low, and the larger step, 0.65 uA up to code 1
    assert figures["code"] == 0
    assert figures["trimmed_ua"] == pytest.approx(9.95, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["signed_error_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["step_pct"] == pytest.approx(0.65 / 9.95 * 100, abs=1e-6)
    assert figures["low_ua"] == pytest.approx(7.7, abs=1e-6)
    assert figures["high_ua"] == pytest.approx(12.1, abs=1e-6)
    names = ["iout_m4_ua", "iout_m3_ua", "iout_m2_ua", "iout_m1_ua", "iout_0_ua", "iout_p1_ua", "iout_p2_ua",
             "iout_p3_ua"]
    assert [figures[name] for name in names] == pytest.approx(KNOWN / UA, abs=1e-6)


def test_conditions_are_reported(tmp_path):
    _, conditions = trim.search_table(search_folder(tmp_path, KNOWN))
    assert dict(conditions) == {"search_temp_c": pytest.approx(27.0, abs=1e-6),
                                "search_vdd_v": pytest.approx(1.8, abs=1e-9)}


def test_pick_above_target():
    figures = figures_of(pair(around(-1, 9.0, 10.3)))

    # Code 0 reads 3 % high, and its larger step is the 1.3 uA down to code -1
    assert figures["code"] == 0
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["signed_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["step_pct"] == pytest.approx(1.3 / 10.3 * 100, abs=1e-6)


def test_table_uses_the_mean_of_both_outputs():
    currents = np.column_stack([KNOWN * 0.9, KNOWN * 1.1])
    assert figures_of(currents)["trimmed_ua"] == pytest.approx(9.95, abs=1e-6)


# Picking rule

@pytest.mark.parametrize(
    "low_code, low, high, code",
    [
        (1, 9.5, 10.5, 1),
        (-2, 9.5, 10.5, -1),
        (1, 9.7, 10.3, 1),
        (-2, 9.7, 10.3, -1),
    ],
)
def test_tie_goes_to_the_code_nearer_zero(low_code, low, high, code):
    figures = figures_of(pair(around(low_code, low, high)))
    assert figures["code"] == code
    assert figures["error_pct"] == pytest.approx(abs(high - 10) * 10, abs=1e-6)


@pytest.mark.parametrize(
    "low_code, low, high, code, signed",
    [
        (1, 9.6, 10.5, 1, -4.0),
        (1, 9.4, 10.3, 2, 3.0),
        (-2, 9.6, 10.5, -2, -4.0),
        (-2, 9.4, 10.3, -1, 3.0),
    ],
)
def test_closer_code_wins_over_the_tie_rule(low_code, low, high, code, signed):
    figures = figures_of(pair(around(low_code, low, high)))
    assert figures["code"] == code
    assert figures["signed_error_pct"] == pytest.approx(signed, abs=1e-6)


def test_pick_at_the_top_code():
    means = np.array([6.0, 6.4, 6.8, 7.2, 7.6, 8.0, 8.5, 9.1]) * UA
    figures = figures_of(pair(means))

    # Code 3 has one neighbour
    assert figures["code"] == 3
    assert figures["step_pct"] == pytest.approx(0.6 / 9.1 * 100, abs=1e-6)
    assert figures["signed_error_pct"] == pytest.approx(-9.0, abs=1e-6)


def test_pick_at_the_bottom_code():
    means = np.array([10.4, 11.0, 11.7, 12.4, 13.2, 14.0, 14.9, 15.8]) * UA
    figures = figures_of(pair(means))
    assert figures["code"] == -4
    assert figures["step_pct"] == pytest.approx(0.6 / 10.4 * 100, abs=1e-6)
    assert figures["low_ua"] == pytest.approx(10.4, abs=1e-6)


# Monotonic table

@pytest.mark.parametrize("output", [0, 1])
def test_falling_step_fails(output):
    currents = pair(KNOWN)
    currents[[5, 6], output] = currents[[6, 5], output]
    with pytest.raises(trim.BenchError, match=rf"not monotonic: iout{output + 1} is 11.3 uA at code 1 and 10.6 uA at code 2"):
        trim.trim_figures(currents)


def test_flat_step_fails():
    currents = pair(KNOWN)
    currents[3] = currents[4]
    with pytest.raises(trim.BenchError, match="not monotonic"):
        trim.trim_figures(currents)


def test_short_table_fails():
    with pytest.raises(trim.BenchError, match="expected 8 codes"):
        trim.trim_figures(pair(KNOWN[:7]))


# Bad runs

def test_missing_table_fails(tmp_path):
    search_folder(tmp_path, KNOWN)
    (tmp_path / trim.table_name(2)).unlink()
    with pytest.raises(MeasureError, match="code_p2.txt"):
        trim.search_table(tmp_path)


def test_garbled_table_fails(tmp_path):
    search_folder(tmp_path, KNOWN)
    shutil.copy(CASES / "trim_code_truncated.txt", tmp_path / trim.table_name(-1))
    with pytest.raises(MeasureError, match="fields"):
        trim.search_table(tmp_path)


def test_table_of_another_code_fails(tmp_path):
    search_folder(tmp_path, KNOWN)
    shutil.copy(tmp_path / trim.table_name(0), tmp_path / trim.table_name(1))
    with pytest.raises(trim.BenchError, match="read code 0, not 1"):
        trim.search_table(tmp_path)


def test_corner_temperature_fails(tmp_path):
    search_folder(tmp_path, KNOWN, temp=-40.0)
    with pytest.raises(trim.BenchError, match="not at 27 C"):
        trim.search_table(tmp_path)


def test_corner_supply_fails(tmp_path):
    search_folder(tmp_path, KNOWN, vdd=1.62)
    with pytest.raises(trim.BenchError, match="not at 1.8 V"):
        trim.search_table(tmp_path)


def test_loop_at_zero_fails(tmp_path):
    means = KNOWN.copy()
    means[0] = 1e-12
    search_folder(tmp_path, means)
    with pytest.raises(trim.BenchError, match="did not start at code -4"):
        trim.search_table(tmp_path)


def test_unsettled_run_fails(tmp_path):
    search_folder(tmp_path, KNOWN, tau=30e-6)
    with pytest.raises(trim.BenchError, match="still move"):
        trim.search_table(tmp_path)


def test_pin_between_rails_fails(tmp_path):
    search_folder(tmp_path, KNOWN)
    path = tmp_path / trim.table_name(0)
    table = np.loadtxt(path, skiprows=1)
    table[-1, 5] = 0.9
    write_table(path, path.read_text().split("\n", 1)[0].split(), *table.T)
    with pytest.raises(trim.BenchError, match="pin trim1 sits at 0.9 V"):
        trim.search_table(tmp_path)


# Temperature deviation

def bowed(linear, square=-2e-6):
    offset = TEMPERATURES - 27
    return 10 * UA * (1 + linear * offset + square * offset**2)


@pytest.mark.parametrize("linear, deviation", [(1e-4, 1.5678), (-1e-4, 1.2528)])
def test_deviation_of_a_known_curve(tmp_path, linear, deviation):
    figures = dict(trim.sweep_figures(sweep_folder(tmp_path, 2, bowed(linear)), 2, 1.62))

    # -40 C sets the first, 85 C the second
    assert figures["dev_pct"] == pytest.approx(deviation, abs=1e-6)
    assert figures["sweep_vdd_v"] == pytest.approx(1.62, abs=1e-9)


def test_deviation_of_a_linear_curve(tmp_path):
    figures = dict(trim.sweep_figures(sweep_folder(tmp_path, -3, bowed(2e-4, 0.0)), -3, 1.62))
    assert figures["dev_pct"] == pytest.approx(1.34, abs=1e-6)


def test_sweep_off_the_running_loop_fails(tmp_path):
    curve = bowed(1e-4)
    sweep_folder(tmp_path, 2, curve, start=[11 * UA, 12.1 * UA])
    with pytest.raises(trim.BenchError, match="did not follow a running loop"):
        trim.sweep_figures(tmp_path, 2, 1.62)


def test_sweep_stopping_fails(tmp_path):
    curve = bowed(1e-4)
    curve[:10] = 1e-12
    sweep_folder(tmp_path, 2, curve)
    with pytest.raises(trim.BenchError, match="loop stops"):
        trim.sweep_figures(tmp_path, 2, 1.62)


def test_sweep_of_another_code_fails(tmp_path):
    sweep_folder(tmp_path, 1, bowed(1e-4))
    with pytest.raises(trim.BenchError, match="not 2"):
        trim.sweep_figures(tmp_path, 2, 1.62)


def test_sweep_without_27c_fails(tmp_path):
    sweep_folder(tmp_path, 2, bowed(1e-4))
    path = tmp_path / "sweep_temp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for number, line in enumerate(lines) if number != 68) + "\n")
    with pytest.raises(MeasureError, match="reference 27"):
        trim.sweep_figures(tmp_path, 2, 1.62)


# Decks

def test_search_deck_sets_every_code():
    text = trim.search_deck("header.spice", "cells.spice")
    assert re.findall(r"^alterparam code = (-?\d)$", text, re.MULTILINE) == [str(code) for code in trim.CODES]
    assert text.count("option temp = 27.0") == 8
    assert "alterparam vdd = 1.8" in text
    assert ".options method=gear" in text
    assert "set num_threads=1" in text


def test_sweep_deck_holds_the_code_and_supply():
    text = trim.sweep_deck("header.spice", "cells.spice", -2, 1.62)
    assert ".param code = -2" in text
    assert "alter vsup dc = 1.62" in text
    assert "dc temp -40 85 1" in text


# Whole bench

def fake_ngspice(means, curve, vdd):
    def run(folder, name, text):
        if name == "trim_search":
            search_folder(folder, means)
        else:
            code = int(re.search(r"^\.param code = (-?\d)$", text, re.MULTILINE).group(1))
            sweep_folder(folder, code, curve, vdd=vdd)
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in ["header", "netlist"]:
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    return monkeypatch


def printed(capsys):
    out, err = capsys.readouterr()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}, out, err


def test_bench_prints_the_figures(bench, capsys):
    bench.setattr(trim, "ngspice", fake_ngspice(KNOWN, bowed(1e-4), 1.62))
    assert trim.main() == 0
    figures, _, err = printed(capsys)

    assert figures["code"] == 0
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["dev_pct"] == pytest.approx(1.5678, abs=1e-6)
    assert figures["sweep_vdd_v"] == pytest.approx(1.62, abs=1e-9)
    assert figures["search_vdd_v"] == pytest.approx(1.8, abs=1e-9)
    assert "picked code +0" in err


@pytest.mark.parametrize("means", [KNOWN[::-1], KNOWN[:7]])
def test_bench_prints_nothing_on_a_failure(bench, capsys, means):
    bench.setattr(trim, "ngspice", fake_ngspice(means, bowed(1e-4), 1.62))
    assert trim.main() == trim.EXIT_ERROR
    _, out, err = printed(capsys)
    assert out == ""
    assert err.splitlines()[-1].startswith("trim: ")


def test_bench_clears_old_tables(bench, capsys, tmp_path):
    search_folder(tmp_path, KNOWN)
    bench.setattr(trim, "ngspice", lambda folder, name, text: None)
    assert trim.main() == trim.EXIT_ERROR
    _, out, err = printed(capsys)
    assert out == ""
    assert "code_m4.txt" in err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == trim.EXIT_ERROR
    _, out, err = printed(capsys)
    assert out == ""
    assert "SIGNOFF_DIR" in err
