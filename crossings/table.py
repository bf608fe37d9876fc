"""Writes doc/crossings.rst from the output of make crossings."""

import argparse
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tickbridge import figures  # noqa: E402
from tickbridge import table as runs  # noqa: E402

CONFIG = Path("crossings/blocks.toml")

# block, bench, figures shown, rows judged
BLOCKS = (
    ("bias", "idd", ("idd_ua",), ("supply_current",)),
    ("opamp_n", "loop",
     ("pm_in1_deg", "pm_in2_deg", "pm_in1_gain8_deg", "pm_in2_gain8_deg",
      "pm_cm_32_deg", "pm_dm_32_deg", "pm_cm_8_deg", "pm_dm_8_deg", "loop_1k_in1_db"),
     ("pm_in1", "pm_in2", "pm_in1_gain8", "pm_in2_gain8",
      "pm_pair_common", "pm_pair_differential", "pm_pair_common_gain8", "pm_pair_differential_gain8")),
    ("opamp_n", "gain", ("gain32", "gain_error_pct"), ("gain_error",)),
    ("opamp_n", "step", ("settle_us", "overshoot_pct"), ("settling",)),
    ("opamp_p", "loop", ("pm_diff_deg", "loop_1k_diff_db"), ("pm_diff",)),
    ("opamp_vref", "loop", ("pm_vref_deg", "loop_1k_vref_db"), ("pm_vref",)),
    ("gainnet", "loop", ("r_gate32_ohm", "r_gate8_ohm"), ("gate_resistance_32", "gate_resistance_8")),
    ("gainnet", "gain", ("gain8", "gain_error_8_pct"), ("gain_error_gain8",)),
    ("vref", "psr", ("vref_ripple_1m_db", "supply_gain_1m_db"), ("supply_gain_1m",)),
    ("diffamp", "psr",
     ("supply_gain_1m_db", "psrr_1k_db", "cmrr_1k_db", "gain_vss_1m_db"),
     ("supply_gain_1m", "psrr_1k", "supply_gain_1m_stretch")),
    ("outfilt", "psr",
     ("supply_gain_hf_pins_db", "supply_gain_hf_pins_high_db", "supply_gain_hf_pins_low_db",
      "supply_gain_hf_adc_db", "supply_gain_hf_adc_high_db", "supply_gain_hf_adc_low_db"),
     ("supply_gain_hf_pins", "supply_gain_hf_pins_high", "supply_gain_hf_pins_low",
      "supply_gain_hf_adc", "supply_gain_hf_adc_high", "supply_gain_hf_adc_low")),
    ("every block", "opcheck", ("opcheck_worst_vds_margin_mv",), ("headroom",)),
)

ROW_LINE = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (.*)")


class RunError(ValueError):
    pass


def stamp(benches):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit = {head}\nchanges = {'yes' if changes else 'no'}\nstarted = {started}\nbenches = {benches}\n"


def read_stamp(path):
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    missing = [key for key in ("commit", "changes", "started", "benches") if not found.get(key, "").strip()]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return found


def load_config(path):
    """The crossings, which are the configuration's own corners, and every row by name."""
    corners, rows = runs.configuration(path)
    return [corner for corner in corners if corner["own"]], {row["name"]: row for row in rows}


def netlist_words(path):
    config = tomllib.loads(path.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    every = config.get("library", {}).get("cells", [])
    names = f"{', '.join(drawn[:-1])} and {drawn[-1]}" if len(drawn) > 1 else "".join(drawn)
    if not drawn:
        return "Every block is simulated as its schematic."
    if set(drawn) == set(every):
        return f"Every cell of the front end ({names}) is simulated as extracted from its layout."
    if len(drawn) == 1:
        return f"The drawn block {names} is simulated as extracted from its layout, and the other blocks as their schematics."
    return f"The drawn blocks {names} are simulated as extracted from their layouts, and the other blocks as their schematics."


def verdicts(text, crossing):
    """{row: (status, words)} from what signoff sim printed for one crossing."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.fullmatch(line.strip())
        if not match:
            raise RunError(f"{crossing}: unread verdict line {line!r}")
        name, status, _, words = match.groups()
        if not words.endswith(f" at {crossing}"):
            raise RunError(f"{crossing}: row {name} was judged elsewhere ({words})")
        found[name] = (status, words)
    return found


def bench_figures(folder, bench, crossing):
    try:
        return figures.parse(runs.run_logs(runs.run_folder(folder, bench, crossing)))
    except (LookupError, figures.FigureError) as error:
        raise RunError(f"{bench} at {crossing}: {error}") from error


def collect(run, crossings, benches):
    """{(crossing, bench): figures}, {crossing: verdicts}, and the worst transistor of each opcheck."""
    values, judged, worst = {}, {}, {}
    for crossing in crossings:
        log = run / f"{crossing}.log"
        if not log.exists():
            raise RunError(f"{crossing}: {log} is missing")
        judged[crossing] = verdicts(log.read_text(), crossing)
        for bench in benches:
            values[crossing, bench] = bench_figures(run / crossing, bench, crossing)
        if "opcheck" in benches:
            text = (runs.run_folder(run / crossing, "opcheck", crossing) / "command.log").read_text()
            match = re.search(r"worst saturation margin: (.+)", text)
            if not match:
                raise RunError(f"opcheck at {crossing}: the worst transistor is not named")
            worst[crossing] = match[1]
    return values, judged, worst


def lines_of(values, judged, worst, crossings, rows):
    table, missed = [], []
    for block, bench, shown, checked in BLOCKS:
        for crossing in crossings:
            got = values[crossing, bench]
            cells = []
            for name in shown:
                if name not in got:
                    raise RunError(f"{bench} at {crossing} printed no {name}")
                cells.append(f"{name} {got[name][-1]:.4g}")
            if bench == "opcheck":
                cells.append(f"at {worst[crossing]}")
            words = {"missed": [], "met": []}
            for name in checked:
                if name not in judged[crossing]:
                    raise RunError(f"{crossing}: signoff judged no row {name}")
                if name not in rows:
                    raise RunError(f"row {name} is not in {CONFIG}")
                status = judged[crossing][name][0]
                if status not in ("met", "missed"):
                    raise RunError(f"{crossing}: row {name} is {status}")
                row = rows[name]
                stretch = " (stretch)" if row.get("stretch") else ""
                if status == "missed":
                    missed.append((crossing, name, judged[crossing][name][1]))
                words[status].append(f"{name}{stretch}")
            verdict = " and ".join(f"{status} {', '.join(names)}" for status, names in words.items() if names)
            table.append((block, bench, crossing, ", ".join(cells), verdict))
    return table, missed


def rst_table(header, lines):
    def quoted(cells):
        return ", ".join('"' + cell.replace('"', '""') + '"' for cell in cells)

    out = [".. csv-table::", f"   :header: {quoted(header)}", "   :widths: 8, 7, 14, 45, 26", ""]
    return out + [f"   {quoted(line)}" for line in lines]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=100, break_on_hyphens=False) + [""]


def corner_words(corner):
    passives = {"low": "resistors and capacitors low", "high": "resistors and capacitors high"}
    if corner.get("res") != corner.get("cap"):
        raise RunError(f"{corner['name']}: res and cap differ")
    return (f"``{corner['name']}``: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            + passives.get(corner.get("res"), "typical resistors and capacitors"))


def write(run, out):
    corners, rows = load_config(CONFIG)
    crossings = [corner["name"] for corner in corners]
    if not crossings:
        raise RunError(f"{CONFIG} names no crossing")
    run_stamp = read_stamp(run / "run.txt")
    benches = run_stamp["benches"].split()
    unlisted = sorted({bench for _, bench, _, _ in BLOCKS} - set(benches))
    if unlisted:
        raise RunError(f"the run left out {', '.join(unlisted)}")
    values, judged, worst = collect(run, crossings, benches)
    table, missed = lines_of(values, judged, worst, crossings, rows)

    commit = run_stamp["commit"] + (" plus working-tree changes" if run_stamp["changes"] == "yes" else "")
    own = sorted({name for _, _, _, checked in BLOCKS for name in checked if rows[name]["own"]})
    text = ["Crossings", "=========", ""]
    text += paragraph(
        "This document is generated by ``make crossings`` (crossings/table.py) from the run named",
        "below, and is not edited by hand.")
    text += paragraph(
        "The four locked corners hold slow transistors at low supply and fast transistors at high",
        "supply, with the passives following the transistors. The crossings are the other ends of",
        "the specification's ranges (supply 1.62 to 1.98 V, -40 to 85 C, process tt, ss, ff, sf and",
        "fs, resistors and capacitors low or high together). Each block's shortest bench runs once",
        "at each crossing, outside CI and with no mismatch.", netlist_words(CONFIG))
    text += [f"- {corner_words(corner)}" for corner in corners] + [""]
    text += ["Run", "---", ""]
    text += paragraph(
        f"The figures come from ``make crossings`` at commit {commit}, started at",
        f"{run_stamp['started']}. For each crossing it runs ``signoff sim crossings/blocks.toml",
        f"{' '.join(benches)} --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING``.")
    text += paragraph(
        "Every verdict is the one signoff printed for that row at that crossing. The rows are the",
        "specification's, except " + ", ".join(f"``{name}``" for name in own[:-1]) + f" and ``{own[-1]}``,",
        "which are the project's own and are set in crossings/blocks.toml. The specification states",
        "``supply_current`` at the typical corner only, so at a crossing it shows that bias still sets",
        "every current. ``headroom`` holds the least Vds - Vdsat of every transistor but the switches",
        "(the transistors gated by PD, CHOP, SEL32 and the inverters they drive) to the 50 mV that",
        "every tail and pair must keep.")
    text += ["Blocks and benches", "------------------", ""]
    text += [
        "- bias: ``idd``, the supply current from a transient.",
        "- opamp_n (in1 and in2, in the cell inamp): ``loop`` for every phase margin, ``gain`` for",
        "  the gain error at gain 32, which their loop gain sets, and ``step`` for settling.",
        "- opamp_p (difference amplifier, in diffamp) and opamp_vref (VREF buffer, in vref): ``loop``.",
        "- gainnet (in inamp): ``loop`` for the resistance of one closed gate and ``gain`` for gain 8.",
        "- vref: ``psr`` for its ripple at 1 MHz and the supply gain it bounds.",
        "- diffamp: ``psr`` for the supply rows and common-mode rejection.",
        "- outfilt: ``psr`` for the highest supply gain from 1 to 100 MHz at the pins and at the ADC's",
        "  capacitors, with the bridge balanced and OUT - VREF at +0.5 and -0.5 V.",
        "- every block: ``opcheck`` for headroom, with the transistor of least margin named.",
        "",
        "Results",
        "-------",
        "",
    ]
    text += rst_table(("Block", "Bench", "Crossing", "Figures", "Rows"), table)
    text.append("")
    if missed:
        text += ["Rows missed:", ""]
        for crossing, name, words in missed:
            stretch = " (stretch, gates nothing)" if rows[name].get("stretch") else ""
            text.append(f"- ``{name}``{stretch} at {crossing}: {words.removesuffix(f' at {crossing}')}")
    else:
        text.append("Every row was met at every crossing.")
    out.write_text("\n".join(text) + "\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 crossings/table.py")
    steps = parser.add_subparsers(dest="step", required=True)
    stamp_step = steps.add_parser("stamp")
    stamp_step.add_argument("--benches", required=True)
    write_step = steps.add_parser("write")
    write_step.add_argument("--run", type=Path, default=Path("build/crossings"))
    write_step.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    args = parser.parse_args(argv)

    if args.step == "stamp":
        print(stamp(args.benches), end="")
        return 0
    try:
        missed = write(args.run, args.out)
    except (RunError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for crossing, name, words in missed:
        print(f"missed {name} at {crossing}: {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
