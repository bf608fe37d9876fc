import numpy as np
import pytest

from casedeck import figures
from tickbridge import post
from tickbridge.rawfile import Plot

STEP = 1e-9
STOP = 10e-6
STARTS = (1.5e-6, 3.5e-6, 4.5e-6, 6.5e-6)
CHOP_HIGH = (False, True, True, False)
LATENCY = 125e-9
DONE = 8e-6
SIGNAL = 0.45
DIFFERENTIAL = 14e-3


def pulse(time, start, width, high=1.0):
    """A logic pulse with 1 ns edges."""
    rise = np.clip((time - start) / STEP, 0, 1)
    fall = np.clip((time - start - width) / STEP, 0, 1)
    return high * (rise - fall)


def word_vectors(time, prefix, width, values, instants, high):
    """Bits of each value from its instant on, each lsb first, two's complement."""
    vectors = {}
    for index in range(width):
        level = np.zeros_like(time)
        for value, instant in zip(values, instants):
            level = np.where(time >= instant, ((value >> index) & 1) * high, level)
        vectors[f"v({prefix}{index})"] = level
    return vectors


def measurement(held=None, codes=None, starts=STARTS, result_flip=0, done=True, error=False, samples=4):
    """A run of the sequencer as its raw file holds it, the held voltages and codes given or made up."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    held = list(held or [SIGNAL * (-1 if high else 1) + 0.3e-3 * index for index, high in enumerate(CHOP_HIGH)])
    codes = list(codes or [int(np.floor(volts / post.CODE_LSB + 0.5)) for volts in held])
    starts, held, codes = starts[:samples], held[:samples], codes[:samples]

    adco = np.full_like(time, 0.9)
    for start, volts in zip(starts, held):
        adco = np.where(time >= start - 0.25e-6, 0.9 + volts, adco)
    chop = np.zeros_like(time)
    for start, high in zip(starts, CHOP_HIGH):
        chop = np.where(time >= start - 0.5e-6, 1.8 * high, chop)

    result = sum(-code if high else code for code, high in zip(codes, CHOP_HIGH)) ^ result_flip
    offset = sum(codes)
    valids = [start + LATENCY for start in starts]
    vectors = {
        "time": time,
        "v(adco)": adco,
        "v(adcr)": np.full_like(time, 0.9),
        "v(chop)": chop,
        "v(inp)": np.full_like(time, 0.9 + DIFFERENTIAL / 2),
        "v(inn)": np.full_like(time, 0.9 - DIFFERENTIAL / 2),
        "v(vdd)": 1.8 + 5e-3 * np.sign(np.sin(2 * np.pi * post.RIPPLE * time)),
        "v(adc_start)": sum(pulse(time, start, 31e-9) for start in starts),
        "v(adc_valid)": sum(pulse(time, valid, 31e-9) for valid in valids),
        "v(done)": pulse(time, DONE, 1.0) if done else np.zeros_like(time),
        "v(error)": pulse(time, DONE, 1.0) if error else np.zeros_like(time),
    }
    vectors |= word_vectors(time, "data", post.CODE_BITS, codes, [start + 65e-9 for start in starts], 1.0)
    vectors |= word_vectors(time, "result", post.SUM_BITS, [result % (1 << post.SUM_BITS)], [DONE - 100e-9], 1.0)
    vectors |= word_vectors(time, "offset", post.SUM_BITS, [offset % (1 << post.SUM_BITS)], [DONE - 100e-9], 1.0)
    return Plot("cosim", "Transient Analysis", "time", vectors), codes


def test_clean_measurement_matches():
    run, codes = measurement()
    values, reason = post.cosim_figures(run)
    assert reason == ""
    assert values["samples"] == 4
    assert values["result_mismatch"] == values["offset_mismatch"] == 0
    assert values["code_mismatches"] == values["spacing_mismatches"] == 0
    expected = (codes[0] - codes[1] - codes[2] + codes[3]) / 2 / 2
    assert values["gain_error_pct"] == pytest.approx((expected / (32 * DIFFERENTIAL / post.CODE_LSB) - 1) * 100)


def test_negative_sums_and_signs():
    run, _ = measurement(held=[-0.45, 0.45, 0.45, -0.45])
    values, reason = post.cosim_figures(run)
    assert reason == ""
    assert values["result_mismatch"] == values["offset_mismatch"] == 0
    assert values["gain_error_pct"] < -190


@pytest.mark.parametrize("flip", [1, 1 << 12, 1 << 25])
def test_one_result_bit_wrong(flip):
    values, _ = post.cosim_figures(measurement(result_flip=flip)[0])
    assert values["result_mismatch"] == 1
    assert values["offset_mismatch"] == 0


def test_code_beyond_half_a_code():
    held = [0.45, -0.45, -0.45, 0.45]
    codes = [int(np.floor(volts / post.CODE_LSB + 0.5)) for volts in held]
    codes[2] += 1
    values, _ = post.cosim_figures(measurement(held=held, codes=codes)[0])
    assert values["code_mismatches"] == 1
    assert values["result_mismatch"] == 0


@pytest.mark.parametrize("code, count", [(16384, 0), (16385, 1)])
def test_half_code_either_side(code, count):
    held = [16384.45 * post.CODE_LSB, -0.45, -0.45, 0.45]
    codes = [int(np.floor(volts / post.CODE_LSB + 0.5)) for volts in held]
    codes[0] = code
    values, _ = post.cosim_figures(measurement(held=held, codes=codes)[0])
    assert values["code_mismatches"] == count


@pytest.mark.parametrize("shift, count", [(0.5e-9, 0), (2e-9, 1), (0.5e-6, 1)])
def test_spacing(shift, count):
    starts = (STARTS[0], STARTS[1] + shift, STARTS[2], STARTS[3])
    values, _ = post.cosim_figures(measurement(starts=starts)[0])
    assert values["spacing_mismatches"] == count


@pytest.mark.parametrize("case", [{"done": False}, {"error": True}, {"samples": 3}])
def test_no_result_fails(case, monkeypatch, capsys):
    run, _ = measurement(**case)
    monkeypatch.setattr(post, "load", lambda name: run)
    with pytest.raises(SystemExit):
        post.cosim_chop()
    values = figures(capsys.readouterr().out)
    assert values["result_mismatch"] == values["offset_mismatch"] == 1
    if "samples" in case:
        assert values["samples"] == 3
        assert values["code_mismatches"] >= 1
        assert values["spacing_mismatches"] >= 1
    assert "gain_error_pct" not in values


def test_prints_every_figure(monkeypatch, capsys):
    run, _ = measurement()
    monkeypatch.setattr(post, "load", lambda name: run)
    post.cosim_chop()
    values = figures(capsys.readouterr().out)
    assert set(values) == {"samples", "result_mismatch", "offset_mismatch", "code_mismatches",
                           "spacing_mismatches", "gain_error_pct"}
