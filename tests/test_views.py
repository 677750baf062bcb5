# Macro view tests

from pathlib import Path

import pytest

from zebias import views

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["vdd", "vss", "iout1", "iout2", "trim0", "trim1", "trim2", "pd"]


def abstract():
    return (CASES / "abstract.lef").read_text()


def test_read_lef_known_answer():
    macro = views.read_lef(abstract())
    assert (macro.name, macro.width, macro.height) == ("zebias", 97.97, 161.69)
    assert macro.pins == {"pd": {"met4": [(0.0, 90.0, 2.0, 91.2)]}, "iout1": {"met4": [(0.0, 0.0, 2.0, 2.0)]},
                          "vdd": {"met4": [(0.0, 160.09, 6.64, 161.69)]}}
    assert macro.obstructions == {"met3": [(0.0, 0.0, 97.15, 161.29)]}


def test_dress_lef_adds_directions_and_met5():
    dressed = views.dress_lef(abstract(), [(6.6, 49.77, 63.25, 82.69)])
    lines = [line.strip() for line in dressed.splitlines()]
    assert lines[lines.index("PIN pd") + 1:lines.index("PIN pd") + 3] == ["DIRECTION INPUT ;", "USE SIGNAL ;"]
    assert lines[lines.index("PIN vdd") + 1:lines.index("PIN vdd") + 3] == ["DIRECTION INOUT ;", "USE POWER ;"]
    assert lines[lines.index("PIN iout1") + 1] == "DIRECTION OUTPUT ;"
    assert views.read_lef(dressed).obstructions["met5"] == [(6.6, 49.77, 63.25, 82.69)]


def test_dress_lef_needs_an_obs_block():
    text = abstract().replace("  OBS\n", "").replace("      LAYER met3 ;\n        RECT 0.000 0.000 97.150 161.290 ;\n", "")
    with pytest.raises(views.ViewError, match="OBS"):
        views.dress_lef(text, [(0, 0, 1, 1)])


def test_check_lef_passes_a_matching_macro():
    macro = views.read_lef(abstract())
    labels = {"pd": "met4", "iout1": "met4", "vdd": "met4"}
    assert views.check_lef(macro, ["vdd", "iout1", "pd"], (97.97, 161.69), labels) == []


@pytest.mark.parametrize(
    "ports, size, labels, message",
    [
        (PORTS, (97.97, 161.69), {"pd": "met4", "iout1": "met4", "vdd": "met4"}, "differ from the ports"),
        (["vdd", "iout1", "pd"], (97.97, 160.0), {"pd": "met4", "iout1": "met4", "vdd": "met4"}, "size"),
        (["vdd", "iout1", "pd"], (97.97, 161.69), {"pd": "met3", "iout1": "met4", "vdd": "met4"}, "label on met3"),
        (["vdd", "iout1", "pd"], (97.97, 161.69), {"iout1": "met4", "vdd": "met4"}, "no label"),
    ],
)
def test_check_lef_finds_each_mismatch(ports, size, labels, message):
    problems = views.check_lef(views.read_lef(abstract()), ports, size, labels)
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "0 macros"),
        ("MACRO a\n  SIZE 1 BY 1 ;\nEND a\nMACRO b\n  SIZE 1 BY 1 ;\nEND b\n", "2 macros"),
        ("MACRO zebias\n  PIN pd\n  END pd\nEND zebias\n", "no SIZE"),
        ("MACRO zebias\n  SIZE 1 BY 1 ;\n  PIN pd\n    RECT 0 0 1 1 ;\n  END pd\nEND zebias\n", "without a layer"),
        ("MACRO zebias\n  SIZE 1 BY 1 ;\n  PIN pd\n    LAYER met4 ;\n    RECT 0 0 x 1 ;\n  END pd\nEND zebias\n",
         "could not convert"),
        ("MACRO zebias\n  SIZE 1 BY 1 ;\n  PIN pd\n  END pd\nEND zebias\n", "no rectangle"),
    ],
)
def test_read_lef_refuses_a_garbled_abstract(text, message):
    with pytest.raises(views.ViewError, match=message):
        views.read_lef(text)


def test_symbol_keeps_the_subcircuit_order():
    text = views.symbol("zebias", PORTS, "cells/zebias.spice")
    assert views.symbol_pins(text) == PORTS
    assert 'spice_sym_def=".include cells/zebias.spice"' in text


def test_symbol_refuses_a_port_without_a_place():
    with pytest.raises(views.ViewError, match="place"):
        views.symbol("zebias", PORTS + ["vdd"], "cells/zebias.spice")


def test_subckt_ports():
    text = "* top\n.subckt zebias vdd vss iout1 iout2 trim0 trim1 trim2 pd\n.ends zebias\n"
    assert views.subckt_ports(text, "zebias") == PORTS
    with pytest.raises(views.ViewError, match="no .subckt"):
        views.subckt_ports(text, "zebias_core")
