"""Writes doc/datasheet.rst and its plots from the last sign-off run of the front end."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, post, rawfile  # noqa: E402
from .table import ConfigError, configuration, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tickbridge.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# paths whose uncommitted changes bear on a run, the generator itself left out
SOURCES = ("spice", "benches", "signoff", "layout", "tickbridge", "rtl", "tb", "flow",
           ":(exclude)tickbridge/datasheet.py")

# what the command benches of the sequencer simulate in place of a netlist
LOGIC_BENCHES = {"chopseq_bench": "RTL and model", "chopseq_flow": "routed"}

# loop name in the loop bench, op-amp, row of its phase margin
LOOPS = (("in1_32", "in1", "pm_in1"), ("in2_32", "in2", "pm_in2"),
         ("diff", "diffamp", "pm_diff"), ("vref", "the VREF buffer", "pm_vref"))

LAYOUTS = (
    ("tickbridge", "The macro: inamp below a channel of met5 tracks, and bias, vref, diffamp and the output "
                   "filter above it."),
    ("inamp", "inamp: the string of 64 segments in order in one row with dummies, in1 and in2 mirrored about "
              "its axis, each input pair and pmos load in common centroid."),
    ("diffamp", "diffamp: its four gain resistors and two shunts in a common-centroid row with dummies."),
    ("vref", "vref: the divider in one row with dummies, the 8 pF beside it, the buffer on the right."),
    ("bias", "bias: the nmos mirror units interdigitated in one row with dummies, the filter capacitors "
             "on their own return rails."),
    ("outfilt", "outfilt: the four RF segments in one row with dummies, CD and CG in stacked MIM sites beside "
                "them."),
)
# label and line style of each of the psr bench's output levels, by figure suffix
LEVEL_STYLES = {"": ("balanced", "-"), "_high": ("+0.5 V", "--"), "_low": ("-0.5 V", ":")}

RECORD_ARRAYS = (("frequency_hz", "supply_gain_db", "supply_phase_deg"), ("noise_frequency_hz", "noise_density_nv"))
RECORD_NUMBERS = ("supply_gain_1m_db", "transistor_supply_gain_1m_db", "delta_db")

# each figure read again from a raw file must give the run's own value, to the digits it is printed
# with. noise is relative, because ngspice integrates the density its own way (0.07 % apart at tt).
AGREEMENT = {"supply_gain_1m": 0.01, "noise": 0.01, "pm_in1": 0.1, "pm_in2": 0.1, "pm_diff": 0.1,
             "pm_vref": 0.1, "settling": 0.01}

NAMES = {
    "supply_gain_1m": "Supply gain at 1 MHz, (OUT - VREF) / VDD",
    "supply_gain_1m_stretch": "Supply gain at 1 MHz, (OUT - VREF) / VDD",
    "psrr_1k": "Input-referred PSRR at 1 kHz",
    "gain_error": "Gain error at gain 32, untrimmed",
    "noise": "Input noise, 10 Hz to 10 kHz, rms",
    "pm_in1": "Phase margin of in1, gain 32",
    "pm_in2": "Phase margin of in2, gain 32",
    "pm_in1_gain8": "Phase margin of in1, gain 8",
    "pm_in2_gain8": "Phase margin of in2, gain 8",
    "pm_diff": "Phase margin of diffamp with the output filter and the ADC load",
    "pm_vref": "Phase margin of the VREF buffer",
    "pm_pair_common": "Phase margin of in1 and in2 in common mode, gain 32",
    "pm_pair_differential": "Phase margin of in1 and in2 in differential mode, gain 32",
    "pm_pair_common_gain8": "Phase margin of in1 and in2 in common mode, gain 8",
    "pm_pair_differential_gain8": "Phase margin of in1 and in2 in differential mode, gain 8",
    "settling": "Settling to 0.1 % of a 0.5 V output step, ADC switch in hold",
    "supply_current": "Supply current, bridge excluded",
    "main_typical": "Gain error at gain 32 from ADC samples, aggressor on",
    "main": "Gain error at gain 32 from ADC samples, aggressor on",
    "main_supply_gain_1m": "Supply gain at 1 MHz from ADC samples, aggressor on",
    "mode_recovery": "Recovery after power-up and after each select change, OUT - VREF near 0.1 V at gain 32",
    "mode_recovery_full_scale": "Recovery after a change between gains 8 and 32, OUT - VREF at +0.5 or -0.5 V "
                                "at gain 32",
    "mode_gain_error_00": "Gain error at select code 00 (gain 8)",
    "mode_gain_error_01": "Gain error at select code 01 (gain 32)",
    "mode_gain_error_10": "Gain error at select code 10 (gain 8)",
    "mode_gain_error_11": "Gain error at select code 11 (gain 32)",
    "model_agreement": "Model minus transistors, supply gain at 1 MHz, magnitude",
    "model_supply_gain_1m": "Supply gain at 1 MHz from the model",
    "offset": "Input offset before trim, mean and 3 sigma",
    "headroom": "Least Vds - Vdsat, switches excepted",
    "swing_high": "Highest OUT - VREF within 1 % of the small-signal gain",
    "swing_low": "Lowest OUT - VREF within 1 % of the small-signal gain",
    "chopper_gate_resistance": "On resistance of each closed chopper gate",
    "chopper_path_1m_mismatch": "Chopper path at 1 MHz over mismatch, (OUT - VREF) / VDD",
    "pd_current_typical": "VDD current in power-down, reference off, typical corner",
    "pd_current": "VDD current in power-down, reference off",
    "wake_up": "Wake-up, PD falling to OUT - VREF within 0.1 % of 0.5 V",
    "pd_sequence_recovery": "Recovery after PD pulses across CHOP and select changes",
    "chop_residual_offset": "Chopped residual offset, (D0 - D1)/2 at zero input, aggressor on",
    "chop_residual_offset_mean": "Chopped residual offset, mean over mismatch",
    "chop_residual_offset_3sigma": "Chopped residual offset, mean and 3 sigma over mismatch",
    "chop_residual_floor": "Numerical floor of the residual offset, CHOP held",
    "chop_gain_error": "Chopped gain error at gain 32",
    "t_chop": "t_chop, OUT - VREF within 0.01 % of a 1 V step after a CHOP toggle",
    "chop_supply_gain_1m": "Chopped supply gain at 1 MHz, pairs not locked to the ripple",
    "chopseq_bench_failures": "Sequencer testbench on the real-number model, failed cases",
    "chopseq_setup_slack_slow": "Sequencer setup slack at 32 MHz, slow corner, 5 % derate",
    "chopseq_hold_slack_slow": "Sequencer hold slack, slow corner, 5 % derate",
    "chopseq_setup_slack_fast": "Sequencer setup slack at 32 MHz, fast corner, 5 % derate",
    "chopseq_hold_slack_fast": "Sequencer hold slack, fast corner, 5 % derate",
    "chopseq_drc_violations": "Sequencer routing DRC violations",
    "chopseq_antenna_violations": "Sequencer antenna violations",
    "chopseq_cell_area": "Sequencer standard-cell area after synthesis",
    "chopseq_core_area": "Sequencer core area after the flow",
    "cosim_result_mismatch": "Co-simulated result against the sum of the run's ADC codes",
    "cosim_offset_mismatch": "Co-simulated offset against the sum of the run's ADC codes",
    "cosim_code_mismatches": "Co-simulated ADC codes not within half a code of the held voltage",
    "cosim_spacing_mismatches": "Co-simulated D0 and D1 not a whole number of ripple periods apart",
    "cosim_samples": "Co-simulated ADC samples in two pairs",
    "cosim_gain_error": "Co-simulated chopped gain error at gain 32, aggressor on",
}
for _where, _words in (("pins", "at the pins"), ("adc", "at the ADC's sampling capacitors")):
    for _level, _state in (("", "bridge balanced"), ("_high", "OUT - VREF at +0.5 V"),
                           ("_low", "OUT - VREF at -0.5 V")):
        NAMES[f"supply_gain_hf_{_where}{_level}"] = f"Highest supply gain, 1 to 100 MHz, {_words}, {_state}"
        NAMES[f"supply_gain_hf_{_where}{_level}_mismatch"] = (f"Highest supply gain, 1 to 100 MHz, {_words}, "
                                                              f"{_state}, over mismatch")

DIAGRAM = """\
 VDD ─┬─ bridge ─┬─ INP ─▶ in1 (opamp_n) ─── O1 ──┬──────────────┬─▶ diffamp (opamp_p) ─ OUT_I ── RF ──┬─▶ OUT ─▶ ADC
      │          │             ▲ FB1              │   gainnet    │        ▲ REF                        │
      │          │             └── gates ◀── taps ┤  64 x 1.25k  │        │                           CD
      │          │             ┌── gates ◀── taps ┤  SEL32       │        │                            │
      │          └─ INN ─▶ in2 (opamp_n) ─── O2 ──┴──────────────┴─▶      │                            │
      │                                                                   │                            │
      └─ 400k ─┬─ 400k ─ VSS, 8 pF ─▶ vref buffer (opamp_vref) ─ VREF_I ──┴────────────────────── RF ──┴─▶ VREF ─▶ ADC
 IBIAS ─▶ bias ─▶ one tail line for in1 and in2, sunk currents for diffamp and the vref buffer
                                                       outfilt: RF, CD, and CG from OUT and from VREF to VSS"""

PINS = (
    ("VDD, VSS", "supply", "1.62 to 1.98 V, -40 to 85 C"),
    ("INP, INN", "input", "bridge outputs near VDD/2, 500 Ohm source each"),
    ("IBIAS", "input", "10 uA sunk by the front end from the SoC reference"),
    ("SEL32", "input", "gain select, 1.8 V CMOS, high for gain 32"),
    ("SEL8", "input", "not decoded, because SEL32 takes priority"),
    ("PD", "input", "power-down, 1.8 V CMOS, high turns every current of the front end off"),
    ("CHOP", "input", "input polarity, 1.8 V CMOS, low passes INP to in1 and INN to in2, high swaps them"),
    ("OUT", "output", "VREF + gain (INP - INN) through the output filter, load at most one sampling switch "
                      "and 2 pF"),
    ("VREF", "output", "VDD/2, the ADC mid-scale, through the output filter, load at most one sampling switch "
                       "and 2 pF with no external decoupling"),
)

CODES = (("00", "low", "low", "8"), ("01", "low", "high", "32"),
         ("10", "high", "low", "8"), ("11", "high", "high", "32"))

DESIGN = (
    "Tick-Bridge is a resistive-bridge sensor front end on SKY130. It reads a strain or pressure bridge "
    "that is excited ratiometrically from VDD and drives the sampling ADC of a sub-GHz sensor-radio SoC, "
    "whose modem and PA logic share its 1.8 V supply. The front end is a three-op-amp instrumentation "
    "amplifier with a gain of 8 or 32, and its output is OUT - VREF, where VREF sits at VDD/2 as the ADC "
    "mid-scale. Its main figure is the rejection of supply ripple at 1 MHz. Half of that ripple also "
    "arrives as input common mode, because the bridge hangs from the same supply.",

    "The input amplifiers in1 and in2 are two-stage op-amps with nfet_01v8_lvt input pairs. Their feedback "
    "taps come from one string of 64 equal res_high_po segments between O1 and O2, and the select gates sit "
    "between the taps and the op-amp inputs, where no current flows. The difference amplifier (diffamp) and "
    "the VREF buffer use an op-amp with a pfet_01v8_lvt input pair and an NMOS second stage, so their Miller "
    "capacitors couple to ground and not to VDD. Every op-amp is a two-stage Miller design with a nulling "
    "resistor and a cap_mim_m3_1 capacitor. The VREF divider is two 400 kOhm halves of res_high_po, "
    "filtered by 8 pF, and every current derives from IBIAS. A chopper of four transmission gates sits "
    "between the input pins and in1 and in2, and power-down switches in the bias block and the VREF "
    "divider turn the front end off. diffamp and the VREF buffer close their loops at OUT_I and VREF_I "
    "ahead of a passive output filter (outfilt), 3 kOhm in each line with 20.4 pF across OUT and VREF and "
    "13.6 pF from each to VSS, which drives the pins and holds the supply gain under -30 dB up to 100 MHz.",

    "Every block is drawn: bias, inamp (the chopper, in1, in2 and the gain network), vref, diffamp and "
    "outfilt, each by its own script under layout/ on units from the kit's Magic generators, and each is "
    "extracted by Magic (capacitance only). Every testbench of the front end simulates the five "
    "extractions. The macro (layout/macro.py) places the five cells, wires them on met4 and met5 and brings "
    "every pin out on met5 at its left and right edges, and Magic writes its LEF.",
)


MODES = (
    "PD high turns every current of the front end off. The bias block pulls its NMOS lines to VSS and its "
    "PMOS lines to VDD, and the VREF divider is opened at its VDD end. OUT and VREF are not driven in "
    "power-down, so the ADC must not sample them, and the SoC's reference is expected to be off. After PD "
    "falls, OUT - VREF settles within the wake-up time given in the electrical characteristics.",

    "CHOP swaps INP and INN ahead of in1 and in2 (global chop). With D0 an ADC sample taken with CHOP low "
    "and D1 one taken with CHOP high, (D0 - D1)/2 is the gain times INP - INN and the offsets of every "
    "op-amp cancel, while (D0 + D1)/2 is the offset itself. The sequencer below toggles CHOP, waits t_chop, "
    "takes each sample, and spaces D0 and D1 by a whole number of ripple periods by timing both from the "
    "clock that makes the ripple, so that the ripple cancels in the difference as well.",
)

SEQUENCER = (
    "The global-chop sequencer (chopseq, rtl/chopseq.sv) is synthesisable logic for the SoC's clock "
    "domain, placed beside the front end and clocked by the clock that makes the ripple. On a rising edge "
    "of start it latches its configuration, lowers PD, waits for wake-up, and takes N pairs of ADC "
    "samples, toggling CHOP between the two samples of each pair. The pairs alternate their order (D0 D1, "
    "then D1 D0), so a drift that is linear in time cancels over each two pairs. PD rises after the last "
    "sample, and done rises once result and offset hold their sums.",

    "Every CHOP edge, every adc_start and the fall of PD land on the same phase of the ripple period, "
    "at the end of the fourth cycle of a period counted from start, so D0 and D1 are always a whole "
    "number of ripple periods apart. Each wait lasts its count of periods and at least 640 clock "
    "cycles, 20 us at 32 MHz. A configuration with N of 0 or above 255, a period of 3 cycles or fewer, or a wait or "
    "wake-up shorter than 640 cycles is refused with error asserted and PD left high, and an ADC that "
    "answers no adc_start within 256 cycles abandons the measurement the same way.",
)

SEQUENCER_PORTS = (
    ("clk, rst_n", "input", "the SoC clock that makes the ripple, asynchronous reset low"),
    ("start", "input", "a rising edge starts one measurement, ignored while one runs"),
    ("cfg_period[7:0]", "input", "clock cycles a ripple period, 4 to 255"),
    ("cfg_wait[7:0]", "input", "t_chop in ripple periods"),
    ("cfg_wake[7:0]", "input", "wake-up wait after PD falls, in ripple periods"),
    ("cfg_pairs[8:0]", "input", "N, the number of pairs, 1 to 255"),
    ("adc_valid, adc_data[15:0]", "input", "the ADC's conversion done and its two's complement code"),
    ("pd, chop", "output", "to the front end's PD and CHOP pins"),
    ("adc_start", "output", "one-cycle strobe, sample now"),
    ("result[25:0]", "output", "sum over the N pairs of (D0 - D1)/2, two's complement with one fractional bit"),
    ("offset[25:0]", "output", "sum over the N pairs of (D0 + D1)/2, in the same format"),
    ("done, error", "output", "sums ready, measurement refused or abandoned, each held until the next start"),
)


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    corners: list
    samples: int
    statistic: str
    stretch: bool
    own: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def title(self):
        return NAMES.get(self.name, self.about)


@dataclass
class Line:
    rows: list
    typical: float | None
    corner_worst: tuple | None
    mismatch_worst: tuple | None
    status: str
    reasons: list
    netlist: str


# configuration

def read_config(path):
    """Corners and rows of a configuration and the files that it includes."""
    try:
        corners, specs = configuration(path, ROOT)
    except ConfigError as error:
        raise DatasheetError(str(error)) from None
    names = [corner["name"] for corner in corners]
    rows = []
    for spec in specs:
        given = spec.get("corners")
        if given is None:
            given = ["tt"] if spec.get("samples") else names
        rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                        about=spec.get("about", spec["name"]), low=spec.get("min"), high=spec.get("max"),
                        corners=list(given), samples=spec.get("samples", 0),
                        statistic=spec.get("statistic", ""), stretch=spec.get("stretch", False),
                        own=spec["own"]))
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no corner or no row")
    return corners, rows


def read_pending(path):
    found = {}
    if not Path(path).exists():
        return found
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


# run

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: no sign-off run to read") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict) or any(key not in report for key in ("verdict", "checks", "inputs")):
        raise DatasheetError(f"{path} lacks its verdict, checks or inputs")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}, which is no whole run")
    if "spec" not in report["checks"] or not isinstance(report["inputs"], dict):
        raise DatasheetError(f"{path} has no spec check or no list of inputs")
    return report


def read_values(path):
    """Values by row name, each a list of (where, value, unit), from a run's values.csv."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}, line {number}: garbled line {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {line[2]!r} is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {line[2]} is not finite")
        values.setdefault(line[0], []).append((line[1], value, line[3]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


def run_commit(report):
    """Commit of the work tree, and its changes, once the run is shown to have read this tree.

    The report lists the decks, netlists and layout that the run read, by hash.
    """
    stale = []
    for name, digest in sorted(report["inputs"].items()):
        path = ROOT / os.path.normpath(name)
        if not path.is_file():
            stale.append(f"{name} is missing")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(f"{name} differs")
    if stale:
        raise DatasheetError("the run read other files than the work tree holds ("
                             + "; ".join(stale) + "), so run signoff again (make signoff)")
    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = sorted(line[3:] for line in git("status", "--porcelain", "--", *SOURCES).splitlines())
    return commit, changes


def netlist_kind(folder):
    """'extracted' when a run simulated every cell from its extracted layout, 'schematic' when it
    simulated none, and 'extracted and schematic' when it mixed them."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the netlist of that run can't be told")
    text = path.read_text()
    extracted = set(re.findall(r"^\* (\w+), extracted by ", text, re.M))
    cells = set(re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I))
    if not extracted:
        return "schematic"
    return "extracted" if cells <= extracted else "extracted and schematic"


def bench_netlist(run, bench):
    if bench == "model":
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        return ""
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of bench {bench} mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


# rows

def margin(value, low, high):
    """Distance of value inside its limits, negative outside."""
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        raise DatasheetError("a row without limits has no worst value")
    return min(sides)


def worst(values, low, high):
    """(where, value) nearest its limits or furthest beyond them.

    The pairs are taken in name order, so the answer does not depend on the
    order of the rows, and a tie goes to the first name.
    """
    if not values:
        raise DatasheetError("no values to take the worst of")
    return min(sorted(values), key=lambda item: margin(item[1], low, high))


def within(value, row):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def expected_places(row):
    if not row.samples:
        return set(row.corners)
    if row.statistic:
        return None
    return {f"{corner} sample {number}" for corner in row.corners for number in range(1, row.samples + 1)}


def row_values(row, values):
    found = values.get(row.name, [])
    if not found:
        return []
    units = {unit for _, _, unit in found}
    if row.unit and units != {row.unit}:
        raise DatasheetError(f"row {row.name} is in {', '.join(sorted(units))} in the run, not {row.unit}")
    places = [where for where, _, _ in found]
    expected = expected_places(row)
    if expected is not None and (len(places) != len(set(places)) or set(places) != expected):
        missing, extra = sorted(expected - set(places)), sorted(set(places) - expected)
        raise DatasheetError(f"row {row.name} in the run does not match the configuration "
                             f"(missing {missing or 'none'}, extra {extra or 'none'}): run signoff again")
    return [(where, value) for where, value, _ in found]


def group_rows(rows):
    """Rows that hold one figure to one limit, the corners and the mismatch rows together."""
    groups = {}
    for row in rows:
        groups.setdefault((row.figure, row.low, row.high, row.stretch), []).append(row)
    ordered = list(groups.values())
    return [group for group in ordered if not group[0].stretch] + [group for group in ordered if group[0].stretch]


def judge(group, values, items, pending, config_name, run):
    reasons = []
    corner_values, mismatch_values, statuses = [], [], []
    for row in group:
        found = row_values(row, values)
        (mismatch_values if row.samples else corner_values).extend(found)
        item = items.get(row.name)
        if not row.stretch and item is None:
            raise DatasheetError(f"the run's report judges no row {row.name}")
        met = bool(found) and all(within(value, row) for _, value in found)
        if item is not None and item.get("status") == "pass" and not met:
            raise DatasheetError(f"the report passes row {row.name}, but its values in values.csv do not")
        if item is not None and item.get("status") != "pass":
            met = False
        status = "met" if met else "unmet" if found else "not measured"
        statuses.append(status)
        if status != "met":
            reason = (pending.get(f"{config_name}:spec:{row.name}") or pending.get(row.name)
                      or (item or {}).get("pending") or (item or {}).get("text")
                      or "a stretch row, which gates nothing")
            words = (item or {}).get("text") if status == "not measured" and item else None
            reasons.append((row.name, status, words, reason))

    status = "unmet" if "unmet" in statuses else "not measured" if "not measured" in statuses else "met"
    first = group[0]
    typical = [value for where, value in corner_values if where == "tt"]
    return Line(
        rows=group,
        typical=worst([("tt", value) for value in typical], first.low, first.high)[1] if typical else None,
        corner_worst=worst(corner_values, first.low, first.high) if corner_values else None,
        mismatch_worst=worst(mismatch_values, first.low, first.high) if mismatch_values else None,
        status=status + " (stretch)" * first.stretch,
        reasons=reasons,
        netlist=bench_netlist(run, first.bench),
    )


def corner_value(values, name, corner):
    for where, value, _ in values.get(name, []):
        if where == corner:
            return value
    raise DatasheetError(f"values.csv has no value of row {name} at {corner}")


def agree(values, name, corner, measured, path):
    expected = corner_value(values, name, corner)
    tolerance = AGREEMENT[name]
    if name == "noise":
        tolerance *= abs(expected)
    if abs(measured - expected) > tolerance:
        raise DatasheetError(f"{path} gives {measured:.5g} for row {name} at {corner}, the run {expected:.5g}: "
                             "the file belongs to another run")


# raw files and model records

def read_plot(folder, name, vectors):
    path = Path(folder) / name
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        plots = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise DatasheetError(str(error)) from None
    if len(plots) != 1:
        raise DatasheetError(f"{path}: {len(plots)} plots, expected 1")
    missing = [vector for vector in vectors if vector not in plots[0]]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return plots[0]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_model_record(path, corner):
    """Curves and 1 MHz figures that the model bench left at one corner, checked for sense."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the model bench left no record at {corner}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path} holds no record")
    if record.get("corner") != corner or record.get("source") != "model":
        raise DatasheetError(f"{path} is a record of {record.get('source')!r} at {record.get('corner')!r}, "
                             f"not of the model at {corner}")

    for key in RECORD_NUMBERS:
        if not is_number(record.get(key)):
            raise DatasheetError(f"{path}: {key} is {record.get(key)!r}, not a number")
    arrays = {}
    for keys in RECORD_ARRAYS:
        for key in keys:
            value = record.get(key)
            if not isinstance(value, list) or len(value) < 2 or not all(is_number(item) for item in value):
                raise DatasheetError(f"{path}: {key} is not a list of two numbers or more")
            arrays[key] = np.array(value, dtype=float)
        if len({len(arrays[key]) for key in keys}) != 1:
            raise DatasheetError(f"{path}: {', '.join(keys)} differ in length")
    for key in ("frequency_hz", "noise_frequency_hz"):
        if arrays[key][0] <= 0 or np.any(np.diff(arrays[key]) <= 0):
            raise DatasheetError(f"{path}: {key} must be positive and rising")
    if np.any(arrays["noise_density_nv"] <= 0):
        raise DatasheetError(f"{path}: noise_density_nv must be positive")

    model, transistors = record["supply_gain_1m_db"], record["transistor_supply_gain_1m_db"]
    if abs(abs(record["delta_db"]) - abs(model - transistors)) > 0.01:
        raise DatasheetError(f"{path}: delta_db {record['delta_db']} is not the model's {model} dB "
                             f"less the transistors' {transistors} dB")
    frequency = arrays["frequency_hz"]
    if not frequency[0] <= 1e6 <= frequency[-1]:
        raise DatasheetError(f"{path}: the supply curve does not reach 1 MHz")
    # half a dB allows for a coarse grid near a pole, and still catches a curve in other units
    curve = float(np.interp(6.0, np.log10(frequency), arrays["supply_gain_db"]))
    if abs(curve - model) > 0.5:
        raise DatasheetError(f"{path}: the supply curve gives {curve:.2f} dB at 1 MHz, supply_gain_1m_db {model}")
    return record | arrays


# plots

def new_figure(panels=1, height=3.5):
    figure, axes = plt.subplots(panels, 1, figsize=(6, height), dpi=100, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, axes, source):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(which="both", labelsize=7)
    crowded = len(axes[0].get_lines()) > 12
    axes[0].legend(fontsize=6 if crowded else 7, ncol=3 if crowded else 2)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": "tickbridge/datasheet.py", "Source": source})
    plt.close(figure)
    return buffer.getvalue()


def colour(index):
    return plt.get_cmap("tab10")(index % 10)


def check_records(records, values):
    """Each model record must compare with this run's transistors and give its model_agreement row."""
    for corner, record in records.items():
        transistors = corner_value(values, "supply_gain_1m", corner)
        if abs(record["transistor_supply_gain_1m_db"] - transistors) > 0.1:
            raise DatasheetError(f"the model record at {corner} compares with "
                                 f"{record['transistor_supply_gain_1m_db']} dB of transistors, "
                                 f"the psr run of this sign-off gives {transistors} dB")
        if values.get("model_agreement"):
            printed = corner_value(values, "model_agreement", corner)
            if abs(abs(printed) - abs(record["delta_db"])) > 0.05:
                raise DatasheetError(f"the model record at {corner} gives {record['delta_db']} dB, "
                                     f"the row model_agreement {printed} dB")


def supply_plot(run, corners, values, records, limit, source):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        folder = run_folder(run, "psr", corner)
        plot = read_plot(folder, "psr_supply.raw", ("v(out)", "v(vref)", "v(vdd)"))
        gain = (plot["v(out)"] - plot["v(vref)"]) / plot["v(vdd)"]
        agree(values, "supply_gain_1m", corner, measure.db(measure.gain_at(plot.scale, gain, 1e6)),
              folder / "psr_supply.raw")
        axis.semilogx(plot.scale, measure.db(gain), color=colour(index), linewidth=1, label=f"{corner}")
        axis.semilogx(records[corner]["frequency_hz"], records[corner]["supply_gain_db"], color=colour(index),
                      linewidth=1, linestyle="--", label=f"{corner}, model")
    axis.plot([1e6], [limit], marker="v", color="black", linestyle="none", label="limit at 1 MHz")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("(OUT - VREF) / VDD (dB)", fontsize=8)
    return finish(figure, [axis], source)


def levels_plot(run, corners, limit, source):
    """Supply gain at the pins and at the ADC's capacitors, 100 kHz to 100 MHz, at the three levels."""
    figure, axes = new_figure(2, height=5.5)
    for index, corner in enumerate(corners):
        folder = run_folder(run, "psr", corner)
        for suffix, name in post.LEVELS:
            level, style = LEVEL_STYLES[suffix]
            plot = read_plot(folder, name, ("v(out)", "v(vref)", "v(adco)", "v(adcr)", "v(vdd)"))
            band = plot.scale >= 1e5 * (1 - 1e-9)
            for axis, (plus, minus) in zip(axes, (("v(out)", "v(vref)"), ("v(adco)", "v(adcr)"))):
                gain = (plot[plus] - plot[minus]) / plot["v(vdd)"]
                axis.semilogx(plot.scale[band], measure.db(gain[band]), color=colour(index), linewidth=1,
                              linestyle=style, label=f"{corner}, {level}" if axis is axes[0] else None)
    for axis, where in zip(axes, ("pins", "ADC capacitors")):
        axis.plot([1e6, 1e8], [limit, limit], color="black", linewidth=1.5)
        axis.set_ylabel(f"at the {where} (dB)", fontsize=8)
    axes[-1].set_xlabel("frequency (Hz)", fontsize=8)
    return finish(figure, axes, source)


def noise_plot(run, corners, values, records, source):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        folder = run_folder(run, "noise", corner)
        plot = read_plot(folder, "noise_density.raw", ("inoise_spectrum",))
        density = np.abs(plot["inoise_spectrum"])

        # the band is the whole sweep, 10 Hz to 10 kHz, as ngspice integrates it for the row
        try:
            total = measure.integrated_noise(plot.scale, density, plot.scale[0], plot.scale[-1]) * 1e6
        except measure.MeasureError as error:
            raise DatasheetError(f"{folder / 'noise_density.raw'}: {error}") from None
        agree(values, "noise", corner, total, folder / "noise_density.raw")
        axis.loglog(plot.scale, density * 1e9, color=colour(index), linewidth=1,
                    label=f"{corner}, {corner_value(values, 'noise', corner):.2f} uVrms")
        axis.loglog(records[corner]["noise_frequency_hz"], records[corner]["noise_density_nv"], color=colour(index),
                    linewidth=1, linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("input noise (nV/sqrt(Hz))", fontsize=8)
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    return finish(figure, [axis], source)


def loop_plot(run, corners, values, name, row, source):
    figure, (level, angle) = new_figure(2, 4.5)
    for index, corner in enumerate(corners):
        folder = run_folder(run, "loop", corner)
        try:
            frequency, loop = post.loop_gain(name, folder)
            margin_deg, _ = measure.phase_margin(frequency, loop)
        except (OSError, KeyError, rawfile.RawFileError, measure.MeasureError, SystemExit) as error:
            raise DatasheetError(f"{folder}: loop {name}: {error}") from None
        agree(values, row, corner, margin_deg, folder / f"loop_{name}_v.raw")

        # the phase is unwrapped from the lowest frequency, as phase_margin reads it
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.ceil((phase[0] - 90) / 360)
        level.semilogx(frequency, measure.db(loop), color=colour(index), linewidth=1,
                       label=f"{corner}, {margin_deg:.1f} deg")
        angle.semilogx(frequency, phase, color=colour(index), linewidth=1)
    angle.axhline(-180, color="black", linewidth=0.6)
    level.axhline(0, color="black", linewidth=0.6)
    level.set_ylabel("loop gain (dB)", fontsize=8)
    angle.set_ylabel("phase (deg)", fontsize=8)
    angle.set_xlabel("frequency (Hz)", fontsize=8)
    return finish(figure, [level, angle], source)


def step_plot(run, corners, values, source):
    edge = 2e-6
    figure, (output, error) = new_figure(2, 4.5)
    for index, corner in enumerate(corners):
        folder = run_folder(run, "step", corner)
        plot = read_plot(folder, "step_diff.raw", ("v(out)", "v(vref)"))
        time, out = plot.scale, plot["v(out)"] - plot["v(vref)"]
        try:
            final = post.window(time, out, time[-1] - 0.5e-6, time[-1])
            settle = measure.settling_time(time, out, edge, final, post.BAND) * 1e6
        except (measure.MeasureError, SystemExit) as failure:
            raise DatasheetError(f"{folder / 'step_diff.raw'}: {failure}") from None
        agree(values, "settling", corner, settle, folder / "step_diff.raw")
        output.plot(time * 1e6, out, color=colour(index), linewidth=1, label=f"{corner}, {settle:.2f} us")
        error.plot(time * 1e6, (out - final) * 1e3, color=colour(index), linewidth=1)
    for bound in (-post.BAND, post.BAND):
        error.axhline(bound * 1e3, color="black", linewidth=0.6, linestyle=":")
    error.set_ylim(-2, 2)
    output.set_ylabel("OUT - VREF (V)", fontsize=8)
    error.set_ylabel("from final (mV)", fontsize=8)
    error.set_xlabel("time (us)", fontsize=8)
    return finish(figure, [output, error], source)


def endpoint_deviation(x, y, low, high):
    """The nonlinearity curve, closed at its ends where the deviation is zero by definition."""
    level, deviation = measure.endpoint_deviation(x, y, low, high)
    return np.concatenate(([low], level, [high])), np.concatenate(([0.0], deviation, [0.0]))


def nonlinearity_plot(run, corners, source):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        path = run_folder(run, "swing", corner) / "gain32_sweep.raw"
        plot = read_plot(path.parent, path.name, ("v(out)", "v(vref)", "v(inp)", "v(inn)"))
        differential, out = plot["v(inp)"] - plot["v(inn)"], plot["v(out)"] - plot["v(vref)"]
        try:
            peak = measure.endpoint_nonlinearity(differential, out, -post.STEP, post.STEP)
            level, deviation = endpoint_deviation(differential, out, -post.STEP, post.STEP)
        except measure.MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        axis.plot(level, deviation * 100, color=colour(index), linewidth=1, label=f"{corner}, {peak * 100:.3f} %")
    axis.set_xlabel("OUT - VREF (V)", fontsize=8)
    axis.set_ylabel("deviation (% of 1 V)", fontsize=8)
    return finish(figure, [axis], source)


# document

def paragraph(text):
    return textwrap.fill(text, 100, break_on_hyphens=False) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else ".."))
    return "\n".join(lines) + "\n"


def sentence(text):
    text = text.strip()
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def number(value):
    # whole figures of five digits or more, such as areas, are printed without an exponent
    text = f"{value:.4g}"
    return f"{value:.0f}" if "e+" in text else text


def limit_words(row):
    if row.low is not None and row.high is not None:
        words = f"{number(row.low)} to {number(row.high)}"
    elif row.high is not None:
        words = f"max {number(row.high)}"
    else:
        words = f"min {number(row.low)}"
    return words + " (own)" * row.own + " (stretch)" * row.stretch


def place(pair):
    return f"{number(pair[1])} ({pair[0]})" if pair else ""


def corner_words(corner):
    passives = corner.get("res", "typical")
    words = "typical resistors and capacitors" if passives == "typical" else f"resistors and capacitors {passives}"
    return [f"``{corner['name']}``", corner.get("process", ""), f"{corner.get('vdd', '')} V",
            f"{corner.get('temp', '')} C", words]


def figure_block(name, alt, caption):
    return f".. figure:: datasheet/{name}\n   :alt: {alt}\n\n" + textwrap.indent(paragraph(caption), "   ")


def document(config_path, corners, lines, report, commit, changes, figures, run):
    command = f"signoff run {config_path}"
    parts = [".. generated by tickbridge/datasheet.py (make datasheet), not edited by hand\n",
             heading("Tick-Bridge datasheet", "="), *[paragraph(text) for text in DESIGN]]

    parts.append(heading("Block diagram", "-"))
    parts.append(".. code-block:: text\n\n" + textwrap.indent(DIAGRAM, "   ") + "\n")

    parts.append(heading("Pins", "-"))
    parts.append(list_table(("pin", "direction", "description"), PINS, (14, 12, 74)))

    parts.append(heading("Gain select", "-"))
    parts.append(paragraph("The gain is set by SEL32 alone, because SEL32 takes priority in the select decode "
                           "of the gain network. Codes are written SEL8 first. The gain error at each code is a "
                           "row of the electrical characteristics."))
    parts.append(paragraph("After SEL32 changes, OUT - VREF settles to 0.5 mV of its new value (0.1 % of "
                           "0.5 V) in a time that grows with its step. The SoC should wait the recovery at full "
                           "scale of the electrical characteristics after a change of gain. The row of power-up "
                           "and each select change, with its shorter time, is measured with OUT - VREF near 0.1 V "
                           "at gain 32."))
    parts.append(list_table(("code", "SEL8", "SEL32", "gain"), CODES, (10, 10, 10, 10)))

    parts.append(heading("Power-down and chopped input", "-"))
    parts.extend(paragraph(text) for text in MODES)

    parts.append(heading("Global-chop sequencer", "-"))
    parts.extend(paragraph(text) for text in SEQUENCER)
    parts.append(list_table(("port", "direction", "description"), SEQUENCER_PORTS, (24, 10, 66)))

    parts.append(heading("Corners", "-"))
    parts.append(paragraph("Every row holds at each corner below unless it names its own. Mismatch rows run "
                           "fixed-seed samples at the corners that they name."))
    parts.append(list_table(("corner", "process", "VDD", "temperature", "passives"),
                            [corner_words(corner) for corner in corners], (18, 10, 10, 14, 48)))

    parts.append(heading("Electrical characteristics", "-"))
    state = (f"on commit {commit}" if not changes
             else f"on commit {commit} with uncommitted changes to {', '.join(changes)}")
    parts.append(paragraph(
        f"Every value and curve below comes from ``{command}`` (signoff {report.get('version', '')}) "
        f"{state}, with the verdict SIGNOFF {report['verdict']}. The decks, netlists and layout that the run "
        f"read, which its report lists by hash, are checked against the work tree. The run is kept in {run}. "
        "This datasheet is generated from it by tickbridge/datasheet.py (``make datasheet``)."))
    parts.append(paragraph(
        "Limits are the specification's, or the project's own where marked. The worst value is the one nearest "
        "its limit or furthest beyond it, over the corners where the row holds and over the mismatch samples. "
        "The netlist column says whether a row's runs simulated every cell from its extracted layout, and the "
        "model row compares the Python model with the extracted cells. A stretch row gates nothing."))
    table_rows = []
    for line in lines:
        row = line.rows[0]
        table_rows.append((row.title, limit_words(row), "" if line.typical is None else number(line.typical),
                           place(line.corner_worst), place(line.mismatch_worst), row.unit, line.netlist,
                           line.status))
    parts.append(list_table(("parameter", "limit", "tt", "worst over corners", "worst over mismatch", "unit",
                             "netlist", "status"), table_rows, (30, 10, 8, 14, 14, 6, 10, 8)))

    unmet = [reason for line in lines for reason in line.reasons]
    if unmet:
        parts.append(paragraph("Rows not met, with the reason that the run or the pending list gives:"))
        for name, status, words, reason in unmet:
            text = f"``{name}`` is {status}" + (f" ({words})" if words else "") + f". {sentence(reason)}"
            parts.append(textwrap.fill(text, 100, initial_indent="- ", subsequent_indent="  ",
                                       break_on_hyphens=False) + "\n")
    failed = [(name, check) for name, check in report["checks"].items() if name != "spec"
              and check.get("status") not in ("pass", "n/a")]
    for name, check in failed:
        notes = "; ".join(check.get("notes", [])) or "no reason given"
        parts.append(paragraph(f"The {name} check of the run ended {check.get('status')}: {notes}."))
    if report.get("not_run"):
        parts.append(paragraph(f"The run left out {', '.join(map(str, report['not_run']))}."))

    parts.append(heading("Typical performance curves", "-"))
    parts.append(paragraph(
        "Each curve comes from the run above, one line a corner, and each caption names the files it is read "
        "from below the run's folder."))
    for name, _, alt, caption in figures:
        parts.append(figure_block(name, alt, caption))

    parts.append(heading("Layout", "-"))
    for cell, words in LAYOUTS:
        parts.append(f".. figure:: {cell}_layout.png\n   :alt: {cell} layout\n\n" + textwrap.indent(paragraph(
            f"{words} Drawn by layout/{'macro' if cell == 'tickbridge' else cell}.py and plotted by "
            f"layout/plot.py from build/layout/{cell}.gds."), "   "))
    parts.append(".. figure:: chopseq_layout.png\n   :alt: chopseq layout\n\n" + textwrap.indent(paragraph(
        "chopseq: the sequencer routed on sky130hd by the OpenROAD flow scripts (make flow), plotted by "
        "flow/run.py from the flow's final GDS."), "   "))
    return "\n".join(parts)


def row_max(rows, name, config_path):
    found = next((row.high for row in rows if row.name == name), None)
    if found is None:
        raise DatasheetError(f"{config_path} has no row {name} with a max")
    return found


def build(config_path, run, out):
    config_path = Path(config_path)
    run = Path(run)
    corners, rows = read_config(config_path if config_path.is_absolute() else ROOT / config_path)
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    commit, changes = run_commit(report)
    pending = read_pending(ROOT / "signoff" / "pending")
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    lines = [judge(group, values, items, pending, config_path.stem, run) for group in group_rows(rows)]

    names = [corner["name"] for corner in corners]
    limit, hf_limit = (row_max(rows, name, config_path) for name in ("supply_gain_1m", "supply_gain_hf_pins"))
    records = {corner: read_model_record(run_folder(run, "model", corner) / "model_records.json", corner)
               for corner in names}
    check_records(records, values)
    tag = f"signoff run {config_path} on commit {commit}" + " with uncommitted changes" * bool(changes)
    kinds = {bench: bench_netlist(run, bench) for bench in ("psr", "noise", "loop", "step", "swing")}
    figures = [
        ("supply_gain.png", supply_plot(run, names, values, records, limit, f"{tag}, spec/psr and spec/model"),
         "supply gain",
         f"Supply gain (OUT - VREF) / VDD at gain 32. Solid: transistors ({kinds['psr']}), "
         "spec/psr/CORNER/psr_supply.raw. Dashed: the model, spec/model/CORNER/model_records.json."),
        ("supply_gain_levels.png", levels_plot(run, names, hf_limit, f"{tag}, spec/psr"),
         "supply gain to 100 MHz",
         f"Supply gain at gain 32 from 100 kHz to 100 MHz, OUT - VREF at the pins (top) and the difference of "
         f"the ADC's two sampling capacitors in track (bottom), with the bridge balanced (solid) and OUT - VREF "
         f"set to +0.5 V (dashed) and -0.5 V (dotted) by a clean source in series with INP. The bar is the "
         f"limit from 1 to 100 MHz. Transistors ({kinds['psr']}), spec/psr/CORNER/psr_supply.raw, "
         "psr_supply_high.raw and psr_supply_low.raw."),
        ("input_noise.png", noise_plot(run, names, values, records, f"{tag}, spec/noise and spec/model"),
         "input noise",
         f"Input-referred noise density at gain 32, with its rms from 10 Hz to 10 kHz. Solid: transistors "
         f"({kinds['noise']}), spec/noise/CORNER/noise_density.raw from .noise. Dashed: the model, "
         "spec/model/CORNER/model_records.json."),
    ]
    for name, amplifier, row in LOOPS:
        figures.append((f"loop_{name.split('_')[0]}.png",
                        loop_plot(run, names, values, name, row, f"{tag}, spec/loop"), f"loop gain of {amplifier}",
                        f"Loop gain of {amplifier} in its own loop and load" + ", gain 32" * name.endswith("_32")
                        + f", broken by Tian's method, with the phase margin. Transistors ({kinds['loop']}), "
                        f"spec/loop/CORNER/loop_{name}_v.raw and loop_{name}_i.raw."))
    figures.append(("step.png", step_plot(run, names, values, f"{tag}, spec/step"), "output step",
                    "A 0.5 V step of OUT - VREF at gain 32 with the ADC switch in hold, with the settling time "
                    f"to 0.1 % (dotted band). Transistors ({kinds['step']}), spec/step/CORNER/step_diff.raw."))
    figures.append(("nonlinearity.png", nonlinearity_plot(run, names, f"{tag}, spec/swing"), "gain nonlinearity",
                    "Gain nonlinearity at gain 32, the deviation of OUT - VREF from the line through its values "
                    "at -0.5 and +0.5 V, with its peak. Transistors "
                    f"({kinds['swing']}), spec/swing/CORNER/gain32_sweep.raw."))

    shown = run.resolve().relative_to(ROOT) if run.resolve().is_relative_to(ROOT) else run.resolve()
    text = document(config_path, corners, lines, report, commit, changes, figures, shown)

    # written only once every part is read, so a failed run leaves the old datasheet whole
    out = Path(out)
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    written = {name for name, _, _, _ in figures}
    for stale in plots.glob("*.png"):
        if stale.name not in written:
            stale.unlink()
    for name, data, _, _ in figures:
        (plots / name).write_bytes(data)
    (out / "datasheet.rst").write_text(text)
    return out / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tickbridge.datasheet")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", help="the run's folder, build/signoff/NAME by default")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    run = args.run or ROOT / "build" / "signoff" / Path(args.config).stem
    try:
        path = build(args.config, run, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
