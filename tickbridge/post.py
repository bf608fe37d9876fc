"""Figures that .meas can't make well, read from the raw files a bench wrote in its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile

GAIN = 32
STEP = 0.5
BAND = 0.001 * STEP


def load(name, count=1, folder=None):
    plots = rawfile.read(Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / name)
    if len(plots) != count:
        raise SystemExit(f"{name}: {len(plots)} plots, expected {count}")
    return plots[0] if count == 1 else plots


def show(name, value, digits=5):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")


def at(plot, values, frequency):
    return measure.gain_at(plot.scale, values, frequency)


# the psr bench's supply runs: figure suffix and raw file, bridge balanced and OUT - VREF at +0.5
# and -0.5 V
LEVELS = (("", "psr_supply.raw"), ("_high", "psr_supply_high.raw"), ("_low", "psr_supply_low.raw"))


def highest(plot, values, low, high):
    """Highest magnitude in dB over the band, which must lie within the sweep."""
    frequency = plot.scale
    if frequency[0] > low or frequency[-1] < high * (1 - 1e-9):
        raise SystemExit(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.max(20 * np.log10(np.abs(values[band]))))


def psr():
    supply = load("psr_supply.raw")
    out = supply["v(out)"] - supply["v(vref)"]
    ripple = supply["v(vdd)"]
    show("supply_gain_1m_db", measure.db(at(supply, out / ripple, 1e6)))
    show("supply_gain_1k_db", measure.db(at(supply, out / ripple, 1e3)))
    show("supply_gain_max_db", float(np.max(20 * np.log10(np.abs(out / ripple)))))

    # 1 to 100 MHz at the pins and at the adc's capacitors in track, at three output levels
    for level, name in LEVELS:
        plot = supply if name == "psr_supply.raw" else load(name)
        vdd = plot["v(vdd)"]
        pins = highest(plot, (plot["v(out)"] - plot["v(vref)"]) / vdd, 1e6, 100e6)
        adc = highest(plot, (plot["v(adco)"] - plot["v(adcr)"]) / vdd, 1e6, 100e6)
        show(f"supply_gain_hf_pins{level}_db", pins)
        show(f"supply_gain_hf_adc{level}_db", adc)
        show(f"out_ripple_hf{level}_db", highest(plot, plot["v(out)"] / vdd, 10e6, 100e6))
        show(f"vref_ripple_hf{level}_db", highest(plot, plot["v(vref)"] / vdd, 10e6, 100e6))
    inner = (supply["v(xdut.out_i)"] - supply["v(xdut.vref_i)"]) / ripple
    show("filter_1m_db", measure.db(at(supply, out / ripple, 1e6) / at(supply, inner, 1e6)))

    # shares at 1 MHz, each over the ripple at the pin
    o1, o2 = supply["v(xdut.o1)"], supply["v(xdut.o2)"]
    show("vref_ripple_1m_db", measure.db(at(supply, supply["v(vref)"] / ripple, 1e6)))
    show("o_common_1m_db", measure.db(at(supply, (o1 + o2) / 2 / ripple, 1e6)))
    show("o_differential_1m_db", measure.db(at(supply, (o1 - o2) / ripple, 1e6)))
    # in1 and in2 pass the ripple as 1/(1 + A) at 1 MHz, so their ratio shows the spread of their GBW
    show("o1_over_o2_1m_pct", (abs(at(supply, o1, 1e6)) / abs(at(supply, o2, 1e6)) - 1) * 100, 4)

    signal = load("psr_signal.raw")
    gain = (signal["v(out)"] - signal["v(vref)"]) / (signal["v(inp)"] - signal["v(inn)"])
    show("gain_1k", abs(at(signal, gain, 1e3)))
    show("psrr_1k_db", measure.psrr_db(at(supply, out / ripple, 1e3), at(signal, gain, 1e3)))
    show("psrr_1m_db", measure.psrr_db(at(supply, out / ripple, 1e6), at(signal, gain, 1e6)))

    ground = load("psr_ground.raw")
    bounce = (ground["v(out)"] - ground["v(vref)"]) / ground["v(vss_ip)"]
    show("gain_vss_1m_db", measure.db(at(ground, bounce, 1e6)))

    common = load("psr_common.raw")
    common_in = (common["v(inp)"] + common["v(inn)"]) / 2
    common_gain = (common["v(out)"] - common["v(vref)"]) / common_in
    show("cmrr_1k_db", measure.psrr_db(at(common, common_gain, 1e3), at(signal, gain, 1e3)))
    show("cmrr_1m_db", measure.psrr_db(at(common, common_gain, 1e6), at(signal, gain, 1e6)))
    pair = (common["v(xdut.o1)"] + common["v(xdut.o2)"]) / 2 / common_in
    show("o_over_common_in_1m", abs(at(common, pair, 1e6)))

    follower = load("psr_opamp.raw")
    error = follower["v(cmo)"] - follower["v(cmi)"]
    show("cmrr_diff_opamp_1k_db", measure.psrr_db(at(follower, error, 1e3), at(follower, follower["v(cmi)"], 1e3)))


def chopper_path():
    """The bridge's common-mode ripple turned differential between the pins and the pairs' gates,
    by the gates' difference and the pairs' input capacitance, times the signal gain."""
    supply, signal = load("chopper_supply.raw"), load("chopper_signal.raw")
    added = (supply["v(xinamp.in1)"] - supply["v(xinamp.in2)"]) - (supply["v(inp)"] - supply["v(inn)"])
    gain = (signal["v(out)"] - signal["v(vref)"]) / (signal["v(inp)"] - signal["v(inn)"])
    show("path_1m_db", measure.db(at(supply, added / supply["v(vdd)"], 1e6) * at(signal, gain, 1e6)))


def swing():
    sweep = load("gain32_sweep.raw")
    out = sweep["v(out)"] - sweep["v(vref)"]
    differential = sweep["v(inp)"] - sweep["v(inn)"]
    slope = np.gradient(out, differential)
    middle = int(np.argmin(np.abs(out)))
    inside = np.abs(slope / slope[middle] - 1) <= 0.01
    low = high = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(out) - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == len(out) - 1:
        raise SystemExit("swing: the sweep does not reach the end of the linear range")
    show("swing_low_v", out[low])
    show("swing_high_v", out[high])

    # deviation from the line through the ends of OUT - VREF = -0.5 and +0.5 V, over the 1 V span
    show("nonlinearity_endpoint_pct", measure.endpoint_nonlinearity(differential, out, -STEP, STEP) * 100, 4)


LOOPS = {
    "in1": (("v(d1)", "v(o1)", "i(vb1)"), 1),
    "in2": (("v(d2)", "v(o2)", "i(vb2)"), 1),
    "cm": (("v(d1)", "v(o1)", "i(vb1)"), ("v(d2)", "v(o2)", "i(vb2)"), 1),
    "dm": (("v(d1)", "v(o1)", "i(vb1)"), ("v(d2)", "v(o2)", "i(vb2)"), -1),
    "diff": (("v(out_i)", "v(sout_i)", "i(vb4)"), 1),
    "vref": (("v(vref_i)", "v(svref_i)", "i(vb3)"), 1),
}

NAMES = {
    "in1_32": "in1", "in2_32": "in2", "in1_8": "in1_gain8", "in2_8": "in2_gain8",
    "cm_32": "cm_32", "dm_32": "dm_32", "cm_8": "cm_8", "dm_8": "dm_8", "diff": "diff", "vref": "vref",
}


def loop_gain(name, folder=None):
    kind = name.split("_")[0]
    runs = [load(f"loop_{name}_v.raw", folder=folder), load(f"loop_{name}_i.raw", folder=folder)]
    probes = LOOPS[kind]
    vectors = []
    for run in runs:
        if len(probes) == 2:
            vectors += [run[probe] for probe in probes[0]]
        else:
            vectors += [run[first] + probes[2] * run[second] for first, second in zip(probes[0], probes[1])]
    return runs[0].scale, measure.tian_loop_gain(*vectors, iac=2.0 if len(probes) == 3 else 1.0)


def loop():
    low_end = {}
    for name, label in NAMES.items():
        frequency, loop = loop_gain(name)
        margin, unity = measure.phase_margin(frequency, loop)
        show(f"pm_{label}_deg", margin, 4)
        if name in ("in1_32", "in1_8", "cm_32", "diff", "vref"):
            show(f"ugf_{label}_mhz", unity / 1e6, 4)
        if name in ("in1_32", "diff", "vref"):
            low_end[label] = loop[0]
    for label, value in low_end.items():
        show(f"loop_1k_{label}_db", measure.db(value), 4)


def inamp_loop():
    """in1 and in2 of the drawn input stage alone, each loop and the pair's two modes at both gains"""
    for name in ("in1_32", "in2_32", "in1_8", "in2_8", "cm_32", "dm_32", "cm_8", "dm_8"):
        frequency, loop = loop_gain(name)
        margin, unity = measure.phase_margin(frequency, loop)
        show(f"pm_{NAMES[name]}_deg", margin, 4)
        show(f"ugf_{NAMES[name]}_mhz", unity / 1e6, 4)


def buffer_loop(prefix, label=""):
    """one op-amp alone in its own loop, broken between OUT and SENSE"""
    runs = [load(f"{prefix}_v.raw"), load(f"{prefix}_i.raw")]
    vectors = [run[probe] for run in runs for probe in ("v(out)", "v(sense)", "i(vb)")]
    loop = measure.tian_loop_gain(*vectors)
    margin, unity = measure.phase_margin(runs[0].scale, loop)
    show(f"pm_{label}deg", margin, 4)
    show(f"ugf_{label}mhz", unity / 1e6, 4)
    show(f"loop_1k_{label}db", measure.db(loop[0]), 4)


def diffamp_loop():
    buffer_loop("diffamp_loop")


def vref_loop():
    buffer_loop("vref_loop", "vref_")


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise SystemExit(f"no samples between {start} and {stop} s")
    return float(np.mean(values[inside]))


def step():
    edge = 2e-6
    diff = load("step_diff.raw")
    time, out = diff.scale, diff["v(out)"] - diff["v(vref)"]
    initial, final = window(time, out, edge - 0.5e-6, edge), window(time, out, time[-1] - 0.5e-6, time[-1])
    if abs(final - initial - STEP) > 0.05 * STEP:
        raise SystemExit(f"step: the output moved {final - initial:.4f} V, not {STEP} V")
    after = time >= edge
    show("settle_us", measure.settling_time(time, out, edge, final, BAND) * 1e6, 4)
    show("overshoot_pct", measure.overshoot(time[after], out[after], initial, final) * 100, 4)

    common = load("step_cm.raw")
    time, out = common.scale, common["v(out)"] - common["v(vref)"]
    before, final = window(time, out, edge - 0.5e-6, edge), window(time, out, time[-1] - 0.5e-6, time[-1])
    after = time >= edge
    show("cm_step_peak_mv", float(np.max(np.abs(out[after] - before))) * 1e3, 4)
    show("cm_step_shift_mv", (final - before) * 1e3, 4)
    moved = np.abs(out[after] - final) > BAND
    show("cm_settle_us", measure.settling_time(time, out, edge, final, BAND) * 1e6 if moved.any() else 0.0, 4)


# op-amp, node, time of its rising edge (each falls 3 us later), part of the step read.
# the input edge reaches O1 and O2 through the pair's gate capacitance and the feed-forward
# capacitor, about 40 % of the step at once, so their slope is read above that. the sense
# steps take 20 ns to pass, and VREF keeps its rate only to about 60 % of its 0.4 V step.
SLEW_EDGES = (("in1", "v(o1)", 1e-6, (0.5, 0.9)), ("in2", "v(o2)", 1e-6, (0.5, 0.9)),
              ("diff", "v(out_i)", 7e-6, (0.4, 0.7)), ("vref", "v(vref_i)", 13e-6, (0.3, 0.6)))


def slew():
    run = load("slew.raw")
    spreads = []
    for name, node, rise, span in SLEW_EDGES:
        for edge, start in (("rise", rise), ("fall", rise + 3e-6)):
            inside = (run.scale >= start - 0.1e-6) & (run.scale <= start + 2.9e-6)
            rate, spread = measure.slew_limited_rate(run.scale[inside], run[node][inside], span)
            show(f"slew_{name}_{edge}_v_per_us", abs(rate) / 1e6, 4)
            spreads.append(spread)
    show("slew_spread_max_pct", max(spreads) * 100, 3)


RIPPLE = 1e6
ADC_SAMPLES = 200


def adc_samples(plot):
    """Every ADC sample of OUT - VREF, each read mid-hold, with its sampling instant."""
    clock = plot["v(ck)"]
    level = (clock.max() + clock.min()) / 2
    opening = measure.clock_edges(plot.scale, clock, level, falling=True)
    closing = measure.clock_edges(plot.scale, clock, level, falling=False)
    if len(opening) == 0:
        raise SystemExit("the adc clock never opens its switch")
    closing = closing[closing > opening[0]]
    count = min(len(opening), len(closing))
    instants = opening[:count]
    held = np.interp((instants + closing[:count]) / 2, plot.scale, plot["v(adco)"] - plot["v(adcr)"])
    return instants, held


def adc_record(plot):
    """The first ADC_SAMPLES samples of OUT - VREF, with their sampling instants."""
    instants, held = adc_samples(plot)
    if len(instants) < ADC_SAMPLES:
        raise SystemExit(f"only {len(instants)} adc samples, {ADC_SAMPLES} needed")
    return instants[:ADC_SAMPLES], held[:ADC_SAMPLES]


def main_function():
    fits, inputs, ripples, ripple_inputs = [], [], [], []
    for name in ("main_low.raw", "main_high.raw"):
        run = load(name)
        instants, held = adc_record(run)
        start = instants[0]
        periods = int(round(len(instants) * np.mean(np.diff(instants)) * RIPPLE))
        stop = start + periods / RIPPLE
        differential = run["v(inp)"] - run["v(inn)"]
        fits.append(measure.sine_fit(instants, held, RIPPLE))
        inputs.append(measure.time_average(run.scale, differential, start, stop))
        ripples.append(measure.fourier_phasor(run.scale, run["v(vdd)"], RIPPLE, start, periods))
        ripple_inputs.append(measure.fourier_phasor(run.scale, differential, RIPPLE, start, periods))

    # the sample means are taken over whole alias periods, so the ripple drops out of the gain
    gain = (fits[1][0] - fits[0][0]) / (inputs[1] - inputs[0])
    show("gain_adc", gain)
    show("gain_error_pct", abs(gain / GAIN - 1) * 100, 4)

    # each imbalance also turns imb times the ripple into input signal, with opposite signs in
    # the two runs, so the mean of their phasors is the supply path alone
    ripple = abs(ripples[0] + ripples[1]) / 2
    show("ripple_1m_mv", ripple * 1e3, 4)
    show("supply_gain_1m_db", measure.db((fits[0][1] + fits[1][1]) / 2) - measure.db(ripple), 4)
    show("gain_1m_adc", abs((fits[1][1] - fits[0][1]) / (ripple_inputs[1] - ripple_inputs[0])), 4)


# every chopped sample waits the t_chop row's limit after its toggle
T_CHOP = 20e-6
CHOP_STEP = 1.0
CHOP_BAND = 1e-4 * CHOP_STEP


def chop_toggles(run):
    level = float(np.mean(run["v(vdd)"])) / 2
    edges = [measure.clock_edges(run.scale, run["v(chop)"], level, falling=falling) for falling in (False, True)]
    return np.sort(np.concatenate(edges))


def one_toggle(run, name):
    toggles = chop_toggles(run)
    if len(toggles) != 1:
        raise SystemExit(f"{name}: CHOP toggles {len(toggles)} times, once expected")
    return float(toggles[0])


def locked_pair(run, toggle):
    """D0, the last sample before the toggle, and D1, the last of the record, with their instants."""
    instants, held = adc_samples(run)
    before = np.flatnonzero(instants < toggle)
    if len(before) == 0:
        raise SystemExit("no adc sample before the chop toggle")
    first, last = before[-1], len(instants) - 1
    if instants[last] - toggle < T_CHOP:
        raise SystemExit(f"D1 comes {(instants[last] - toggle) * 1e6:.2f} us after the toggle, "
                         f"less than {T_CHOP * 1e6:g} us")
    periods = (instants[last] - instants[first]) * RIPPLE
    if abs(periods - round(periods)) > 1e-3:
        raise SystemExit(f"D0 and D1 are {periods:.4f} ripple periods apart, not a whole number")
    return instants[first], held[first], instants[last], held[last]


def pin_ripple(run, start, stop):
    """Phasor of the 1 MHz ripple at the VDD pin over whole periods from start; the aggressor must be on."""
    periods = int(round((stop - start) * RIPPLE))
    ripple = measure.fourier_phasor(run.scale, run["v(vdd)"], RIPPLE, start, periods)
    if abs(ripple) < 1e-3:
        raise SystemExit(f"the 1 MHz ripple at VDD is {abs(ripple) * 1e3:.3f} mV: the aggressor is off")
    return ripple


def chop_offset():
    chopped, held = load("chop_offset.raw"), load("chop_offset_held.raw")
    toggle = one_toggle(chopped, "chop_offset")
    if len(chop_toggles(held)):
        raise SystemExit("chop_offset: CHOP moves in the run that holds it")
    start, d0, stop, d1 = locked_pair(chopped, toggle)
    start_held, h0, stop_held, h1 = locked_pair(held, toggle)
    if abs(start_held - start) > 1e-9 or abs(stop_held - stop) > 1e-9:
        raise SystemExit("chop_offset: the two runs sample at different instants")

    show("ripple_1m_mv", abs(pin_ripple(chopped, start, stop)) * 1e3, 4)
    show("residual_uv", (d0 - d1) / 2 / GAIN * 1e6, 4)
    show("floor_uv", abs(h0 - h1) / 2 / GAIN * 1e6, 4)
    show("offset_mv", (d0 + d1) / 2 / GAIN * 1e3, 4)


def chop():
    halves, inputs, settles = [], [], []
    for name in ("chop_high.raw", "chop_low.raw"):
        run = load(name)
        toggle = one_toggle(run, name)
        start, d0, stop, d1 = locked_pair(run, toggle)
        if abs(abs(d0 - d1) - CHOP_STEP) > 0.05 * CHOP_STEP:
            raise SystemExit(f"{name}: the toggle moved the samples by {d0 - d1:.4f} V, not {CHOP_STEP} V")
        pin_ripple(run, start, stop)
        halves.append((d0 - d1) / 2)
        inputs.append(measure.time_average(run.scale, run["v(inp)"] - run["v(inn)"], start, stop))

        # the ripple at OUT exceeds the band, so OUT - VREF is timed against its own last period
        out = run["v(out)"] - run["v(vref)"]
        settles.append(measure.periodic_settling_time(run.scale, out, toggle, 1 / RIPPLE, CHOP_BAND))
        show(f"settle_{'fall' if d1 < d0 else 'rise'}_us", settles[-1] * 1e6, 4)

    if not halves[0] > 0 > halves[1]:
        raise SystemExit(f"chop: (D0 - D1)/2 is {halves[0]:.4f} and {halves[1]:.4f} V, not of opposite signs")
    gain = (halves[0] - halves[1]) / (inputs[0] - inputs[1])
    show("settle_us", max(settles) * 1e6, 4)
    show("gain", gain)
    show("gain_error_pct", abs(gain / GAIN - 1) * 100, 4)

    # pairs off the ripple's period, one sample of each in either window
    run = load("chop_unlocked.raw")
    toggle = one_toggle(run, "chop_unlocked.raw")
    instants, held = adc_samples(run)
    low = np.flatnonzero(instants < toggle)[:ADC_SAMPLES]
    high = np.flatnonzero(instants >= toggle + T_CHOP)[:ADC_SAMPLES]
    if min(len(low), len(high)) < ADC_SAMPLES:
        raise SystemExit(f"chop_unlocked.raw: {len(low)} and {len(high)} samples, {ADC_SAMPLES} needed in each window")
    first, second = instants[low], instants[high]
    periods = int((second[-1] - first[0]) * RIPPLE)
    ripple = pin_ripple(run, first[0], first[0] + periods / RIPPLE)
    supply, offset = measure.pair_tone_gain(first, second, (held[low] - held[high]) / 2, RIPPLE, ripple)
    show("supply_gain_1m_db", measure.db(supply), 4)
    show("supply_gain_1m_unchopped_db", measure.db(measure.sine_fit(first, held[low], RIPPLE)[1] / ripple), 4)
    show("unlocked_offset_uv", offset / GAIN * 1e6, 4)


# the modes bench's runs: raw file and its events, each a name, the edge, the next edge and the
# level of OUT - VREF that it must reach. the first run holds the bridge imbalance, whose level
# goes unchecked, the other two a full-scale output at gain 32
MODE_RUNS = (
    ("modes.raw", (("powerup", 5e-6, 40e-6, None), ("sel01", 40e-6, 65e-6, None),
                   ("sel11", 65e-6, 90e-6, None), ("sel10", 90e-6, 115e-6, None))),
    ("modes_full_high.raw", (("gain32_high", 5e-6, 30e-6, STEP), ("gain8_high", 30e-6, 55e-6, STEP / 4))),
    ("modes_full_low.raw", (("gain32_low", 5e-6, 30e-6, -STEP), ("gain8_low", 30e-6, 55e-6, -STEP / 4))),
)


def recoveries(name, events):
    """Time for OUT - VREF to enter the band about the mean of the last 2 us before the next event."""
    run = load(name)
    time, out = run.scale, run["v(out)"] - run["v(vref)"]
    times = []
    for event, start, stop, expected in events:
        inside = (time >= start) & (time <= stop)
        final = window(time, out, stop - 2e-6, stop)
        tail = (time >= stop - 2e-6) & inside
        if np.ptp(out[tail]) > BAND:
            print(f"{event}: OUT still moves by {np.ptp(out[tail]) * 1e3:.2f} mV at the end of its phase")
            recovery = (stop - start) * 1e6
        # a select change that never took would read as no recovery at all
        elif expected is not None and abs(final - expected) > 0.05 * STEP:
            raise SystemExit(f"{event}: OUT - VREF settles at {final:.4f} V, expected near {expected:.4f} V")
        elif np.all(np.abs(out[inside] - final) <= BAND):
            recovery = 0.0
        else:
            recovery = measure.settling_time(time[inside], out[inside], start, final, BAND) * 1e6
        show(f"recover_{event}_us", recovery, 4)
        show(f"out_{event}_mv", final * 1e3, 4)
        times.append(recovery)
    return times


def modes():
    first, *full = MODE_RUNS
    show("recover_us", max(recoveries(*first)), 4)
    show("recover_full_scale_us", max(time for run in full for time in recoveries(*run)), 4)


# the wake-up run starts in PD with the reference off, and PD falls at WAKE_EDGE with the
# reference coming on. the sequence run's PD pulses end at SEQUENCE_EDGES, each final read over
# the last 2 us before the next event
CURRENT_WINDOW = (0.5e-6, 2.5e-6)
WAKE_EDGE = 3e-6
SEQUENCE_EDGES = (("pd1", 3.5e-6, 25e-6), ("pd2", 26.5e-6, 48e-6))
SETTLED = 2e-6


def settled_value(time, out, stop, name):
    tail = (time >= stop - SETTLED) & (time <= stop)
    spread = float(np.ptp(out[tail]))
    if spread > BAND:
        print(f"{name}: OUT - VREF still moves by {spread * 1e3:.3f} mV before {stop * 1e6:.1f} us")
    return measure.time_average(time, out, stop - SETTLED, stop), spread <= BAND


def pd_current(plot, name):
    """Mean IP current over the window, which must be flat: both halves agree within 10 %."""
    start, stop = CURRENT_WINDOW
    middle = (start + stop) / 2
    halves = [measure.time_average(plot.scale, plot["i(vipdd)"], *span) for span in ((start, middle), (middle, stop))]
    mean = sum(halves) / 2
    if abs(halves[0] - halves[1]) > 0.1 * abs(mean):
        raise SystemExit(f"{name}: the PD current moves from {halves[0] * 1e9:.4g} to {halves[1] * 1e9:.4g} nA "
                         "across its window")
    show(name, mean * 1e9, 4)


def powerdown():
    wake = load("powerdown_wake.raw")
    pd_current(wake, "pd_current_na")
    pd_current(load("powerdown_reference.raw"), "pd_current_reference_na")

    time, out = wake.scale, wake["v(out)"] - wake["v(vref)"]
    final, steady = settled_value(time, out, time[-1], "wake")
    if not steady or abs(final - STEP) > 0.05 * STEP:
        raise SystemExit(f"wake: OUT - VREF ends at {final:.4f} V, not settled near {STEP} V")
    show("out_awake_v", final)
    show("wake_up_us", measure.settling_time(time, out, WAKE_EDGE, final, BAND) * 1e6, 4)

    # the first pulse ends with CHOP high at gain 8, the second in the wake-up run's state
    run = load("powerdown_sequence.raw")
    time, out = run.scale, run["v(out)"] - run["v(vref)"]
    recoveries = []
    for (name, edge, stop), expected in zip(SEQUENCE_EDGES, (-STEP / 4, final)):
        inside = (time >= edge) & (time <= stop)
        value, steady = settled_value(time, out, stop, name)
        if name == "pd2":
            steady = steady and abs(value - final) <= BAND
            value = final
        if abs(value - expected) > 0.05 * STEP:
            raise SystemExit(f"{name}: OUT - VREF settles at {value:.4f} V, expected near {expected:.4f} V")
        if steady:
            recovery = measure.settling_time(time[inside], out[inside], edge, value, BAND) * 1e6
        else:
            print(f"{name}: OUT - VREF is not within {BAND * 1e3:.1f} mV of {value:.5f} V by {stop * 1e6:.1f} us")
            recovery = (stop - edge) * 1e6
        show(f"recover_{name}_us", recovery, 4)
        recoveries.append(recovery)
    show("pd_sequence_recovery_us", max(recoveries), 4)


# the co-simulated sequencer: two pairs, codes of a 16-bit adc over 1.8 V, sums of 26 bits with
# one fractional bit. D0 and D1 of a pair must be whole ripple periods apart within 1 ns, against
# a clock cycle of 31.25 ns
COSIM_PAIRS = 2
COSIM_SAMPLES = 2 * COSIM_PAIRS
CODE_BITS = 16
SUM_BITS = 26
CODE_LSB = 1.8 / 2 ** CODE_BITS
LOGIC_HIGH = 1.8
LEVEL_HIGH = 1.0
SPACING_TOLERANCE = 1e-9


def rising_edges(run, node, high):
    return measure.clock_edges(run.scale, run[node], high / 2, falling=False)


def signed_word(run, prefix, width, instant, high):
    """The two's complement word on the nodes prefix0 (lsb) up, read at the instant."""
    bits = np.array([np.interp(instant, run.scale, run[f"v({prefix}{index})"]) for index in range(width)]) / high
    if np.any((bits > 0.05) & (bits < 0.95)):
        raise SystemExit(f"{prefix}: a bit is between levels at {instant * 1e6:.4f} us")
    value = sum(int(bit > 0.5) << index for index, bit in enumerate(bits))
    return value - (1 << width) if value >> (width - 1) else value


def cosim_figures(run):
    """Figures of one co-simulated measurement, and the reason it has no result, if any.

    Each code pairs with the adc_start before it. A pair counts as a spacing mismatch when its
    samples are not one with CHOP low (D0) and one with CHOP high (D1), and every missing sample
    or pair counts as a mismatch.
    """
    starts = rising_edges(run, "v(adc_start)", LEVEL_HIGH)
    valids = rising_edges(run, "v(adc_valid)", LEVEL_HIGH)
    dones = rising_edges(run, "v(done)", LEVEL_HIGH)
    seen = len(valids)
    count = min(len(starts), seen, COSIM_SAMPLES)
    starts = starts[:count]
    codes = [signed_word(run, "data", CODE_BITS, instant, LEVEL_HIGH) for instant in valids[:count]]
    held = np.interp(starts, run.scale, run["v(adco)"] - run["v(adcr)"])
    chop_high = np.interp(starts, run.scale, run["v(chop)"]) > LOGIC_HIGH / 2
    figures = {"samples": seen}

    reasons = []
    if seen != COSIM_SAMPLES:
        reasons.append(f"{seen} adc samples, {COSIM_SAMPLES} expected")
    if len(dones) != 1:
        reasons.append(f"done rose {len(dones)} times, once expected")
    if np.max(run["v(error)"]) > LEVEL_HIGH / 2:
        reasons.append("error was raised")
    if len(starts) < seen:
        reasons.append(f"{seen} adc_valid pulses against {len(starts)} adc_start")

    figures["code_mismatches"] = COSIM_SAMPLES - count + sum(
        abs(code - volts / CODE_LSB) > 0.5 for code, volts in zip(codes, held))

    spacing = 0
    for pair in range(COSIM_PAIRS):
        first, second = 2 * pair, 2 * pair + 1
        if second >= count or chop_high[first] == chop_high[second]:
            spacing += 1
            continue
        periods = (starts[second] - starts[first]) * RIPPLE
        spacing += abs(periods - round(periods)) / RIPPLE > SPACING_TOLERANCE or round(periods) < 1
    figures["spacing_mismatches"] = spacing

    if reasons:
        figures["result_mismatch"] = figures["offset_mismatch"] = 1
        return figures, "; ".join(reasons)

    # the sums hold (D0 - D1)/2 and (D0 + D1)/2 with one fractional bit, so their words are the
    # plain sums of the codes
    signs = np.where(chop_high, -1, 1)
    result = signed_word(run, "result", SUM_BITS, dones[0], LEVEL_HIGH)
    offset = signed_word(run, "offset", SUM_BITS, dones[0], LEVEL_HIGH)
    figures["result_mismatch"] = int(result != sum(sign * code for sign, code in zip(signs, codes)))
    figures["offset_mismatch"] = int(offset != sum(codes))

    pin_ripple(run, starts[0], starts[-1])
    differential = measure.time_average(run.scale, run["v(inp)"] - run["v(inn)"], starts[0], starts[-1])
    figures["gain_error_pct"] = (result / 2 / COSIM_PAIRS / (GAIN * differential / CODE_LSB) - 1) * 100
    return figures, ""


def cosim_chop():
    figures, reason = cosim_figures(load("cosim_chop.raw"))
    for name in ("samples", "result_mismatch", "offset_mismatch", "code_mismatches", "spacing_mismatches"):
        show(name, figures[name])
    if reason:
        raise SystemExit(f"cosim_chop: no result to judge: {reason}")
    show("gain_error_pct", figures["gain_error_pct"], 4)


BENCHES = {"psr": psr, "chopper_path": chopper_path, "swing": swing, "loop": loop, "step": step, "main": main_function, "modes": modes,
           "diffamp_loop": diffamp_loop, "inamp_loop": inamp_loop, "vref_loop": vref_loop, "slew": slew,
           "powerdown": powerdown, "chop_offset": chop_offset,
           "chop": chop, "cosim_chop": cosim_chop}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m tickbridge.post {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
