from collections import Counter

import pytest

from casedeck import CASES
from tickbridge import opcheck

TOP = """
.subckt tickbridge VDD VSS INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF
xfront VDD VSS INP INN PD CHOP O1 O2 front
.ends
"""


def devices(case):
    cells = opcheck.subcircuits((CASES / case).read_text() + TOP)
    nets = dict(zip(cells["tickbridge"][0], opcheck.DECK_NETS))
    return list(opcheck.transistors(cells, "tickbridge", ".xdut", nets))


def gated_gates(found):
    """How many switches each logic net gates, by the net's own name."""
    gated = opcheck.switches(found)
    return Counter(opcheck.leaf(nets["g"]) for name, _, nets in found if name in gated)


@pytest.mark.parametrize("case, expected", [
    ("opcheck_schematic.spice", {"chop": 2, "chopb": 6, "chopd": 4, "pd": 2}),
    ("opcheck_flat.spice", {"chop": 2, "chopb": 7, "chopd": 4, "pd": 1}),
])
def test_switches_are_the_logic_gated_devices(case, expected):
    found = devices(case)
    assert gated_gates(found) == expected
    # the current sources on the line that PD pulls low, and the loads, are not switches
    gated, idle = opcheck.switches(found), opcheck.dummies(found)
    kept = [nets for name, _, nets in found if name not in gated | idle]
    assert sorted(opcheck.leaf(nets["g"]) for nets in kept) == ["bias", "bias", "in1", "in2"]
    assert len(idle) == (case == "opcheck_flat.spice")


@pytest.mark.parametrize("case", ["opcheck_schematic.spice", "opcheck_flat.spice"])
def test_chopper_gates_by_letter(case):
    found = devices(case)
    kinds = {name: kind for name, kind, _ in found}
    gates = opcheck.chopper_gates(found)
    assert sorted(gates) == list("abcd")
    for names in gates.values():
        assert {kinds[name] for name in names} == {"n", "p"}
    # gate a joins INP to in1, and in the flat netlist its nmos is drawn as two fingers
    assert len(gates["a"]) == (2 if case == "opcheck_schematic.spice" else 3)


def test_chopper_resistance_adds_fingers():
    found = devices("opcheck_flat.spice")
    conductance = {name: 1e-3 for name, _, _ in found}
    values = {chop: {f"@{name}[gds]": value for name, value in conductance.items()} for chop in opcheck.PHASES}
    resistance = opcheck.chopper_resistance(values, found)
    assert resistance[(0, "a")] == pytest.approx(1e3 / 3)
    assert resistance[(1, "c")] == pytest.approx(1e3 / 2)


def test_gate_without_its_pmos_fails():
    text = (CASES / "opcheck_schematic.spice").read_text().replace(
        "XPC INP CHOPB IN2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35\n", "")
    cells = opcheck.subcircuits(text + TOP)
    found = list(opcheck.transistors(cells, "tickbridge", ".xdut", dict(zip(cells["tickbridge"][0], opcheck.DECK_NETS))))
    with pytest.raises(SystemExit):
        opcheck.chopper_resistance({0: {}, 1: {}}, found)


def test_inverter_needs_both_halves():
    # with its pmos gone, CHOPB is no inverter output, so the gates it drives are not counted as switches
    text = (CASES / "opcheck_schematic.spice").read_text().replace(
        "XIP CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15\n", "")
    cells = opcheck.subcircuits(text + TOP)
    found = list(opcheck.transistors(cells, "tickbridge", ".xdut", dict(zip(cells["tickbridge"][0], opcheck.DECK_NETS))))
    gated = opcheck.switches(found)
    assert not any(opcheck.leaf(nets["g"]) in ("chopb", "chopd") for name, _, nets in found if name in gated)
