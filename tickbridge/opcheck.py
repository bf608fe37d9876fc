"""Vgs - Vth and Vds - Vdsat of every transistor, at OUT - VREF of -0.5, 0 and +0.5 V."""

import os
import re
import subprocess
import sys
from pathlib import Path

LEVELS = (-0.5, 0.0, 0.5)
GAIN = 32
KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)
# the deck's nets on the ports of tickbridge, in its port order
DECK_NETS = ("vdd_ip", "vss_ip", "inp", "inn", "ibias", "sel8", "sel32", "pd", "chop", "out", "vref")
RAILS = {"n": "vss_ip", "p": "vdd_ip"}
LOGIC_PINS = ("sel8", "sel32", "pd", "chop")
# chopper gates by letter: a and b close with CHOP low, c and d with it high
CHOPPER = {("inp", "in1"): "a", ("inn", "in2"): "b", ("inp", "in2"): "c", ("inn", "in1"): "d"}
PHASES = {0: "ab", 1: "cd"}


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by lower-case name."""
    found, name = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            name = None
        elif name and head[0] == "x":
            found[name][1].append(words)
    return found


def transistors(cells, top, path, nets):
    """(ngspice device name, 'n' or 'p', {terminal: net}) of every kit MOS below the instance
    path. nets maps the subcircuit's ports to the nets they join; the others are named by path,
    so a net has one name whether its cell is a schematic or a flat extraction."""
    for words in cells.get(top, ((), ()))[1]:
        where = next((index for index in range(len(words) - 1, 0, -1) if "=" not in words[index]), 0)
        model = words[where].lower()
        joined = [node.lower() for node in words[1:where]]
        joined = [nets.get(node, node if node == "0" else f"{path}.{node}") for node in joined]
        here = f"{path}.{words[0].lower()}"
        if kind := KIT_MOS.fullmatch(model):
            yield f"m{here}.m{model}", kind[1].lower(), dict(zip("dgsb", joined))
        elif model in cells:
            yield from transistors(cells, model, here, dict(zip(cells[model][0], joined)))


def leaf(net):
    """A net's own name, without the path of the instance that holds it."""
    return re.split(r"[._]", net)[-1]


def switches(devices):
    """Names of the transistors gated by logic: the pins PD, CHOP, SEL8 and SEL32 and every
    inverter output that they drive, where an inverter is an nmos to VSS and a pmos to VDD,
    both gated by logic, on one drain."""
    logic = set(LOGIC_PINS)
    while True:
        driven = {}
        for _, kind, nets in devices:
            ends = {nets["d"], nets["s"]}
            if nets["g"] in logic and RAILS[kind] in ends and len(ends) == 2:
                driven.setdefault((ends - {RAILS[kind]}).pop(), set()).add(kind)
        more = {net for net, kinds in driven.items() if kinds == {"n", "p"}} - logic
        if not more:
            return {name for name, _, nets in devices if nets["g"] in logic}
        logic |= more


def chopper_gates(devices):
    """{gate letter: [device names]} of the chopper's transmission gates: the switches between an
    input pin and the non-inverting input of in1 or in2."""
    gated, gates = switches(devices), {}
    for name, _, nets in devices:
        for pin, inner in ((nets["d"], nets["s"]), (nets["s"], nets["d"])):
            if name in gated and (letter := CHOPPER.get((pin, leaf(inner)))):
                gates.setdefault(letter, []).append(name)
    return gates


def top_level(root):
    """The tickbridge subcircuit without its includes, which the cells' netlist replaces."""
    text = (root / "spice" / "tickbridge.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def deck(header, netlist, root, devices):
    probes = [f"@{name}[{part}]" for name, _, _ in devices for part in ("vgs", "vth", "vds", "vdsat")]
    conductances = [f"@{name}[gds]" for names in chopper_gates(devices).values() for name in names]
    lines = [
        "* operating-point check",
        f'.include "{header}"',
        f'.include "{netlist}"',
        top_level(root),
        f'.include "{root / "benches" / "fixture.spice"}"',
        f"xdut {' '.join(DECK_NETS).upper()} tickbridge",
        ".control",
    ]
    for index, level in enumerate(LEVELS):
        lines += [f"alterparam vsig={level / GAIN}", "reset", "op", f"echo opcheck level {index}"]
        lines += [f"print {probe}" for probe in probes]
        lines += ["print v(out)-v(vref)"]
    for chop in PHASES:
        lines += [f"alterparam vsig=0", f"alterparam chop={chop}", "reset", "op", f"echo opcheck chop {chop}"]
        lines += [f"print {probe}" for probe in conductances]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, devices):
    """{level index: {probe: value}}; every probe must be printed once at every level."""
    values, level = {}, None
    for line in text.split("\n"):
        if match := re.match(r"opcheck (level|chop) (\d+)", line):
            level = (match[1], int(match[2]))
            values[level] = {}
        elif level is not None and (match := re.match(r"\s*(@\S+|v\(out\)-v\(vref\))\s*=\s*(\S+)", line)):
            values[level][match[1].lower()] = float(match[2])
    wanted = [f"@{name}[{part}]" for name, _, _ in devices for part in ("vgs", "vth", "vds", "vdsat")]
    for index in range(len(LEVELS)):
        missing = [probe for probe in wanted if probe not in values.get(("level", index), {})]
        if missing:
            raise SystemExit(f"opcheck: level {index} lacks {len(missing)} values, first {missing[0]}")
    gates = chopper_gates(devices)
    for chop in PHASES:
        missing = [name for names in gates.values() for name in names if f"@{name}[gds]" not in values.get(("chop", chop), {})]
        if missing:
            raise SystemExit(f"opcheck: CHOP {chop} lacks the conductance of {missing[0]}")
    return {index: values[("level", index)] for index in range(len(LEVELS))}, \
        {chop: values[("chop", chop)] for chop in PHASES}


def chopper_resistance(conductances, devices):
    """On resistance of each closed chopper gate, its nmos and pmos in parallel, in each CHOP phase."""
    gates = chopper_gates(devices)
    kinds = {name: kind for name, kind, _ in devices}
    if sorted(gates) != list("abcd") or any({kinds[name] for name in names} != {"n", "p"} for names in gates.values()):
        raise SystemExit(f"opcheck: the chopper's gates were not found as four nmos and pmos pairs ({sorted(gates)})")
    return {(chop, gate): 1 / sum(conductances[chop][f"@{name}[gds]"] for name in gates[gate])
            for chop, closed in PHASES.items() for gate in closed}


def dummies(devices):
    """Names of the transistors whose drain and source are one net, the dummies of a drawn row."""
    return {name for name, _, nets in devices if nets["d"] == nets["s"]}


def report(values, conductances, devices):
    worst, gated, idle = {}, switches(devices), dummies(devices)
    print(f"{'device':48s}" + "".join(f"  vov@{level:+.1f}  vdsm@{level:+.1f}" for level in LEVELS))
    for name, kind, nets in devices:
        cells = []
        for index in range(len(LEVELS)):
            get = values[index]
            # ngspice gives a pmos its magnitudes, and a switch may run with drain and source swapped
            overdrive = abs(get[f"@{name}[vgs]"]) - abs(get[f"@{name}[vth]"])
            headroom = abs(get[f"@{name}[vds]"]) - abs(get[f"@{name}[vdsat]"])
            cells.append(f"  {overdrive:8.3f}  {headroom:9.3f}")
            if name not in gated | idle:
                worst[name] = min(worst.get(name, 1e9), headroom)
        role = "  switch or logic" if name in gated else "  dummy" if name in idle else ""
        print(f"{name[2:].split('.msky130')[0]:48s}" + "".join(cells) + role)
    for index, level in enumerate(LEVELS):
        print(f"out_minus_vref_{index} = {values[index]['v(out)-v(vref)']:.4f}")
    name = min(worst, key=worst.get)
    # an extracted cell numbers its devices, so the worst is named by its nets too
    nets = next(nets for device, _, nets in devices if device == name)
    print(f"worst saturation margin: {name[2:].split('.msky130')[0]} "
          + " ".join(f"{terminal}={nets[terminal].lstrip('.')}" for terminal in "dgs"))
    print(f"opcheck_worst_vds_margin_mv = {worst[name] * 1e3:.1f}")
    resistance = chopper_resistance(conductances, devices)
    for (chop, gate), ohm in resistance.items():
        print(f"chopper_ron_{gate}_ohm = {ohm:.1f}")
    print(f"chopper_ron_max_ohm = {max(resistance.values()):.1f}")


def schematics(text, root, names):
    """.include lines for the blocks among names that the netlist text does not define, since an
    extracted cell is flat and a bench of its parts takes them from their schematics."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    return [f'.include "{root / "spice" / (name + ".spice")}"' for name in names if name.lower() not in defined]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = subcircuits(netlist.read_text() + "\n" + top_level(root))
    devices = list(transistors(cells, "tickbridge", ".xdut", dict(zip(cells.get("tickbridge", ((),))[0], DECK_NETS))))
    if not devices:
        raise SystemExit("opcheck: no transistor found below tickbridge")
    (folder / "opcheck.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, root, devices))
    done = subprocess.run(["ngspice", "-b", "opcheck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "opcheck.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        raise SystemExit(f"opcheck: ngspice failed, see {folder / 'opcheck.log'}")
    report(*parse(done.stdout, devices), devices)


if __name__ == "__main__":
    sys.exit(main())
