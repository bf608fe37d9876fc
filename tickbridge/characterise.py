"""The model bench: block simulations at one corner, the model's parameters, and the comparison
of its 1 MHz supply gain with the whole front end on transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, rawfile
from .opcheck import schematics, top_level

SWEEP = "dec 20 10 100meg"
LOAD_OHM = 75e3
ADC_FARAD = 2e-12
NOISE_SWEEP = "dec 20 10 100k"
RIPPLE = 1e6
TIMEOUT = 600
# the blocks inside the drawn cells, simulated apart from their schematics
PARTS = ("chopper", "opamp_n", "gainnet", "opamp_p", "opamp_vref")

# next-stage loads of the op-amps: the difference amplifier's input or feedback branch is
# 50 kOhm into a node held at a third of the swing by two more, 75 kOhm in all, and it returns
# to about VDD/4 for the DC current it carries. the ADC's 2 pF hangs on OUT and VREF.
BLOCKS = """\
* Tick-Bridge model: block characterisation
.include "{header}"
.include "{netlist}"
{blocks}

.param acdd=0 acdiff=0 accm=0 acout=0
Vdd VDD 0 dc {{vdd}} ac {{acdd}}
Vload LOAD 0 dc {{vdd/4}}

* bias, fed as by the soc reference
Iref VDD IBIAS 10u
Rref VDD IBIAS 10meg
Cref VDD IBIAS 50f
xbias VDD 0 IBIAS 0 VBN_IN IB_DIFF IB_VREF bias

* op-amps open loop: Lx closes the dc loop, Cx holds the inverting input at the common mode,
* and a 0 V source in each input reads the current the op-amp draws
* in1 and in2, at the bridge's common mode, loaded by the difference amplifier's input and,
* for the differential signal, by half the string to its mid-point
Vcmin CMIN 0 dc {{vdd/2}} ac {{accm}}
Vdin PIN CMIN dc 0 ac {{acdiff}}
Vipin PIN PINX 0
Vinin NIN NINX 0
xin VDD 0 PINX NINX OIN VBN_IN 0 opamp_n
Lin OIN NIN 1g
Cin NIN CMIN 1
Rlin OIN LOAD {load_ohm}
Ioin 0 OIN dc 0 ac {{acout}}
Vdiv PIM CMIN dc 0 ac {{acdiff}}
xim VDD 0 PIM NIM OIM VBN_IN 0 opamp_n
Lim OIM NIM 1g
Cim NIM CMIN 1
Rlim OIM LOAD {load_ohm}
Rsim OIM MIDDLE 40k
Vmiddle MIDDLE 0 {{vdd/2}}

* difference amplifier's op-amp, at a third of the input level, loaded by its feedback branch and the adc
Vcmd CMD 0 dc {{vdd/3}} ac {{accm}}
Vdd2 PD CMD dc 0 ac {{acdiff}}
Vipd PD PDX 0
Vind ND NDX 0
xdop VDD 0 PDX NDX OD IB_DIFF opamp_p
Ld OD ND 1g
Cd ND CMD 1
Rld OD LOAD {load_ohm}
Cld OD 0 {adc_farad}
Iod 0 OD dc 0 ac {{acout}}

* vref buffer's op-amp, at mid-supply, loaded by REF and the adc
Vcmv CMV 0 dc {{vdd/2}} ac {{accm}}
Vdv PV CMV dc 0 ac {{acdiff}}
Vipv PV PVX 0
Vinv NV NVX 0
xvop VDD 0 PVX NVX OV IB_VREF opamp_vref
Lv OV NV 1g
Cv NV CMV 1
Rlv OV LOAD {load_ohm}
Clv OV 0 {adc_farad}
Iov 0 OV dc 0 ac {{acout}}

* vref block with its own bias, for its divider and filter
Iref2 VDD IBIAS2 10u
Rref2 VDD IBIAS2 10meg
Cref2 VDD IBIAS2 50f
xbias2 VDD 0 IBIAS2 0 VBN2 IBD2 IBV2 bias
xvref VDD 0 IBV2 VREFB VREFB 0 vref
Rlvref VREFB LOAD {load_ohm}
Clvref VREFB 0 {adc_farad}

* gain network: ratio at each gain, and each closed gate's resistance with 1 uA through it
Vgo1 GO1 0 {{vdd/2 + 0.01}}
Vgo2 GO2 0 {{vdd/2 - 0.01}}
Vsel32 S32 0 {{vdd}}
xg32 VDD 0 GO1 GO2 GF1 GF2 0 S32 gainnet
xg8 VDD 0 GO1 GO2 GE1 GE2 0 0 gainnet
Vgmid GMID 0 {{vdd/2}}
xgt32 VDD 0 GMID GMID GT32 GT32B 0 S32 gainnet
xgt8 VDD 0 GMID GMID GT8 GT8B 0 0 gainnet
Igt32 0 GT32 1u
Igt8 0 GT8 1u

* spare chopper at mid-supply, CHOP low, 1 uA through its closed INP to IN1 gate
xchr VDD 0 GMID GMID 0 CR1 CR2 chopper
Icr 0 CR1 1u

* output filter, driven in anti-phase at mid-supply, each pin loaded by the adc
Vfo FOI 0 dc {{vdd/2}} ac {{acdiff/2}}
Vfr FRI 0 dc {{vdd/2}} ac {{acdiff/2}} 180
xfilt FOI FRI FO FR 0 outfilt
Cfo FO 0 {adc_farad}
Cfr FR 0 {adc_farad}
* and a copy driven at one input, the other held, for its input admittance
Vfy FYI 0 dc {{vdd/2}} ac {{acout}}
Vfh FHI 0 dc {{vdd/2}}
xfilty FYI FHI FYO FHO 0 outfilt
Cfyo FYO 0 {adc_farad}
Cfho FHO 0 {adc_farad}

* one segment of the difference amplifier's resistors
Vseg SEGA 0 0.1
XRseg SEGA 0 0 sky130_fd_pr__res_high_po w=1.41 l=107.34

.control
set num_threads=1
op
let offset_in = v(oin) - v(pin)
let offset_diff = v(od) - v(pd)
let offset_vref = v(ov) - v(pv)
let feedback_32 = (v(gf1) - v(gf2))/0.02
let feedback_8 = (v(ge1) - v(ge2))/0.02
* vgo1 feeds both strings
let string_ohm = -0.04/i(vgo1)
let gate_32_ohm = (v(gt32) - v(xgt32.a32))/1u
let gate_8_ohm = (v(gt8) - v(xgt8.a8))/1u
let chopper_ohm = (v(cr1) - v(gmid))/1u
let segment_ohm = 0.1/(-i(vseg))
print {names}
save v(oin) v(od) v(ov) v(oim) v(fo) v(fr) i(vfy) i(vipin) i(vinin) i(vipd) i(vind) i(vipv) i(vinv) v(xvref.mid) v(vrefb) v(vdd)

alterparam acdiff=1
reset
ac {sweep}
write model_differential.raw v(oin) v(od) v(ov) v(oim) i(vipin) i(vinin) i(vipd) i(vind) i(vipv) i(vinv) v(fo) v(fr)

alterparam acdiff=0
alterparam accm=1
reset
ac {sweep}
write model_common.raw v(oin) v(od) v(ov) v(oim) i(vipin) i(vinin) i(vipd) i(vind) i(vipv) i(vinv)

alterparam accm=0
alterparam acdd=1
reset
ac {sweep}
write model_supply.raw v(oin) v(od) v(ov) v(oim) i(vipin) i(vinin) i(vipd) i(vind) i(vipv) i(vinv) v(xvref.mid) v(vrefb) v(vdd)

alterparam acdd=0
alterparam acout=1
reset
ac {sweep}
write model_output.raw v(oin) v(od) v(ov) i(vfy)

alterparam acout=0
alterparam acdiff=1
reset
noise v(oin) vdin {noise_sweep}
setplot previous
write model_noise_in.raw inoise_spectrum
noise v(od) vdd2 {noise_sweep}
setplot previous
write model_noise_diff.raw inoise_spectrum
noise v(ov) vdv {noise_sweep}
setplot previous
write model_noise_vref.raw inoise_spectrum
.endc
.end
"""

MISMATCH_COPIES = 20

# followers with mismatch on, each copy its own draw under the corner's seed
MISMATCH = """\
* Tick-Bridge model: op-amp offset spread
.include "{header}"
.include "{netlist}"
{blocks}

Vdd VDD 0 {{vdd}}
Iref VDD IBIAS 10u
Rref VDD IBIAS 10meg
xbias VDD 0 IBIAS 0 VBN_IN IB_DIFF IB_VREF bias
Vhalf HALF 0 {{vdd/2}}
Vthird THIRD 0 {{vdd/3}}
{copies}
.control
set num_threads=1
op
{prints}
.endc
.end
"""

CIRCUIT = """\
* Tick-Bridge model: the whole front end's supply gain, as in the psr bench
.include "{header}"
.include "{netlist}"
{top}
.include "{fixture}"
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
set num_threads=1
save v(out) v(vref) v(vdd) v(xdut.o1) v(xdut.o2)
alterparam acsup=1
reset
ac {sweep}
write model_circuit.raw v(out) v(vref) v(vdd) v(xdut.o1) v(xdut.o2)
.endc
.end
"""


def mismatch_deck(header_text, netlist, blocks):
    """The spread of each op-amp's offset from copies that draw their own mismatch."""
    if "MC_MM_SWITCH=0" not in header_text:
        raise SystemExit("model: the corner's header does not set MC_MM_SWITCH=0, so mismatch can't be turned on")
    copies, prints = [], []
    for index in range(MISMATCH_COPIES):
        copies += [f"xin{index} VDD 0 HALF IN{index} IN{index} VBN_IN 0 opamp_n",
                   f"xdiff{index} VDD 0 THIRD DF{index} DF{index} IB_DIFF opamp_p",
                   f"xvref{index} VDD 0 HALF VR{index} VR{index} IB_VREF opamp_vref"]
        prints += [f"let spread_in_{index} = v(in{index}) - v(half)",
                   f"let spread_diff_{index} = v(df{index}) - v(third)",
                   f"let spread_vref_{index} = v(vr{index}) - v(half)"]
    prints.append("print " + " ".join(f"spread_{name}_{index}" for name in model.OPAMPS
                                       for index in range(MISMATCH_COPIES)))
    return MISMATCH.format(header="mismatch_header.spice", netlist=netlist, blocks=blocks, copies="\n".join(copies),
                           prints="\n".join(prints))


def spreads(text):
    """Sample standard deviation of each op-amp's offset over the copies."""
    found = {}
    for line in text.split("\n"):
        if match := re.match(r"^spread_(\w+)_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip()):
            found.setdefault(match[1], {})[int(match[2])] = float(match[3])
    result = {}
    for name in model.OPAMPS:
        values = found.get(name, {})
        if sorted(values) != list(range(MISMATCH_COPIES)):
            raise SystemExit(f"model: {len(values)} of {MISMATCH_COPIES} offsets of {name} printed")
        result[name] = float(np.std(list(values.values()), ddof=1))
    return result


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error", log):
        raise SystemExit(f"model: ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return done.stdout


OPERATING_POINT = ("offset_in", "offset_diff", "offset_vref", "feedback_32", "feedback_8", "string_ohm",
                   "gate_32_ohm", "gate_8_ohm", "segment_ohm", "chopper_ohm")
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(text):
    """Each operating-point value, printed exactly once."""
    values = {}
    for line in text.split("\n"):
        if (match := PRINTED.match(line.strip())) and match[1] in OPERATING_POINT:
            if match[1] in values:
                raise SystemExit(f"model: {match[1]} printed twice")
            values[match[1]] = float(match[2])
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise SystemExit(f"model: the operating point lacks {', '.join(missing)}")
    return values


def one_plot(folder, name):
    plots = rawfile.read(folder / name)
    if len(plots) != 1:
        raise SystemExit(f"model: {name} holds {len(plots)} plots, expected 1")
    return plots[0]


def parameters(folder, stdout, corner, spread):
    op = printed(stdout)
    differential = one_plot(folder, "model_differential.raw")
    common = one_plot(folder, "model_common.raw")
    supply = one_plot(folder, "model_supply.raw")
    output = one_plot(folder, "model_output.raw")
    frequency = differential.scale.real
    for plot in (common, supply, output):
        if len(plot.scale) != len(frequency) or not np.allclose(plot.scale.real, frequency):
            raise SystemExit("model: the ac runs do not share one sweep")
    ripple = supply["v(vdd)"]

    def response(probe):
        return {"differential": differential[probe], "common": common[probe], "supply": supply[probe] / ripple}

    def opamp(name, probe, pins, offset, noise_file, load_farad, loaded=None):
        noise = one_plot(folder, noise_file)
        return {
            "offset_sigma_v": spread[name],
            "output": response(probe),
            "output_impedance": output[probe],
            "load_ohm": LOAD_OHM,
            "load_farad": load_farad,
            "input_p": response(f"i({pins[0]})"),
            "input_n": response(f"i({pins[1]})"),
            "differential_loaded": differential[loaded or probe],
            "offset_v": offset,
            "noise_frequency_hz": noise.scale.real,
            "noise_v": np.abs(noise["inoise_spectrum"]),
        }

    return model.Parameters(
        corner=corner,
        frequency_hz=frequency,
        opamps={
            "in": opamp("in", "v(oin)", ("vipin", "vinin"), op["offset_in"], "model_noise_in.raw", 0.0,
                        loaded="v(oim)"),
            "diff": opamp("diff", "v(od)", ("vipd", "vind"), op["offset_diff"], "model_noise_diff.raw", ADC_FARAD),
            "vref": opamp("vref", "v(ov)", ("vipv", "vinv"), op["offset_vref"], "model_noise_vref.raw", ADC_FARAD),
        },
        divider=supply["v(xvref.mid)"] / ripple,
        filter=differential["v(fo)"] - differential["v(fr)"],
        # ngspice gives a source's current into its positive pin
        filter_admittance=-output["i(vfy)"],
        gain_network={"ratio_32": 1 / op["feedback_32"], "ratio_8": 1 / op["feedback_8"],
                      "string_ohm": op["string_ohm"], "gate_32_ohm": op["gate_32_ohm"],
                      "gate_8_ohm": op["gate_8_ohm"]},
        diffamp_segment_ohm=op["segment_ohm"],
        chopper_ohm=op["chopper_ohm"],
        temperature_c=float(os.environ.get("SIGNOFF_TEMP", "27")),
    )


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    blocks = "\n".join(schematics(Path(netlist).read_text(), root, PARTS))

    stdout = run(folder, "model_blocks", BLOCKS.format(header=header, netlist=netlist, blocks=blocks, sweep=SWEEP,
                                                        noise_sweep=NOISE_SWEEP,
                                                        load_ohm=LOAD_OHM, adc_farad=ADC_FARAD,
                                                        names=" ".join(OPERATING_POINT)))
    header_text = Path(header).read_text()
    (folder / "mismatch_header.spice").write_text(header_text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    spread = spreads(run(folder, "model_mismatch", mismatch_deck(header_text, netlist, blocks)))
    params = parameters(folder, stdout, corner, spread)
    model.save(params, folder / "model_params.json")

    run(folder, "model_circuit", CIRCUIT.format(header=header, netlist=netlist, top=top_level(root),
                                                fixture=root / "benches" / "fixture.spice", sweep=SWEEP))
    circuit = one_plot(folder, "model_circuit.raw")
    measured = (circuit["v(out)"] - circuit["v(vref)"]) / circuit["v(vdd)"]
    measured_1m = measure.db(measure.gain_at(circuit.scale.real, measured, RIPPLE))

    result = model.evaluate(params)
    model_1m = measure.db(measure.gain_at(params.frequency_hz, result.supply_gain, RIPPLE))
    for name, value in model.figures(result).items():
        print(f"{name} = {value:.5g}")
    print(f"chopped_noise_uvrms is an estimate from .noise, since ngspice's devices are silent in transient: "
          f"each source weighted by its transfer to (D0 - D1)/2 with D0 and D1 {model.CHOP_INTERVAL * 1e6:g} us apart")
    print(f"transistor_supply_gain_1m_db = {measured_1m:.5g}")
    print(f"supply_gain_1m_db = {model_1m:.5g}")
    print(f"supply_gain_1m_delta_db = {abs(model_1m - measured_1m):.4g}")
    model.write_records(result, folder / "model_records.json", model_1m, measured_1m)


if __name__ == "__main__":
    sys.exit(main())
