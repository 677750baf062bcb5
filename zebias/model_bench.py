# Zebias model bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from zebias import fit
from zebias.measure import MeasureError, read_table, format_value

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "zebias.osdi"
TOP = ROOT / "cells" / "zebias.spice"

TNOM = 27.0
VNOM = 1.8
VREF = 1.2
NOISE_FREQUENCY = 1e5
KNEE_REFERENCE = 0.9
TURN_OFF_REFERENCE = 1.62
INOM_RANGE = (5e-6, 20e-6)
RIPPLE_TOP = 10e6
TRIM_PIN = "1k"
TRIM_RAMP = "1u"
TRIM_RUN = "tran 10n 200u 0 50n"
SETTLED_WINDOW = 10e-6
NGSPICE_MINUTES = 10
EXIT_ERROR = 2

# ngspice reports a failed analysis in these words, often with exit status 0
NGSPICE_FAILURE = re.compile(
    r"^\s*error\b|\berror:|aborted|too many iterations|timestep too small|singular matrix|"
    r"no such vector|not available or has zero length|fatal",
    re.IGNORECASE | re.MULTILINE,
)

# Shared between the two decks: the supply through 1 ohm, the outputs at VREF through ammeters, and
# unity transresistances that turn each output current into a noiseless voltage for .noise
FIXTURE = """\
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
vo vout 0 dc {vref} ac 0
vm1 vout o1 0
vm2 vout o2 0
h1 nmeas1 0 vm1 1
h2 nmeas2 0 vm2 1
"""

SWEEPS = """\
* temperature in 1 C steps, 27 C included
dc temp -40 85 1
let iout1 = i(vm1)
let iout2 = i(vm2)
let idd = -i(vsup)
wrdata {prefix}_temp.txt iout1 iout2 idd

* supply in 10 mV steps, 1.8 V included
dc vsup 1.62 1.98 0.01
let iout1 = i(vm1)
let iout2 = i(vm2)
wrdata {prefix}_supply.txt iout1 iout2

* output voltage from 0.9 V to the supply, 1.2 V included
dc vo 0.9 {vdd} 0.01
let iout1 = i(vm1)
let iout2 = i(vm2)
wrdata {prefix}_vout.txt iout1 iout2

* output voltage from 0 V to 0.9 V, through the knee of the cascode
dc vo 0 0.9 0.01
let iout1 = i(vm1)
wrdata {prefix}_knee.txt iout1

* noise of one output and of the difference of both, 10 points a decade
noise v(nmeas1) vsup dec 10 1 10meg
setplot previous
let density = onoise_spectrum
wrdata {prefix}_noise.txt density
noise v(nmeas1, nmeas2) vsup dec 10 1 10meg
setplot previous
let density = onoise_spectrum
wrdata {prefix}_noise_difference.txt density

* supply ripple to the first output, then its output admittance
ac dec 10 1 100meg
let ripple_re = real(i(vm1))
let ripple_im = imag(i(vm1))
wrdata {prefix}_ripple.txt ripple_re ripple_im
alter vsup acmag = 0
alter vo acmag = 1
ac dec 10 1 100meg
let admittance_re = real(i(vm1))
let admittance_im = imag(i(vm1))
wrdata {prefix}_admittance.txt admittance_re admittance_im

* supply from 1.98 V down to 0.6 V, following the running loop; last, since it leaves the loop off
dc vsup 1.98 0.6 -0.01
let iout1 = i(vm1)
wrdata {prefix}_turn_off.txt iout1
"""


# Each trim code gets its own copy on its own 1 ohm supply, every copy starts up from the same ramp,
# and the settled currents come from the end of the gear-integrated run
TRIM_CONTROL = """\
.options method=gear
.control
{pre}
set num_threads=1
set wr_singlescale
set wr_vecnames
save {ammeters}
{run}
{currents}
wrdata {prefix}_trim.txt {names}
.endc
.end
"""


class BenchError(Exception):
    pass


def corner():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    paths = [Path(os.environ[name]) for name in names[:3]]
    for path in paths:
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD is not a number ({error})") from error
    return (*paths, vdd)


def deck(title, includes, body, vdd, prefix, pre=""):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [body, FIXTURE.format(vdd=vdd, vref=VREF), ".control", pre, "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "",
              SWEEPS.format(vdd=vdd, prefix=prefix), ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_deck(header, netlist, vdd):
    body = "xdut vdd 0 o1 o2 0 0 0 0 zebias"
    return deck("Zebias model bench: transistor sweeps", [header, netlist, TOP], body, vdd, "transistors")


def model_card(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model zebias_model zebias {values}"


def model_deck(header, vdd, parameters):
    body = "\n".join(["nzebias vdd 0 o1 o2 zebias_model", model_card(parameters)])
    return deck("Zebias model bench: compiled model sweeps", [header], body, vdd, "model",
                pre=f"pre_osdi {OSDI}")


def trim_deck(title, includes, copy, vdd, prefix, extra=(), pre=""):
    lines = [title, *(f".include {path}" for path in includes)]
    lines += [f"vsup vsrc 0 pwl(0 0 {TRIM_RAMP} {vdd})", f"vo vout 0 {VREF}", *extra]

    # Add one copy for each code, with an ammeter on each output
    vectors = {}
    for code in fit.TRIM_CODES:
        name = fit.trim_name(code)
        lines += ["", f"* code {code}", f"rsup_{name} vsrc vdd_{name} 1", *copy(code, name)]
        for output in (1, 2):
            lines.append(f"vm{output}_{name} vout o{output}_{name} 0")
            vectors[f"iout{output}_{name}"] = f"i(vm{output}_{name})"

    control = TRIM_CONTROL.format(
        pre=pre, run=TRIM_RUN, prefix=prefix, names=" ".join(vectors), ammeters=" ".join(vectors.values()),
        currents="\n".join(f"let {vector} = {ammeter}" for vector, ammeter in vectors.items()),
    )
    return "\n".join(lines + ["", control])


def trim_pins(code):
    """Return what each trim pin follows, trim0 first: the supply for a 1 bit of the code, else vss."""
    bits = code % 8
    return ["vdd" if bits >> bit & 1 else "vss" for bit in range(3)]


def transistor_trim_deck(header, netlist, vdd):
    def copy(code, name):
        pins = [f"t{bit}_{name}" for bit in range(3)]
        lines = [f"xdut_{name} vdd_{name} 0 o1_{name} o2_{name} {' '.join(pins)} 0 zebias"]
        for bit, (pin, level) in enumerate(zip(pins, trim_pins(code))):
            lines.append(f"rt{bit}_{name} {f'vdd_{name}' if level == 'vdd' else '0'} {pin} {TRIM_PIN}")
        return lines

    return trim_deck("Zebias model bench: transistor start-up at every trim code", [header, netlist, TOP], copy,
                     vdd, "transistors")


def model_trim_deck(header, vdd, parameters):
    def copy(code, name):
        return [f"nzebias_{name} vdd_{name} 0 o1_{name} o2_{name} zebias_model code={code}"]

    return trim_deck("Zebias model bench: compiled model start-up at every trim code", [header], copy, vdd,
                     "model", extra=[model_card(parameters)], pre=f"pre_osdi {OSDI}")


def ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    print(f"running ngspice on {deck_path.name}", file=sys.stderr)

    # Run in the bench folder, where the decks write their tables
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck_path.name}: ngspice ran over {NGSPICE_MINUTES} minutes") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # Fail on a non-zero status or on any failure that ngspice printed
    if result.returncode != 0:
        raise BenchError(f"{deck_path.name}: ngspice exited with status {result.returncode}, see {log_path}")
    failure = NGSPICE_FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:log.find("\n", failure.end())].strip()
        raise BenchError(f"{deck_path.name}: ngspice failed ({line}), see {log_path}")


def currents(folder, name):
    table = read_table(folder / name)
    _, values = table.outputs()
    return table.scale, values


def densities(folder, prefix):
    output = read_table(folder / f"{prefix}_noise.txt")
    difference = read_table(folder / f"{prefix}_noise_difference.txt")
    if output.scale.shape != difference.scale.shape or not np.allclose(output.scale, difference.scale):
        raise BenchError(f"the two noise sweeps of the {prefix} differ in frequency")
    return output.scale, output.column("density"), difference.column("density")


def response(folder, name):
    table = read_table(folder / name)
    prefix = name.split("_")[-1].removesuffix(".txt")
    return table.scale, table.column(f"{prefix}_re") + 1j * table.column(f"{prefix}_im")


def trim_table(folder, prefix):
    """Return the codes and the settled currents of both outputs at every code, one output a row."""
    table = read_table(folder / f"{prefix}_trim.txt")
    columns = [table.column(f"iout{output}_{fit.trim_name(code)}") for output in (1, 2) for code in fit.TRIM_CODES]
    final = fit.settled_currents(table.scale, columns, SETTLED_WINDOW)
    return np.array(fit.TRIM_CODES, dtype=float), final.reshape(2, len(fit.TRIM_CODES))


def fitted_parameters(folder, vdd):
    temp_table = read_table(folder / "transistors_temp.txt")
    temp, (_, temp_currents) = temp_table.scale, temp_table.outputs()
    supply, supply_currents = currents(folder, "transistors_supply.txt")
    vout, vout_currents = currents(folder, "transistors_vout.txt")
    knee, knee_current = currents(folder, "transistors_knee.txt")
    low, low_current = currents(folder, "transistors_turn_off.txt")
    frequency, output, difference = densities(folder, "transistors")
    admittance_frequency, admittance = response(folder, "transistors_admittance.txt")

    ripple_frequency, ripple = response(folder, "transistors_ripple.txt")

    # Fit each term at the corner, then refer the current to the nominal supply. Hold the supply
    # term's slope at the corner to the ripple's low-frequency end, so that the model's
    # small-signal supply response starts where the transistors' does.
    i27, (tc1, tc2) = fit.ratio_fit(temp, temp_currents, TNOM, 2)
    i18 = supply_currents[:, fit.reference_index(supply, VNOM)].mean()
    _, (ksup, ksup2, ksup3) = fit.ratio_fit(supply, supply_currents, VNOM, 3,
                                            slope=(vdd, ripple[0].real / i18))
    _, (kout,) = fit.ratio_fit(vout, vout_currents, VREF, 1)
    offset = vdd - VNOM
    supply_term = 1 + ksup * offset + ksup2 * offset**2 + ksup3 * offset**3
    inom = i27 / supply_term
    if not INOM_RANGE[0] <= inom <= INOM_RANGE[1]:
        raise BenchError(f"the fitted current of {inom:g} A lies outside {INOM_RANGE[0]:g} to {INOM_RANGE[1]:g} A, "
                         "so the transistors did not run")
    noise = fit.noise_fit(frequency, output, difference)
    idd, (idd_tc,) = fit.ratio_fit(temp, temp_table.column("idd"), TNOM, 1)

    # Fit the ripple at the corner with the static slope that the supply term gives there. Hold the
    # share at 1, because any other share gives the same response with cgate moved.
    current = supply_currents[:, fit.reference_index(supply, vdd)].mean()
    static = current * (ksup + 2 * ksup2 * offset + 3 * ksup3 * offset**2) / supply_term
    supply_pole, cgate, csup, cfast, fast_pole = fit.ripple_fit(ripple_frequency, ripple.real, ripple.imag, static,
                                                                RIPPLE_TOP, fast=True)
    vdd_half, vdd_edge = fit.edge_fit(low, low_current, TURN_OFF_REFERENCE)
    parameters = {
        "inom": inom, "tnom": TNOM, "vnom": VNOM, "vref": VREF,
        "tc1": tc1, "tc2": tc2, "ksup": ksup, "ksup2": ksup2, "ksup3": ksup3, "kout": kout,
        "supply_share": 1.0, "supply_pole": supply_pole, "cgate": cgate, "csup": csup,
        "cfast": cfast, "fast_pole": fast_pole,
        "cout": fit.capacitance_fit(admittance_frequency, admittance.real, admittance.imag),
        "own_white": noise.own_white, "own_flicker": noise.own_flicker, "own_exponent": noise.own_exponent,
        "shared_white": noise.shared_white, "shared_flicker": noise.shared_flicker,
        "shared_exponent": noise.shared_exponent, "shared_pole": noise.shared_pole,
        "idd": idd, "idd_tc": idd_tc,
        "vdd_half": vdd_half, "vdd_edge": vdd_edge,
        "vknee": fit.knee_fit(knee, knee_current, kout),
    }

    # Fit the trim table from the settled currents at every code
    codes, trim_currents = trim_table(folder, "transistors")
    for code, pair in zip(fit.TRIM_CODES, trim_currents.T):
        for current in pair:
            if not INOM_RANGE[0] <= current <= INOM_RANGE[1]:
                raise BenchError(f"the settled current of {current:g} A at code {code} lies outside "
                                 f"{INOM_RANGE[0]:g} to {INOM_RANGE[1]:g} A, so the transistors did not run")
    ratios = fit.trim_fit(codes, trim_currents)
    parameters.update({f"trim_{fit.trim_name(code)}": float(ratio) for code, ratio in zip(fit.TRIM_CODES, ratios)})
    return parameters


def same_sweep(name, transistors, model):
    if model.shape != transistors.shape or not np.allclose(model, transistors):
        raise BenchError(f"the {name} sweeps of the model and the transistors differ")


def agreement(folder):
    figures = []

    # Compare the currents over each sweep, the two ends outside the operating range included
    sweeps = [("temp", TNOM, "error_pct"), ("supply", VNOM, "supply_error_pct"), ("vout", VREF, "vout_error_pct"),
              ("knee", KNEE_REFERENCE, "knee_error_pct"), ("turn_off", TURN_OFF_REFERENCE, "turn_off_error_pct")]
    for name, reference, figure in sweeps:
        sweep, transistors = currents(folder, f"transistors_{name}.txt")
        model_sweep, model = currents(folder, f"model_{name}.txt")
        same_sweep(name, sweep, model_sweep)
        figures.append((figure, fit.largest_error(sweep, model, transistors, reference)))

    # Compare the supply current over temperature
    temp = read_table(folder / "transistors_temp.txt")
    model_temp = read_table(folder / "model_temp.txt")
    figures.append(("idd_error_pct", fit.largest_error(temp.scale, model_temp.column("idd"), temp.column("idd"), TNOM)))

    # Compare the noise at the frequency of the noise row and over the sweep
    frequency, output, difference = densities(folder, "transistors")
    model_frequency, model_output, model_difference = densities(folder, "model")
    same_sweep("noise", frequency, model_frequency)
    figures.append(("noise_error_pct", fit.relative_error(frequency, model_output, output, NOISE_FREQUENCY)))
    figures.append(("noise_band_error_pct", fit.band_error(frequency, model_output, output)))
    figures.append(("noise_difference_error_pct", fit.band_error(frequency, model_difference, difference)))
    index = int(np.argmin(np.abs(frequency - NOISE_FREQUENCY)))
    figures.append(("noise_pa", output[index] * 1e12))
    figures.append(("model_noise_pa", model_output[index] * 1e12))

    # Compare the supply ripple
    ripple_frequency, ripple = response(folder, "transistors_ripple.txt")
    model_frequency, model_ripple = response(folder, "model_ripple.txt")
    same_sweep("ripple", ripple_frequency, model_frequency)
    figures.append(("ripple_error_db", fit.magnitude_error_db(ripple_frequency, model_ripple, ripple, RIPPLE_TOP)))
    figures.append(("ripple_error_pct", fit.response_error(ripple_frequency, model_ripple, ripple, RIPPLE_TOP)))

    # Compare the settled currents at every trim code
    codes, transistors = trim_table(folder, "transistors")
    _, model = trim_table(folder, "model")
    figures.append(("trim_error_pct", fit.trim_error(codes, model, transistors)))
    return figures


def parameter_figures(parameters):
    trim = [f"trim_{fit.trim_name(code)}" for code in fit.TRIM_CODES]
    return [
        ("inom_ua", parameters["inom"] * 1e6),
        *[(name, parameters[name]) for name in trim],
        ("tc1_ppm", parameters["tc1"] * 1e6),
        ("tc2_ppm", parameters["tc2"] * 1e6),
        ("ksup_pct", parameters["ksup"] * 100),
        ("ksup2_pct", parameters["ksup2"] * 100),
        ("ksup3_pct", parameters["ksup3"] * 100),
        ("kout_pct", parameters["kout"] * 100),
        ("own_white_pa", parameters["own_white"] * 1e12),
        ("own_flicker_pa", parameters["own_flicker"] * 1e12),
        ("shared_white_pa", parameters["shared_white"] * 1e12),
        ("shared_flicker_pa", parameters["shared_flicker"] * 1e12),
        ("shared_pole_khz", parameters["shared_pole"] * 1e-3),
        ("own_exponent", parameters["own_exponent"]),
        ("shared_exponent", parameters["shared_exponent"]),
        ("supply_share", parameters["supply_share"]),
        ("supply_pole_khz", parameters["supply_pole"] * 1e-3),
        ("cgate_ff", parameters["cgate"] * 1e15),
        ("csup_ff", parameters["csup"] * 1e15),
        ("cfast_ff", parameters["cfast"] * 1e15),
        ("fast_pole_mhz", parameters["fast_pole"] * 1e-6),
        ("cout_ff", parameters["cout"] * 1e15),
        ("idd_ua", parameters["idd"] * 1e6),
        ("idd_tc_ppm", parameters["idd_tc"] * 1e6),
        ("vdd_half_v", parameters["vdd_half"]),
        ("vdd_edge_mv", parameters["vdd_edge"] * 1e3),
        ("vknee_mv", parameters["vknee"] * 1e3),
    ]


def main():
    try:
        folder, header, netlist, vdd = corner()
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing; run make model first")

        # Sweep the transistors, start them up at every trim code and fit the model to them
        ngspice(folder, "transistors", transistor_deck(header, netlist, vdd))
        ngspice(folder, "transistors_trim", transistor_trim_deck(header, netlist, vdd))
        parameters = fitted_parameters(folder, vdd)
        (folder / "zebias_model.txt").write_text(model_card(parameters) + "\n")

        # Run the compiled model the same way and compare
        ngspice(folder, "model", model_deck(header, vdd, parameters))
        ngspice(folder, "model_trim", model_trim_deck(header, vdd, parameters))
        figures = agreement(folder) + parameter_figures(parameters)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return EXIT_ERROR

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
