"""Model of the front end: the instrumentation amplifier's equations on op-amps characterised at one corner.

Each op-amp is its measured open-loop response as a linear three-port: the output and the
current drawn by each input are Gp vp + Gn vn + S vdd, with Gp per volt on the non-inverting
input, Gn per volt on the inverting one and S per volt of supply ripple, complex over
frequency and taken with the next stage as load. The resistor networks are ideal ratios whose
values come from the same block simulations. The output filter passes OUT_I - VREF_I to
OUT - VREF by its differential transfer H, from a block simulation of the cell driven in
anti-phase into the ADC's 2 pF on each pin, so every supply path reaches the pins times H. Its
input admittance Yf, one input driven and the other held, loads diffamp and the VREF buffer.

The chopped mode takes D0 with CHOP low and D1 with CHOP high, CHOP_INTERVAL apart, and reads
(D0 - D1)/2 as G (INP - INN). Its noise is an estimate from .noise, since ngspice's devices are
silent in transient.
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
BRIDGE_COMMON = 0.5
# time between D0 and D1, the t_chop budget, so CHOP can toggle at up to 25 kHz
CHOP_INTERVAL = 20e-6
GAINS = (8, 32)
NOISE_BAND = (10.0, 10e3)
OPAMPS = ("in", "diff", "vref")
PORTS = ("output", "input_p", "input_n")
RUNS = ("differential", "common", "supply")
OPAMP_KEYS = (*PORTS, "output_impedance", "load_ohm", "load_farad", "differential_loaded", "offset_v",
              "offset_sigma_v", "noise_frequency_hz", "noise_v")
NETWORK_KEYS = ("ratio_32", "ratio_8", "string_ohm", "gate_32_ohm", "gate_8_ohm")
# noise sources that the chopper reverses with the signal; every other one sits behind it
AHEAD_OF_SWAP = ("chopper",)


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    frequency_hz: np.ndarray
    opamps: dict
    divider: np.ndarray
    filter: np.ndarray
    filter_admittance: np.ndarray
    gain_network: dict
    diffamp_segment_ohm: float
    chopper_ohm: float
    temperature_c: float


@dataclass
class Result:
    corner: str
    gain: int
    frequency_hz: np.ndarray
    supply_paths: dict
    filter: np.ndarray
    supply_gain: np.ndarray
    gain_errors: dict
    gain_error: float
    offsets: dict
    offset_v: float
    offset_sigma_v: float
    noise_frequency_hz: np.ndarray
    noise_sources: dict
    noise_density: np.ndarray
    noise_rms: float
    chop_interval_s: float
    chopped_noise_sources: dict
    chopped_noise_density: np.ndarray
    chopped_noise_rms: float


# op-amp ports

def port(response):
    """Gp, Gn and S of one port, from the differential run (vp = 1), the common run
    (vp = vn = 1) and the supply run (vdd = 1)."""
    return response["differential"], response["common"] - response["differential"], response["supply"]


def follower_parts(opamp, vin):
    """Unity follower, vn = out, out = (Gp vin + S vdd)/(1 - Gn): the input's part and the supply's."""
    gp, gn, supply = port(opamp["output"])
    return gp * vin / (1 - gn), supply / (1 - gn)


def loaded_follower_parts(opamp, vin, frequency, admittance):
    """Unity follower driving its characterisation resistor and an admittance Y in place of its
    characterisation load: out (1 + Zo Y') = Gp vin + Gn out + S vdd with the unloaded port."""
    impedance, gp, gn, supply = open_circuit(opamp, frequency)
    scale = 1 + impedance * (1 / opamp["load_ohm"] + admittance) - gn
    return gp * vin / scale, supply / scale


def input_pair_differential(opamp, ratio):
    """O1 - O2 per volt of INP - INN at low frequency, the string feeding back 1/ratio of
    O1 - O2, with the op-amp under its differential load."""
    gain = opamp["differential_loaded"][0]
    return (gain / (1 + gain / ratio)).real


def open_circuit(opamp, frequency):
    """Output impedance and unloaded output port of an op-amp characterised into R || C.

    The current run gives Zm = Zo || load, so Zo = 1/(1/Zm - Yload), and each loaded response
    is the unloaded one times Zload/(Zload + Zo).
    """
    load = 1 / opamp["load_ohm"] + 2j * np.pi * frequency * opamp["load_farad"]
    impedance = 1 / (1 / opamp["output_impedance"] - load)
    scale = 1 + impedance * load
    gp, gn, supply = port(opamp["output"])
    return impedance, gp * scale, gn * scale, supply * scale


def difference_amplifier(params, o1, o2, ref, vdd):
    """OUT of four equal resistors R and two equal shunts R, from the nodal equations

        3 P + R i_P = O1 + REF
        3 N + R i_N = O2 + OUT
        OUT = Gp P + Gn N + S vdd - Zo ((OUT - N)/R + Yf OUT)

    with the op-amp's input currents i = Gp P + Gn N + S vdd of its input ports, and its
    unloaded output port behind Zo driving the feedback resistor and the output filter.
    """
    opamp = params.opamps["diff"]
    resistance = 2 * params.diffamp_segment_ohm
    frequency = np.asarray(params.frequency_hz, dtype=float)
    impedance, out_p, out_n, out_s = open_circuit(opamp, frequency)
    load = params.filter_admittance
    ip_p, ip_n, ip_s = port(opamp["input_p"])
    in_p, in_n, in_s = port(opamp["input_n"])
    ones, zeros = np.ones_like(out_p), np.zeros_like(out_p)
    matrix = np.stack([
        np.stack([3 + resistance * ip_p, resistance * ip_n, zeros], axis=-1),
        np.stack([resistance * in_p, 3 + resistance * in_n, -ones], axis=-1),
        np.stack([-out_p, -out_n - impedance / resistance, 1 + impedance / resistance + impedance * load], axis=-1),
    ], axis=-2)
    drive = np.stack([(o1 + ref) * ones - resistance * ip_s * vdd, o2 * ones - resistance * in_s * vdd,
                      out_s * vdd], axis=-1)
    return np.linalg.solve(matrix, drive[..., None])[..., 2, 0]


def difference_weights(params):
    """Weights of VREF, of the common mode of O1 and O2, and of VDD in OUT - VREF."""
    ref = difference_amplifier(params, 0, 0, 1, 0) - 1
    common = difference_amplifier(params, 1, 1, 0, 0)
    supply = difference_amplifier(params, 0, 0, 0, 1)
    return ref, common, supply


# supply transfer

def supply_paths(params):
    """(OUT_I - VREF_I) per volt of VDD ripple ahead of the filter, path by path; the paths add in phase.

    VREF is the divider through the buffer plus the buffer's own supply path. O1 and O2 carry
    half the ripple as bridge common mode plus their own supply path. in1 and in2 are alike,
    so their difference is zero here and is left to the mismatch samples of the benches.
    """
    amps = params.opamps
    ref_weight, common_weight, diff_supply = difference_weights(params)
    frequency = np.asarray(params.frequency_hz, dtype=float)
    vref_divider, vref_supply = loaded_follower_parts(amps["vref"], params.divider, frequency,
                                                      params.filter_admittance)
    bridge, in_supply = follower_parts(amps["in"], BRIDGE_COMMON)
    return {
        "vref_divider": ref_weight * vref_divider,
        "vref_buffer_supply": ref_weight * vref_supply,
        "bridge_common": common_weight * bridge,
        "input_pair_supply": common_weight * in_supply,
        "input_pair_difference": np.zeros_like(params.frequency_hz, dtype=complex),
        "diffamp_supply": diff_supply,
    }


# gain error

def gain_errors(params, gain):
    """Relative gain errors at low frequency, each a factor of the gain: string ratio, in1 and
    in2 loop, difference amplifier loop."""
    ratio = params.gain_network[f"ratio_{gain}"]
    pair = input_pair_differential(params.opamps["in"], ratio)
    difference = difference_amplifier(params, 0.5, -0.5, 0, 0)
    return {
        "string_ratio": ratio / gain - 1,
        "input_pair_loop": pair / ratio - 1,
        "diffamp_loop": float(difference[0].real) - 1,
    }


def total_gain_error(errors):
    return float(np.prod([1 + value for value in errors.values()]) - 1)


# offset

def offsets(params, gain):
    """Input offset of each op-amp referred to the input, systematic and one sigma of mismatch.

    in1 and in2 are alike, so their systematic offsets cancel and their spreads add. The
    difference amplifier's op-amp has a noise gain of 3. The VREF buffer moves OUT and VREF
    together. These are the normal mode's. In the chopped mode every one of them is zero by
    construction, because the swap reverses the signal and not the offsets, so (D0 - D1)/2
    holds none of them.
    """
    amps = params.opamps
    return {
        "input_pair": {"systematic_v": 0.0, "sigma_v": np.sqrt(2) * amps["in"]["offset_sigma_v"]},
        "diffamp": {"systematic_v": 3 * amps["diff"]["offset_v"] / gain,
                    "sigma_v": 3 * amps["diff"]["offset_sigma_v"] / gain},
        "vref_buffer": {"systematic_v": 0.0, "sigma_v": 0.0},
    }


# noise

def thermal(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def noise_sources(params, gain):
    """Input-referred noise power density of each source, V^2/Hz, on the noise sweep."""
    amps, network = params.opamps, params.gain_network
    frequency = np.asarray(amps["in"]["noise_frequency_hz"])
    temperature = params.temperature_c
    ratio = network[f"ratio_{gain}"]
    shunt = network["string_ohm"] / ratio
    series = (network["string_ohm"] - shunt) / 2
    segment_pair = 2 * params.diffamp_segment_ohm

    def on_sweep(name):
        opamp = amps[name]
        return np.interp(np.log10(frequency), np.log10(opamp["noise_frequency_hz"]), opamp["noise_v"])

    ones = np.ones_like(frequency)
    return {
        "chopper": 2 * thermal(params.chopper_ohm, temperature) * ones,
        "in1_and_in2": 2 * on_sweep("in") ** 2,
        "gates": 2 * thermal(network[f"gate_{gain}_ohm"], temperature) * ones,
        "string_shunt": thermal(shunt, temperature) * ones,
        "string_series": 2 * thermal(series, temperature) * ones / ratio ** 2,
        "diffamp_opamp": (3 * on_sweep("diff")) ** 2 / ratio ** 2,
        "diffamp_resistors": 6 * thermal(segment_pair, temperature) * ones / ratio ** 2,
    }


def chop_transfer(frequency, interval, ahead):
    """Power transfer of a source's density to (D0 - D1)/2, with D0 and D1 interval apart.

    A source behind the swap reaches it as (n(t) - n(t + T))/2, so |1 - exp(j 2 pi f T)|^2/4
    is sin^2(pi f T). One ahead of the swap is reversed with the signal and reaches it as
    (s(t) + s(t + T))/2, cos^2(pi f T).
    """
    phase = np.pi * np.asarray(frequency, dtype=float) * interval
    return np.cos(phase) ** 2 if ahead else np.sin(phase) ** 2


def chopped_noise_sources(sources, frequency, interval=CHOP_INTERVAL):
    """Each source's density in (D0 - D1)/2, weighted by its transfer; an estimate from .noise."""
    if not interval > 0:
        raise ModelError(f"chop interval {interval} s must be above zero")
    return {name: power * chop_transfer(frequency, interval, name in AHEAD_OF_SWAP)
            for name, power in sources.items()}


def integrate(frequency, density, low, high):
    """Rms over low..high of a density in V/rtHz, trapezoids on the power."""
    try:
        return measure.integrated_noise(frequency, density, low, high)
    except measure.MeasureError as error:
        raise ModelError(f"noise sweep: {error}") from None


# whole model

def evaluate(params, gain=32, chop_interval=CHOP_INTERVAL):
    if gain not in GAINS:
        raise ModelError(f"gain {gain} is not one of {GAINS}")
    paths = supply_paths(params)
    errors = gain_errors(params, gain)
    offset_parts = offsets(params, gain)
    sources = noise_sources(params, gain)
    density = np.sqrt(sum(sources.values()))
    noise_frequency = np.asarray(params.opamps["in"]["noise_frequency_hz"], dtype=float)
    chopped = chopped_noise_sources(sources, noise_frequency, chop_interval)
    chopped_density = np.sqrt(sum(chopped.values()))
    return Result(
        corner=params.corner,
        gain=gain,
        frequency_hz=params.frequency_hz,
        supply_paths=paths,
        filter=params.filter,
        supply_gain=sum(paths.values()) * params.filter,
        gain_errors=errors,
        gain_error=total_gain_error(errors),
        offsets=offset_parts,
        offset_v=float(sum(part["systematic_v"] for part in offset_parts.values())),
        offset_sigma_v=float(np.sqrt(sum(part["sigma_v"] ** 2 for part in offset_parts.values()))),
        noise_frequency_hz=noise_frequency,
        noise_sources=sources,
        noise_density=density,
        noise_rms=integrate(noise_frequency, density, *NOISE_BAND),
        chop_interval_s=float(chop_interval),
        chopped_noise_sources=chopped,
        chopped_noise_density=chopped_density,
        chopped_noise_rms=integrate(noise_frequency, chopped_density, *NOISE_BAND),
    )


def at(frequency, values, target):
    """Complex value at target, interpolated in log frequency on magnitude and unwrapped phase."""
    try:
        return measure.gain_at(frequency, np.asarray(values, dtype=complex), target)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def db(value):
    return float(measure.db(value))


def figures(result):
    """Printed figures of the model bench, besides the supply gain."""
    return {
        "gain_error_pct": abs(result.gain_error) * 100,
        "offset_systematic_uv": result.offset_v * 1e6,
        "offset_sigma_uv": result.offset_sigma_v * 1e6,
        "offset_vos_in_mv": (abs(result.offset_v) + 3 * result.offset_sigma_v) * 1e3,
        "noise_uvrms": result.noise_rms * 1e6,
        "noise_1khz_nv": float(np.interp(3.0, np.log10(result.noise_frequency_hz), result.noise_density)) * 1e9,
        "chopped_noise_uvrms": result.chopped_noise_rms * 1e6,
    }


# parameter file

def _complex_list(values):
    values = np.asarray(values, dtype=complex)
    return [[float(value.real), float(value.imag)] for value in values]


def save(params, path):
    opamps = {}
    for name, opamp in params.opamps.items():
        opamps[name] = {port_name: {run: _complex_list(opamp[port_name][run]) for run in RUNS} for port_name in PORTS}
        opamps[name].update({
            "output_impedance": _complex_list(opamp["output_impedance"]),
            "load_ohm": float(opamp["load_ohm"]),
            "load_farad": float(opamp["load_farad"]),
            "differential_loaded": _complex_list(opamp["differential_loaded"]),
            "offset_v": float(opamp["offset_v"]),
            "offset_sigma_v": float(opamp["offset_sigma_v"]),
            "noise_frequency_hz": [float(value) for value in opamp["noise_frequency_hz"]],
            "noise_v": [float(value) for value in opamp["noise_v"]],
        })
    data = {
        "corner": params.corner,
        "temperature_c": params.temperature_c,
        "frequency_hz": [float(value) for value in params.frequency_hz],
        "opamps": opamps,
        "divider": _complex_list(params.divider),
        "filter": _complex_list(params.filter),
        "filter_admittance": _complex_list(params.filter_admittance),
        "gain_network": {key: float(params.gain_network[key]) for key in NETWORK_KEYS},
        "diffamp_segment_ohm": float(params.diffamp_segment_ohm),
        "chopper_ohm": float(params.chopper_ohm),
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def _read_complex(values, length, where):
    array = np.asarray(values, dtype=float)
    if array.shape != (length, 2):
        raise ModelError(f"{where}: expected {length} pairs of real and imaginary parts")
    result = array[:, 0] + 1j * array[:, 1]
    return result


def _read_real(values, where, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (length is not None and len(array) != length) or len(array) == 0:
        raise ModelError(f"{where}: expected a list of {length or 'some'} numbers")
    return array


def _scalar(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: expected a number")
    return float(value)


def load(path):
    """Parameters from a file that save wrote; a missing, incomplete or garbled file raises ModelError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no model parameters there") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    try:
        frequency = _read_real(data["frequency_hz"], "frequency_hz")
        if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ModelError("frequency_hz must rise from above zero")
        length = len(frequency)
        opamps = {}
        for name in OPAMPS:
            opamp = data["opamps"][name]
            missing = [key for key in OPAMP_KEYS if key not in opamp]
            if missing:
                raise ModelError(f"op-amp {name} lacks {', '.join(missing)}")
            noise_frequency = _read_real(opamp["noise_frequency_hz"], f"{name}.noise_frequency_hz")
            opamps[name] = {
                port_name: {run: _read_complex(opamp[port_name][run], length, f"{name}.{port_name}.{run}")
                            for run in RUNS}
                for port_name in PORTS
            }
            opamps[name].update({
                "output_impedance": _read_complex(opamp["output_impedance"], length, f"{name}.output_impedance"),
                "load_ohm": _scalar(opamp["load_ohm"], f"{name}.load_ohm"),
                "load_farad": _scalar(opamp["load_farad"], f"{name}.load_farad"),
                "differential_loaded": _read_complex(opamp["differential_loaded"], length,
                                                     f"{name}.differential_loaded"),
                "offset_v": _scalar(opamp["offset_v"], f"{name}.offset_v"),
                "offset_sigma_v": _scalar(opamp["offset_sigma_v"], f"{name}.offset_sigma_v"),
                "noise_frequency_hz": noise_frequency,
                "noise_v": _read_real(opamp["noise_v"], f"{name}.noise_v", len(noise_frequency)),
            })
        network = {key: _scalar(data["gain_network"][key], f"gain_network.{key}") for key in NETWORK_KEYS}
        params = Parameters(
            corner=str(data["corner"]),
            frequency_hz=frequency,
            opamps=opamps,
            divider=_read_complex(data["divider"], length, "divider"),
            filter=_read_complex(data["filter"], length, "filter"),
            filter_admittance=_read_complex(data["filter_admittance"], length, "filter_admittance"),
            gain_network=network,
            diffamp_segment_ohm=_scalar(data["diffamp_segment_ohm"], "diffamp_segment_ohm"),
            chopper_ohm=_scalar(data["chopper_ohm"], "chopper_ohm"),
            temperature_c=_scalar(data["temperature_c"], "temperature_c"),
        )
    except KeyError as error:
        raise ModelError(f"{path}: no {error.args[0]} in the parameters") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    values = [params.frequency_hz, params.divider, params.filter, params.filter_admittance,
              *params.gain_network.values(), params.diffamp_segment_ohm, params.chopper_ohm]
    for opamp in opamps.values():
        values += [opamp[port_name][run] for port_name in PORTS for run in RUNS]
        values += [opamp["output_impedance"], opamp["load_ohm"], opamp["load_farad"]]
        values += [opamp["differential_loaded"], opamp["offset_v"], opamp["offset_sigma_v"], opamp["noise_frequency_hz"], opamp["noise_v"]]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ModelError(f"{path}: a parameter is not a finite number")
    return params


def write_records(result, path, model_1m, transistor_1m_db):
    """Model curves for the datasheet and the record: supply gain and input noise density."""
    data = {
        "corner": result.corner,
        "source": "model",
        "frequency_hz": [float(value) for value in result.frequency_hz],
        "supply_gain_db": [float(value) for value in 20 * np.log10(np.abs(result.supply_gain))],
        "supply_phase_deg": [float(value) for value in np.degrees(np.unwrap(np.angle(result.supply_gain)))],
        "noise_frequency_hz": [float(value) for value in result.noise_frequency_hz],
        "noise_density_nv": [float(value) for value in result.noise_density * 1e9],
        "supply_gain_1m_db": float(model_1m),
        "transistor_supply_gain_1m_db": float(transistor_1m_db),
        "delta_db": abs(model_1m - transistor_1m_db),
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
