import json
import math

import numpy as np
import pytest

from tickbridge import budget, model

FREQUENCY = np.logspace(1, 8, 141)
KT4_300K_1K = 4 * model.BOLTZMANN * 300.0 * 1e3


def one_pole(dc_gain, pole_hz):
    return dc_gain / (1 + 1j * FREQUENCY / pole_hz)


def ideal_opamp(gain, supply=0.0, offset=0.0, sigma=0.0, noise=10e-9):
    """An op-amp of open-loop gain A on vp - vn, no input current, no output impedance in its
    characterisation load, and a flat noise density."""
    gain = np.broadcast_to(np.asarray(gain, dtype=complex), FREQUENCY.shape).copy()
    zeros = np.zeros_like(gain)
    supply = np.broadcast_to(np.asarray(supply, dtype=complex), FREQUENCY.shape).copy()
    return {
        "output": {"differential": gain, "common": zeros, "supply": supply},
        "input_p": {"differential": zeros, "common": zeros, "supply": zeros},
        "input_n": {"differential": zeros, "common": zeros, "supply": zeros},
        "output_impedance": np.full(FREQUENCY.shape, 1e-9, dtype=complex),
        "load_ohm": 75e3,
        "load_farad": 0.0,
        "differential_loaded": gain.copy(),
        "offset_v": offset,
        "offset_sigma_v": sigma,
        "noise_frequency_hz": np.logspace(1, 5, 81),
        "noise_v": np.full(81, noise),
    }


def parameters(**opamps):
    amps = {"in": ideal_opamp(1e6), "diff": ideal_opamp(1e6, supply=1.0), "vref": ideal_opamp(1e6)}
    amps.update(opamps)
    return model.Parameters(
        corner="tt",
        frequency_hz=FREQUENCY,
        opamps=amps,
        divider=np.zeros_like(FREQUENCY, dtype=complex),
        filter=np.ones_like(FREQUENCY, dtype=complex),
        filter_admittance=np.zeros_like(FREQUENCY, dtype=complex),
        gain_network={"ratio_32": 32.0, "ratio_8": 8.0, "string_ohm": 80e3, "gate_32_ohm": 500.0,
                      "gate_8_ohm": 500.0},
        diffamp_segment_ohm=25e3,
        chopper_ohm=250.0,
        temperature_c=26.85,
    )


# gain error

def test_one_pole_input_pair_gain_error():
    params = parameters(**{"in": ideal_opamp(one_pole(1e4, 100.0))})
    errors = model.gain_errors(params, 32)
    # G/(1 + G/A0) against G: -G/(A0 + G)
    assert errors["input_pair_loop"] == pytest.approx(-32 / (1e4 + 32), rel=1e-3)
    assert errors["diffamp_loop"] == pytest.approx(-3 / (1e6 + 3), rel=1e-2)


def test_one_pole_difference_amplifier_gain_error():
    params = parameters(diff=ideal_opamp(one_pole(1e3, 1e3)))
    errors = model.gain_errors(params, 8)
    # unity gain with a noise gain of 3: A0/(A0 + 3)
    assert errors["diffamp_loop"] == pytest.approx(-3 / 1003, rel=1e-3)
    assert model.total_gain_error(errors) == pytest.approx((1 - 8 / (1e6 + 8)) * (1 - 3 / 1003) - 1, rel=1e-3)


def test_gain_error_sign_follows_string_ratio():
    params = parameters()
    params.gain_network["ratio_32"] = 32.32
    assert model.gain_errors(params, 32)["string_ratio"] == pytest.approx(0.01)
    params.gain_network["ratio_32"] = 31.68
    assert model.gain_errors(params, 32)["string_ratio"] == pytest.approx(-0.01)


def test_difference_amplifier_rejects_vref_by_its_loop_gain():
    params = parameters(diff=ideal_opamp(one_pole(1e5, 100.0)))
    ref, common, _ = model.difference_weights(params)
    # OUT - VREF = -VREF/(1 + A/3)
    expected = -1 / (1 + one_pole(1e5, 100.0) / 3)
    assert np.allclose(ref, expected, rtol=1e-6)
    assert np.max(np.abs(common)) < 1e-9


# supply paths

def path_pair(sign):
    """The VREF buffer's own supply path and diffamp's, made equal in size, in or out of phase."""
    follower_gain = 1e3
    supply = 1e-2
    vref = ideal_opamp(follower_gain, supply=supply * (1 + follower_gain))
    # the buffer passes supply/(1 + A) = 1e-2 to VREF, and VREF reaches OUT - VREF as
    # -3/(3 + A); diffamp's own path is 3 S/(3 + A)
    diff = ideal_opamp(1e6, supply=-sign * supply)
    return model.evaluate(parameters(vref=vref, diff=diff))


def test_equal_paths_in_phase_add():
    result = path_pair(+1)
    one = model.at(FREQUENCY, result.supply_paths["diffamp_supply"], 1e6)
    total = model.at(FREQUENCY, result.supply_gain, 1e6)
    assert abs(one) == pytest.approx(3e-2 / (3 + 1e6), rel=1e-3)
    assert model.db(total) - model.db(one) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_equal_paths_in_anti_phase_cancel():
    result = path_pair(-1)
    one = model.at(FREQUENCY, result.supply_paths["diffamp_supply"], 1e6)
    assert abs(model.at(FREQUENCY, result.supply_gain, 1e6)) < 1e-6 * abs(one)


def test_output_filter_scales_the_sum_of_the_paths():
    vref = ideal_opamp(1e3, supply=1e-2 * (1 + 1e3))
    params = parameters(vref=vref, diff=ideal_opamp(1e6, supply=-1e-2))
    unfiltered = model.evaluate(params)
    params.filter = 1 / (1 + 1j * FREQUENCY / 1e6)
    filtered = model.evaluate(params)
    assert np.allclose(filtered.supply_gain, unfiltered.supply_gain * params.filter)
    assert model.db(model.at(FREQUENCY, params.filter, 1e6)) == pytest.approx(-3.01, abs=0.01)


def test_bridge_common_mode_is_half_the_ripple():
    params = parameters()
    bridge, supply = model.follower_parts(params.opamps["in"], model.BRIDGE_COMMON)
    assert np.allclose(bridge, 0.5 * 1e6 / (1 + 1e6))
    assert np.allclose(supply, 0)


def test_output_impedance_is_taken_out_of_the_load():
    frequency = FREQUENCY
    load = 1 / 75e3 + 2j * np.pi * frequency * 2e-12
    source = 1e3 + 2j * np.pi * frequency * 1e-6
    unloaded = one_pole(1e4, 1e3)
    opamp = ideal_opamp(unloaded / (1 + source * load))
    opamp["load_farad"] = 2e-12
    opamp["output_impedance"] = 1 / (1 / source + load)
    impedance, gain, _, _ = model.open_circuit(opamp, frequency)
    assert np.allclose(impedance, source, rtol=1e-9)
    assert np.allclose(gain, unloaded, rtol=1e-9)


# noise

def test_flat_noise_integral():
    frequency = np.logspace(1, 5, 81)
    rms = model.integrate(frequency, np.full(81, 10e-9), 10, 10e3)
    assert rms == pytest.approx(10e-9 * math.sqrt(10e3 - 10), rel=1e-9)


def test_flicker_noise_integral():
    frequency = np.logspace(1, 5, 4001)
    density = np.sqrt(1e-14 / frequency)
    # K ln(f2/f1), trapezoids on a fine grid
    assert model.integrate(frequency, density, 10, 10e3) == pytest.approx(math.sqrt(1e-14 * math.log(1e3)), rel=1e-3)


def test_integral_outside_sweep_fails():
    with pytest.raises(model.ModelError):
        model.integrate(np.logspace(2, 5, 31), np.ones(31), 10, 10e3)


def test_thermal_noise_of_one_kilohm():
    assert model.thermal(1e3, 26.85) == pytest.approx(KT4_300K_1K)
    assert math.sqrt(KT4_300K_1K) == pytest.approx(4.07e-9, rel=1e-3)


def test_input_pair_noise_adds_in_power_and_resistors_by_gain():
    params = parameters(**{"in": ideal_opamp(1e6, noise=20e-9)})
    sources = model.noise_sources(params, 32)
    assert sources["in1_and_in2"][0] == pytest.approx(2 * (20e-9) ** 2)
    # 80 kOhm string at gain 32: 2.5 kOhm between the taps, 38.75 kOhm each side
    assert sources["string_shunt"][0] == pytest.approx(2.5 * KT4_300K_1K)
    assert sources["string_series"][0] == pytest.approx(2 * 38.75 * KT4_300K_1K / 32 ** 2)
    assert sources["diffamp_opamp"][0] == pytest.approx((3 * 10e-9) ** 2 / 32 ** 2)


def test_chopper_gates_add_their_thermal_noise():
    params = parameters()
    params.chopper_ohm = 1e3
    sources = model.noise_sources(params, 32)
    # two closed gates in series with the inputs, referred to the input as they are
    assert sources["chopper"][0] == pytest.approx(2 * KT4_300K_1K)
    before = model.evaluate(params).noise_rms
    params.chopper_ohm = 4e3
    after = model.evaluate(params).noise_rms
    assert after ** 2 - before ** 2 == pytest.approx(6 * KT4_300K_1K * (10e3 - 10), rel=1e-6)


# chopped noise

NOISE_GRID = np.logspace(1, 5, 81)


def band_of_squares(interval, sign):
    """Integral of sin^2 (sign -1) or cos^2 (sign +1) of pi f T over 10 Hz to 10 kHz."""
    low, high = model.NOISE_BAND
    swing = (math.sin(2 * math.pi * interval * high) - math.sin(2 * math.pi * interval * low)) / (4 * math.pi * interval)
    return (high - low) / 2 + sign * swing


def cin(x):
    """Integral of (1 - cos t)/t from 0 to x, by its series."""
    return sum((-1) ** (k + 1) * x ** (2 * k) / (2 * k * math.factorial(2 * k)) for k in range(1, 30))


def chopped_rms(name, power, interval=model.CHOP_INTERVAL):
    chopped = model.chopped_noise_sources({name: power}, NOISE_GRID, interval)
    return model.integrate(NOISE_GRID, np.sqrt(chopped[name]), *model.NOISE_BAND)


def test_white_noise_behind_the_swap():
    rms = chopped_rms("in1_and_in2", np.full(81, 1e-16))
    # 0.349 uVrms against 1.0 in the normal mode, since the band ends at half the chop rate
    assert rms == pytest.approx(math.sqrt(1e-16 * band_of_squares(20e-6, -1)), rel=2e-3)
    assert rms == pytest.approx(0.3487e-6, rel=2e-3)


def test_flicker_noise_behind_the_swap_is_removed_below_the_chop_rate():
    power = 1e-14 / NOISE_GRID
    chopped = model.chopped_noise_sources({"in1_and_in2": power}, NOISE_GRID, 20e-6)["in1_and_in2"]
    # (pi f T)^2 of the power at 100 Hz, 4e-5
    at_100 = np.searchsorted(NOISE_GRID, 100.0)
    assert chopped[at_100] / power[at_100] == pytest.approx((math.pi * 100 * 20e-6) ** 2, rel=1e-3)
    # K/2 (Cin(2 pi T f2) - Cin(2 pi T f1)), 0.043 uVrms against 0.263 unchopped
    expected = math.sqrt(1e-14 / 2 * (cin(2 * math.pi * 20e-6 * 10e3) - cin(2 * math.pi * 20e-6 * 10)))
    assert chopped_rms("in1_and_in2", power) == pytest.approx(expected, rel=2e-3)
    assert chopped_rms("in1_and_in2", power) < 0.2 * model.integrate(NOISE_GRID, np.sqrt(power), *model.NOISE_BAND)


def test_source_ahead_of_the_swap_is_kept():
    rms = chopped_rms("chopper", np.full(81, 1e-16))
    assert rms == pytest.approx(math.sqrt(1e-16 * band_of_squares(20e-6, +1)), rel=2e-3)
    assert rms == pytest.approx(0.9367e-6, rel=2e-3)
    # far below the chop rate the gates' noise passes whole
    chopped = model.chopped_noise_sources({"chopper": np.full(81, 1e-16)}, NOISE_GRID)["chopper"]
    assert chopped[0] == pytest.approx(1e-16, rel=1e-6)


def test_longer_chop_interval_keeps_more_behind_and_less_ahead():
    white = np.full(81, 1e-16)
    for name, sign, moves in (("in1_and_in2", -1, "up"), ("chopper", +1, "down")):
        short, long = chopped_rms(name, white, 20e-6), chopped_rms(name, white, 40e-6)
        assert long == pytest.approx(math.sqrt(1e-16 * band_of_squares(40e-6, sign)), rel=2e-3)
        assert (long > 1.2 * short) if moves == "up" else (long < 0.95 * short)


def test_model_places_the_chopper_ahead_and_the_rest_behind():
    params = parameters()
    result = model.evaluate(params, 32)
    at_10 = {name: power[0] for name, power in result.noise_sources.items()}
    ahead = at_10.pop("chopper")
    behind = sum(at_10.values())
    expected = math.sqrt(behind * band_of_squares(20e-6, -1) + ahead * band_of_squares(20e-6, +1))
    assert result.chopped_noise_rms == pytest.approx(expected, rel=2e-3)
    assert model.figures(result)["chopped_noise_uvrms"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_chopped_mode_leaves_the_normal_mode_alone():
    params = parameters(**{"in": ideal_opamp(one_pole(1e4, 100.0))})
    reference = model.evaluate(params, 32)
    params.chopper_ohm = 900.0
    for result in (model.evaluate(params, 32), model.evaluate(params, 32, chop_interval=40e-6)):
        assert result.gain_errors["input_pair_loop"] == pytest.approx(-32 / (1e4 + 32), rel=1e-3)
        assert abs(model.at(FREQUENCY, result.supply_gain, 1e6)) == pytest.approx(3 / (3 + 1e6), rel=1e-6)
        assert result.gain_error == reference.gain_error
        assert np.array_equal(result.supply_gain, reference.supply_gain)
        assert model.figures(result)["gain_error_pct"] == model.figures(reference)["gain_error_pct"]


@pytest.mark.parametrize("interval", [0.0, -20e-6, float("nan")])
def test_chop_interval_must_be_positive(interval):
    with pytest.raises(model.ModelError, match="chop interval"):
        model.evaluate(parameters(), 32, chop_interval=interval)


# offset

def test_offset_of_alike_input_amplifiers_cancels_and_spreads_add():
    params = parameters(**{"in": ideal_opamp(1e6, offset=4e-3, sigma=1e-3),
                           "diff": ideal_opamp(1e6, offset=1e-3, sigma=2e-3)})
    result = model.evaluate(params, 32)
    assert result.offset_v == pytest.approx(3e-3 / 32)
    assert result.offset_sigma_v == pytest.approx(math.sqrt(2e-6 + (6e-3 / 32) ** 2))


# parameter file

@pytest.fixture
def saved(tmp_path):
    path = tmp_path / "model_params.json"
    model.save(parameters(), path)
    return path


def test_parameter_file_round_trip(saved):
    params = model.load(saved)
    assert params.corner == "tt"
    assert np.allclose(params.opamps["diff"]["output"]["differential"], 1e6)
    # diffamp's own path alone, 3 S/(3 + A)
    assert abs(model.at(FREQUENCY, model.evaluate(params).supply_gain, 1e6)) == pytest.approx(3 / (3 + 1e6))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no model parameters"):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["truncate", "drop_key", "nan", "short_vector", "text"])
def test_garbled_parameter_file_fails(saved, damage):
    text = saved.read_text()
    if damage == "truncate":
        saved.write_text(text[: len(text) // 2])
    elif damage == "text":
        saved.write_text("corner = tt\n")
    else:
        data = json.loads(text)
        if damage == "drop_key":
            del data["opamps"]["diff"]["input_n"]
        elif damage == "nan":
            data["gain_network"]["ratio_32"] = float("nan")
        else:
            data["opamps"]["vref"]["output"]["supply"].pop()
        saved.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(saved)


def test_parameter_file_without_chopper_resistance_fails(saved):
    data = json.loads(saved.read_text())
    assert model.load(saved).chopper_ohm == 250.0
    del data["chopper_ohm"]
    saved.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="chopper_ohm"):
        model.load(saved)


def test_unknown_gain_fails(saved):
    with pytest.raises(model.ModelError):
        model.evaluate(model.load(saved), 16)


# budget command

CONFIG = """\
include = "signoff/limits.toml"
[[corner]]
name = "fs_1v98_hot"
process = "fs"
vdd = 1.98
temp = 85
"""

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "front.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)
    for corner in ("tt", "ss_cold", "ss_hot"):
        folder = tmp_path / "build" / "signoff" / "front" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        params = parameters()
        params.corner = corner
        model.save(params, folder / "model_params.json")
    return tmp_path


def test_process_covers_its_corners(project):
    known = budget.corners(budget.Path("signoff/front.toml"))
    assert budget.select("ss", known) == ["ss_cold", "ss_hot"]
    assert budget.select("ss_hot", known) == ["ss_hot"]
    assert budget.select("fs", known) == ["fs_1v98_hot"]


def test_budget_prints_each_corner_of_a_process(project, capsys):
    assert budget.main(["--gain", "32", "--corner", "ss", "--config", "signoff/front.toml"]) == 0
    printed = capsys.readouterr().out
    assert "corner ss_cold" in printed and "corner ss_hot" in printed and "corner tt" not in printed
    assert "the last signoff run" in printed
    assert "estimate from .noise" in printed
    chopper = next(row for row in printed.split("\n") if row.strip().startswith("chopper"))
    assert "ahead of the swap" in chopper


def test_budget_rejects_unknown_corner(project, capsys):
    assert budget.main(["--gain", "32", "--corner", "nokit", "--config", "signoff/front.toml"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_budget_rejects_gain(project, capsys):
    assert budget.main(["--gain", "16", "--corner", "tt", "--config", "signoff/front.toml"]) == 2
    assert "gain 16" in capsys.readouterr().err


def test_budget_rejects_garbled_parameters(project, capsys):
    path = project / "build" / "signoff" / "front" / "spec" / "model" / "tt" / "model_params.json"
    path.write_text("{")
    assert budget.main(["--gain", "32", "--corner", "tt", "--config", "signoff/front.toml"]) == 2
    assert "not a parameter file" in capsys.readouterr().err


def test_budget_rejects_parameters_of_another_corner(project, capsys):
    folder = project / "build" / "signoff" / "front" / "spec" / "model"
    (folder / "tt" / "model_params.json").write_text((folder / "ss_hot" / "model_params.json").read_text())
    assert budget.main(["--gain", "32", "--corner", "tt", "--config", "signoff/front.toml"]) == 2
    assert "not tt" in capsys.readouterr().err
