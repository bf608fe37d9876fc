#!/usr/bin/env python3
import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "chopseq"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")

TOTAL_SECONDS = 28 * 60
REPORT_SECONDS = 300
PLOT_SECONDS = 300
PLOT_WIDTH = 560

# li1 and met1 to met4, solid, since stipples make a large file
PLOT_LAYERS = [((67, 20), 0x9a9a9a), ((68, 20), 0x3f6fd8), ((69, 20), 0xd84f3f), ((70, 20), 0x3fa84f),
               ((71, 20), 0xc89f1f)]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CHIP_AREA = re.compile(r"Chip area for module '\\?" + DESIGN + r"': ([0-9.eE+-]+)$", re.MULTILINE)
ABC_FAILURE = re.compile(r"ABC: execution of command .* failed: return code \d+")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

TIMING_FIGURES = [f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")]
LAYOUT_FIGURES = ["design_area_um2", "core_area_um2", "flip_flops", "antenna_violations"]
FIGURES = TIMING_FIGURES + ["drc_violations", "antenna_violations", "cell_area_um2",
                            "design_area_um2", "core_area_um2", "flip_flops"]


class FlowError(Exception):
    pass


class Deadline:
    def __init__(self, seconds):
        self.end = time.monotonic() + seconds

    def left(self, cap=None):
        seconds = self.end - time.monotonic()
        if seconds <= 0:
            raise FlowError(f"no time left of the {TOTAL_SECONDS} s allowed")
        return seconds if cap is None else min(seconds, cap)


def run(command, log, deadline, cap=None, env=None, cwd=None):
    """Run a command in its own process group, its output into log; the whole group is killed on time-out."""
    seconds = deadline.left(cap)
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} still running after {seconds:.0f} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return Path(log).read_text(errors="replace")


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name}: {text!r} is not a number")
    if not math.isfinite(value) or abs(value) > 1e9:
        raise FlowError(f"{name}: {text} is out of range")
    return value


def read_figures(output, names, source):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            figures[match.group(1)] = number(match.group(1), match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{source} printed no {', '.join(missing)}")
    return figures


def make(work, environment, *targets):
    return ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variable(work, environment, deadline, name):
    output = run(make(work, environment, f"print-{name}"), work / f"print_{name}.log", deadline,
                 cap=60, env=environment, cwd=work)
    match = re.search(rf"^{name}: (.+)$", output, re.MULTILINE)
    if not match:
        raise FlowError(f"the flow gave no value for {name}")
    return match.group(1).split()


def plot(gds, png):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color in PLOT_LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, PLOT_WIDTH, int(PLOT_WIDTH * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    parser.add_argument("--png", type=Path, help="also draw the routed block into this file")
    arguments = parser.parse_args()

    deadline = Deadline(TOTAL_SECONDS)
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    # the flow's targets don't depend on its configuration or constraints, so every run starts clean
    run(make(work, environment, "clean_all"), work / "clean.log", deadline, cap=60, env=environment, cwd=work)
    started = time.monotonic()
    run(make(work, environment), work / "flow.log", deadline, env=environment, cwd=work)
    print(f"flow: {time.monotonic() - started:.0f} s", file=sys.stderr)

    figures = {}

    # yosys carries on with a warning when abc crashes
    crash = ABC_FAILURE.search((logs / "1_2_yosys.log").read_text())
    if crash:
        raise FlowError(f"synthesis: {crash.group(0)}")

    synthesis = (reports / "synth_stat.txt").read_text()
    areas = CHIP_AREA.findall(synthesis)
    if len(areas) != 1:
        raise FlowError(f"synth_stat.txt holds {len(areas)} chip areas of {DESIGN}")
    figures["cell_area_um2"] = number("cell_area_um2", areas[0])

    counts = ROUTE_VIOLATIONS.findall((logs / "5_2_route.log").read_text())
    if not counts:
        raise FlowError("the detailed router's log holds no count of violations")
    figures["drc_violations"] = number("drc_violations", counts[-1])

    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    liberty = {}
    for corner in CORNERS:
        files = flow_variable(work, environment, deadline, f"{corner.upper()}_LIB_FILES")
        if len(files) != 1:
            raise FlowError(f"the {corner} corner has {len(files)} Liberty files, the report reads one")
        liberty[corner] = files[0]

    # timing, one corner a session
    for corner in CORNERS:
        session = dict(environment, CHOPSEQ_CORNER=corner, CHOPSEQ_ODB=str(odb), CHOPSEQ_SPEF=str(spef),
                       CHOPSEQ_LIBERTY=liberty[corner], CHOPSEQ_SDC=str(FLOW / "chopseq.sdc"),
                       CHOPSEQ_REPORTS=str(reports))
        output = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                     work / f"timing_{corner}.log", deadline, cap=REPORT_SECONDS, env=session, cwd=work)
        names = [name for name in TIMING_FIGURES if name.endswith(f"_{corner}_ns")]
        figures.update(read_figures(output, names, f"timing at {corner}"))

    # final layout
    session = dict(environment, CHOPSEQ_ODB=str(odb), CHOPSEQ_LIBERTY=liberty["slow"],
                   CHOPSEQ_REPORTS=str(reports))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "layout.tcl")],
                 work / "layout.log", deadline, cap=REPORT_SECONDS, env=session, cwd=work)
    figures.update(read_figures(output, LAYOUT_FIGURES, "the layout report"))

    # picture
    png = arguments.png.resolve() if arguments.png else work / f"{DESIGN}_layout.png"
    png.unlink(missing_ok=True)
    run(["klayout", "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"gds={results / '6_final.gds'}",
         "-rd", f"png={png}"], work / "plot.log", deadline, cap=PLOT_SECONDS, env=environment, cwd=work)
    if not png.is_file():
        raise FlowError(f"klayout wrote no {png}")
    sys.path.insert(0, str(ROOT))
    from tickbridge.picture import add_text
    add_text(png, "Software", f"flow/run.py from {results.relative_to(work) / '6_final.gds'}")

    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    # klayout runs this file with gds and png defined to draw the picture
    if "gds" in globals() and "png" in globals():
        plot(gds, png)  # noqa: F821
    else:
        try:
            sys.exit(main())
        except (FlowError, OSError) as failure:
            print(f"flow failed: {failure}")
            sys.exit(1)
