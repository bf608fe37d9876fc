"""Error and noise budget of the front end from the model: python -m tickbridge.budget --gain 32 --corner ss"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .table import ConfigError, configuration

CONFIG = Path("signoff/tickbridge.toml")
OWN_RUN = Path("build/model")
RIPPLE = 1e6

# limits of the specification, gain 32
GAIN_ERROR_LIMIT_PCT = 2.0
OFFSET_LIMIT_MV = 10.0
NOISE_LIMIT_UV = 10.0
SUPPLY_LIMIT_DB = -30.0


class BudgetError(Exception):
    pass


def corners(config):
    """Process of every corner that the configuration and its includes hold, by corner name."""
    try:
        found = {corner["name"]: corner["process"] for corner in configuration(config)[0]}
    except ConfigError as error:
        raise BudgetError(str(error)) from None
    if not found:
        raise BudgetError(f"{config}: no corners")
    return found


def select(name, known):
    """A corner name gives that corner, a process letter pair every corner of that process."""
    if name in known:
        return [name]
    chosen = sorted(corner for corner, process in known.items() if process == name)
    if not chosen:
        names = ", ".join(sorted(known))
        processes = ", ".join(sorted(set(known.values())))
        raise BudgetError(f"unknown corner {name!r}: corners are {names}, processes {processes}")
    return chosen


def signoff_run(config):
    return Path("build/signoff") / config.stem / "spec" / "model"


def locate(config, corner):
    for folder, source in ((signoff_run(config), "the last signoff run"), (OWN_RUN / "spec" / "model", "an earlier budget run")):
        path = folder / corner / "model_params.json"
        if path.exists():
            return path, source
    return None, None


def run_bench(config, missing):
    layouts = [cell["layout"] for cell in tomllib.loads(Path(config).read_text()).get("cell", []) if cell.get("layout")]
    if absent := [layout for layout in layouts if not Path(layout).exists()]:
        print(f"budget: {', '.join(absent)} missing, so make layout runs first", flush=True)
        done = subprocess.run(["make", "layout"])
        if done.returncode:
            raise BudgetError("make layout failed, so the model bench can't run")
    command = ["signoff", "sim", str(config), "model", "--corner", ",".join(missing), "--samples", "0",
               "--out", str(OWN_RUN)]
    print(f"budget: no parameters for {', '.join(missing)}, so the model bench runs: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    # signoff sim exits 1 on a missed row, which still leaves the parameters
    if done.returncode > 1:
        raise BudgetError(f"the model bench did not run:\n{done.stdout}{done.stderr}")


def parameters(config, names):
    found, missing = {}, []
    for corner in names:
        path, source = locate(config, corner)
        if path:
            found[corner] = (path, source)
        else:
            missing.append(corner)
    if missing:
        run_bench(config, missing)
        for corner in missing:
            path = OWN_RUN / "spec" / "model" / corner / "model_params.json"
            if not path.exists():
                raise BudgetError(f"the model bench wrote no parameters for {corner} ({path})")
            found[corner] = (path, "the model bench, run now")
    return {corner: found[corner] for corner in names}


def line(label, value, unit, limit=""):
    print(f"  {label:34s} {value:>12s} {unit:7s} {limit}")


def report(result, path, source):
    gain = result.gain
    print(f"corner {result.corner}, gain {gain}, model parameters from {source} ({path})")

    print(" gain error")
    for name, value in result.gain_errors.items():
        line(name.replace("_", " "), f"{value * 100:+.3f}", "%")
    line("total", f"{result.gain_error * 100:+.3f}", "%", f"limit {GAIN_ERROR_LIMIT_PCT:g} %")

    print(" input offset (systematic, sigma)")
    for name, part in result.offsets.items():
        line(name.replace("_", " "), f"{part['systematic_v'] * 1e6:+.1f}, {part['sigma_v'] * 1e6:.1f}", "uV")
    total = (abs(result.offset_v) + 3 * result.offset_sigma_v) * 1e3
    line("|mean| + 3 sigma", f"{total:.2f}", "mV", f"limit {OFFSET_LIMIT_MV:g} mV (stretch)")
    line("chopped, (D0 - D1)/2", "0", "uV", "zero by construction: the swap reverses the signal, not the offsets")

    print(" input noise, 10 Hz to 10 kHz, normal and chopped")
    line("", "normal chopped", "")
    frequency = result.noise_frequency_hz
    for name, power in result.noise_sources.items():
        normal = model.integrate(frequency, np.sqrt(power), *model.NOISE_BAND)
        chopped = model.integrate(frequency, np.sqrt(result.chopped_noise_sources[name]), *model.NOISE_BAND)
        place = "ahead of the swap, cos^2" if name in model.AHEAD_OF_SWAP else "behind the swap, sin^2"
        line(name.replace("_", " "), f"{normal * 1e6:6.2f} {chopped * 1e6:7.3f}", "uVrms", place)
    line("total (root sum of squares)", f"{result.noise_rms * 1e6:6.2f} {result.chopped_noise_rms * 1e6:7.3f}",
         "uVrms", f"limit {NOISE_LIMIT_UV:g} uVrms (normal)")
    print(f"  chopped: (D0 - D1)/2 with D0 and D1 T = {result.chop_interval_s * 1e6:g} us apart, each source weighted by")
    print("  sin^2(pi f T) behind the swap or cos^2(pi f T) ahead of it. An estimate from .noise, since")
    print("  ngspice's devices are silent in transient.")

    print(" supply gain at 1 MHz, paths to OUT_I - VREF_I added in phase, then the output filter")
    for name, path_gain in result.supply_paths.items():
        if not np.any(path_gain):
            line(name.replace("_", " "), "0", "", "in1 and in2 alike; set by mismatch")
            continue
        value = model.at(result.frequency_hz, path_gain, RIPPLE)
        line(name.replace("_", " "), f"{model.db(value):.1f} dB", f"{np.degrees(np.angle(value)):+.0f} deg")
    inner = model.at(result.frequency_hz, sum(result.supply_paths.values()), RIPPLE)
    line("sum at OUT_I - VREF_I", f"{model.db(inner):.1f} dB", f"{np.degrees(np.angle(inner)):+.0f} deg")
    passed = model.at(result.frequency_hz, result.filter, RIPPLE)
    line("output filter", f"{model.db(passed):.1f} dB", f"{np.degrees(np.angle(passed)):+.0f} deg",
         "OUT - VREF over OUT_I - VREF_I")
    total = model.at(result.frequency_hz, result.supply_gain, RIPPLE)
    line("at the pins", f"{model.db(total):.1f} dB", f"{np.degrees(np.angle(total)):+.0f} deg",
         f"limit {SUPPLY_LIMIT_DB:g} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tickbridge.budget", description=__doc__.split(":")[0])
    parser.add_argument("--gain", type=int, required=True, help="8 or 32")
    parser.add_argument("--corner", required=True, help="a corner name (ss_cold) or a process (ss)")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        if args.gain not in model.GAINS:
            raise BudgetError(f"gain {args.gain} is not one of {', '.join(map(str, model.GAINS))}")
        names = select(args.corner, corners(args.config))
        for index, (corner, (path, source)) in enumerate(parameters(args.config, names).items()):
            if index:
                print()
            params = model.load(path)
            if params.corner != corner:
                raise BudgetError(f"{path} holds the parameters of {params.corner}, not {corner}")
            report(model.evaluate(params, args.gain), path, source)
    except (BudgetError, model.ModelError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
