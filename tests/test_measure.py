import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from tickbridge import figures, measure, rawfile
from tickbridge.figures import FigureError
from tickbridge.measure import MeasureError
from tickbridge.rawfile import RawFileError

CASES = pathlib.Path(__file__).parent / "cases"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ngspice runs and analytic loop gain

def run_ngspice(folder, deck_text, name="deck.cir"):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([-+.\d]+)(meg|[fpnumk])?", line):
                values[name] = float(number) * SUFFIXES.get(suffix, 1.0)
    return values


def twopole_loop_gain(freq, p):
    # return ratio of G2 with the loop closed
    s = 2j * np.pi * np.asarray(freq)
    z1 = p["r1"] / (1 + s * p["r1"] * p["c1"])
    zo = p["ro"] / (1 + s * p["ro"] * p["co"])
    zg = p["rg"] / (1 + s * p["rg"] * p["cg"])
    zl = 1 / (1 / p["rl"] + 1 / (p["rf"] + zg))
    divider = zg / (p["rf"] + zg)
    return p["fbsign"] * p["gm1"] * z1 * p["gm2"] * divider * zo * zl / (zo + zl)


def analytic_margin(loop_gain):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(loop_gain(low))), low


def break_gain(plots):
    first, second = plots
    return measure.tian_loop_gain(first["v(drv)"], first["v(fb)"], first["i(vbrk)"],
                                  second["v(drv)"], second["v(fb)"], second["i(vbrk)"])


@pytest.fixture
def twopole_deck():
    return (CASES / "tian_twopole.cir").read_text()


@pytest.fixture
def twopole_raw(tmp_path, twopole_deck):
    run_ngspice(tmp_path, twopole_deck)
    return tmp_path / "tian.raw"


# loop gain and phase margin

def test_tian_margin_matches_analytic(twopole_raw, twopole_deck):
    plots = rawfile.read(twopole_raw)
    assert [plot.name for plot in plots] == ["AC Analysis", "AC Analysis"]
    freq = plots[0].scale
    loop = break_gain(plots)

    values = deck_parameters(twopole_deck)
    expected_margin, expected_unity = analytic_margin(lambda f: twopole_loop_gain(f, values))
    margin, unity = measure.phase_margin(freq, loop)
    assert abs(margin - expected_margin) < 1.0
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert loop[0].real == pytest.approx(abs(twopole_loop_gain(freq[0], values)), rel=1e-3)

    # one-sided breaks miss because both sides of the break are loaded
    first, second = plots
    voltage_only = -first["v(drv)"] / first["v(fb)"]
    current_only = -second["i(vbrk)"] / (second["i(vbrk)"] + 1)
    assert abs(measure.phase_margin(freq, voltage_only)[0] - expected_margin) > 5
    assert abs(measure.phase_margin(freq, current_only)[0] - expected_margin) > 5


def test_tian_ascii_raw_reads_like_binary(tmp_path, twopole_deck):
    binary_folder = tmp_path / "binary"
    ascii_folder = tmp_path / "ascii"
    binary_folder.mkdir()
    ascii_folder.mkdir()
    run_ngspice(binary_folder, twopole_deck)
    run_ngspice(ascii_folder, twopole_deck.replace("set filetype=binary", "set filetype=ascii"))
    binary = rawfile.read(binary_folder / "tian.raw")
    text = rawfile.read(ascii_folder / "tian.raw")
    assert b"Values:" in (ascii_folder / "tian.raw").read_bytes()
    for plot_binary, plot_text in zip(binary, text):
        assert list(plot_binary.vectors) == list(plot_text.vectors)
        for name in plot_binary.vectors:
            np.testing.assert_allclose(plot_text[name], plot_binary[name], rtol=1e-12, atol=0)


def test_reversed_feedback_is_not_healthy(tmp_path, twopole_deck):
    deck = twopole_deck.replace(".param fbsign=1", ".param fbsign=-1")
    assert deck != twopole_deck
    run_ngspice(tmp_path, deck)
    plots = rawfile.read(tmp_path / "tian.raw")
    loop = break_gain(plots)
    assert loop[0].real < 0
    margin, _ = measure.phase_margin(plots[0].scale, loop)
    assert margin < 0


def test_tian_sum_of_two_breaks():
    rng = np.random.default_rng(7)
    admittance = rng.normal(size=(2, 2, 5)) + 1j * rng.normal(size=(2, 2, 5))
    y11, y12, y21, y22 = admittance[0, 0], admittance[0, 1], admittance[1, 0], admittance[1, 1]

    # solve both runs of the break for this admittance matrix
    runs = []
    for vac, iac in ((1.0, 0.0), (0.0, 1.0)):
        v_fb = (iac - vac * (y11 + y21)) / (y11 + y12 + y21 + y22)
        v_drv = v_fb + vac
        i_brk = -(y11 * v_drv + y12 * v_fb)
        runs.append((v_drv, v_fb, i_brk))
    expected = (y12 + y21) / (y11 + y22)

    single = measure.tian_loop_gain(*runs[0], *runs[1])
    np.testing.assert_allclose(single, expected, rtol=1e-12)
    doubled = [tuple(2 * vector for vector in run) for run in runs]
    np.testing.assert_allclose(measure.tian_loop_gain(*doubled[0], *doubled[1], iac=2.0),
                               expected, rtol=1e-12)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(*runs[1], *runs[0])


def test_phase_margin_two_pole_closed_form():
    gain, pole1, pole2 = 1e4, 2 * np.pi * 100.0, 2 * np.pi * 300e3
    freq = np.logspace(0, 8, 801)
    s = 2j * np.pi * freq
    loop = gain / ((1 + s / pole1) * (1 + s / pole2))

    # |T| = 1 is a quadratic in omega squared
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2))

    margin, unity = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(omega / (2 * np.pi), rel=0.005)
    assert measure.unity_gain_frequency(freq, loop) == pytest.approx(unity, rel=1e-9)

    reversed_margin, _ = measure.phase_margin(freq, -loop)
    assert reversed_margin == pytest.approx(expected - 180, abs=0.2)


def test_phase_margin_takes_lowest_of_several_crossings():
    decades = np.linspace(0.5, 5.5, 1001)
    freq = 10 ** decades
    level = 20 * np.sin(np.pi * decades)
    phase = -60 - 20 * decades
    loop = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    margin, unity = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(20.0, abs=0.05)
    assert unity == pytest.approx(1e5, rel=1e-3)


def test_phase_margin_without_crossing_raises():
    freq = np.logspace(1, 6, 51)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, 10 / (1 + 1j * freq / 1e9))
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(freq, 0.5 * np.ones(51))


# gains

def test_gain_at_and_db():
    freq = np.logspace(0, 6, 13)
    values = 1e3 / (1j * freq)
    assert measure.gain_at(freq, values, 2e3) == pytest.approx(1e3 / (1j * 2e3), rel=1e-9)
    assert measure.gain_at(freq, np.abs(values), 1e6) == pytest.approx(1e-3)
    assert measure.db(np.array([10.0, 0.1]))[0] == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        measure.gain_at(freq, values, 2e6)
    with pytest.raises(MeasureError):
        measure.db(np.array([1.0, 0.0]))


def test_psrr_from_known_gains():
    signal = 100 * np.exp(1j * np.radians([30, 60]))
    supply = 0.01 * np.exp(-1j * np.radians([45, 90]))
    np.testing.assert_allclose(measure.psrr_db(supply, signal), [80.0, 80.0])
    assert measure.psrr_db(0.02, -8.0) == pytest.approx(20 * math.log10(400))
    assert measure.psrr_db(signal[0], supply[0]) == pytest.approx(-80.0)
    with pytest.raises(MeasureError):
        measure.psrr_db(0.0, 1.0)


# transient

def ramp_record(start, stop, t_begin, t_end):
    t = np.sort(np.concatenate((np.linspace(0, 10e-6, 37), np.linspace(0, 10e-6, 101)[1::3])))
    y = np.interp(t, [0, t_begin, t_end, 10e-6], [start, start, stop, stop])
    return t, y


def test_slew_rate_of_known_ramp():
    t, y = ramp_record(0.2, 1.6, 2e-6, 6e-6)
    assert measure.slew_rate(t, y) == pytest.approx(0.35e6, rel=1e-9)
    assert measure.slew_rate(t, y, levels=(1.0, 0.5)) == pytest.approx(0.35e6, rel=1e-9)

    t, y = ramp_record(1.6, 0.2, 2e-6, 6e-6)
    assert measure.slew_rate(t, y) == pytest.approx(-0.35e6, rel=1e-9)
    assert measure.slew_rate(t, y, levels=(0.5, 1.0)) == pytest.approx(-0.35e6, rel=1e-9)

    with pytest.raises(MeasureError):
        measure.slew_rate(t, np.full_like(t, 0.9))
    with pytest.raises(MeasureError):
        measure.slew_rate(t, y, levels=(0.5, 1.8))


def test_slew_rate_of_exponential_edge():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    rising = 0.3 + 1.2 * (1 - np.exp(-t / tau))
    expected = 0.8 * 1.2 / (tau * math.log(9))
    assert measure.slew_rate(t, rising) == pytest.approx(expected, rel=1e-4)
    assert measure.slew_rate(t, 1.8 - rising) == pytest.approx(-expected, rel=1e-4)


def test_slew_limited_rate_of_ramp_and_settling():
    t, y = ramp_record(0.2, 1.6, 2e-6, 6e-6)
    rate, spread = measure.slew_limited_rate(t, y)
    assert rate == pytest.approx(0.35e6, rel=1e-9)
    assert spread < 1e-9
    rate, _ = measure.slew_limited_rate(*ramp_record(1.6, 0.9, 2e-6, 4e-6))
    assert rate == pytest.approx(-0.35e6, rel=1e-9)

    # slewing at 0.7 V/us into a linear tail in the last 20 %
    t = np.linspace(0, 10e-6, 10001)
    tau = 0.4e-6
    corner = 1.12 / 0.7e6
    slewing = np.where(t < corner, 0.7e6 * t, 1.12 + 0.28 * (1 - np.exp(-(t - corner) / tau)))
    rate, _ = measure.slew_limited_rate(t, 0.3 + slewing)
    assert rate == pytest.approx(0.7e6, rel=0.01)
    rate, _ = measure.slew_limited_rate(t, 1.5 - slewing)
    assert rate == pytest.approx(-0.7e6, rel=0.01)

    exponential = 0.3 + 1.2 * (1 - np.exp(-t / 1e-6))
    with pytest.raises(MeasureError, match="not slew-limited"):
        measure.slew_limited_rate(t, exponential)
    with pytest.raises(MeasureError):
        measure.slew_limited_rate(t, np.full_like(t, 0.9))


def test_endpoint_nonlinearity_of_parabola():
    # y = g x + q x^2 bows from its chord by -q (x2 - x1)^2 / 4 at the middle
    x = np.linspace(-0.02, 0.02, 4001)
    gain = 32.0

    def expected(bow):
        ends = []
        for level in (-0.5, 0.5):
            roots = np.roots([bow, gain, -level])
            ends.append(roots[np.argmin(np.abs(roots))])
        return -bow * (ends[1] - ends[0]) ** 2 / 4

    for bow in (40.0, 80.0, -40.0):
        result = measure.endpoint_nonlinearity(x, gain * x + bow * x ** 2, -0.5, 0.5)
        assert result == pytest.approx(expected(bow), rel=1e-3)
    assert expected(40.0) < 0
    assert measure.endpoint_nonlinearity(x, 10 + gain * x, 9.5, 10.5) == pytest.approx(0.0, abs=1e-12)

    with pytest.raises(MeasureError):
        measure.endpoint_nonlinearity(x, -gain * x, -0.5, 0.5)
    with pytest.raises(MeasureError):
        measure.endpoint_nonlinearity(x, gain * x, -0.5, 0.9)
    with pytest.raises(MeasureError):
        measure.endpoint_nonlinearity(x[::-1], gain * x[::-1], -0.5, 0.5)


def test_settling_time_of_first_order_step():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 4001)
    y = np.where(t < 1e-6, 0.0, 1.0 - np.exp(-(t - 1e-6) / tau))
    expected = 1e-6 + tau * math.log(100)
    assert measure.settling_time(t, y, 0.0, 1.0, 0.01) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_time(t, y, 1e-6, 1.0, 0.01) == pytest.approx(expected - 1e-6,
                                                                        rel=1e-3)

    with pytest.raises(MeasureError):
        measure.settling_time(t[t < 4e-6], y[t < 4e-6], 0.0, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(t, y, 30e-6, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(t, y, 15e-6, 1.0, 0.01)


def test_settling_time_counts_the_last_exit():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0, 1.0])
    assert measure.settling_time(t, y, 0.0, 1.0, 0.1) == pytest.approx(3.5)


def test_overshoot_of_second_order_step():
    damping, omega = 0.5, 2 * np.pi * 1e6
    t = np.linspace(0, 10e-6, 20001)
    damped = omega * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * t) * (
        np.cos(damped * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))

    assert measure.overshoot(t, 0.3 + 1.2 * response, 0.3, 1.5) == pytest.approx(expected, rel=1e-3)
    assert measure.overshoot(t, 1.5 - 1.2 * response, 1.5, 0.3) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.overshoot(t, 0.3 + 1.2 * response, 1.5, 0.3)


# noise

def test_integrated_noise():
    freq = np.logspace(0, 7, 701)
    flat = np.full_like(freq, 20e-9)
    assert measure.integrated_noise(freq, flat, 10.0, 1e6) == pytest.approx(
        20e-9 * math.sqrt(1e6 - 10), rel=1e-9)
    assert measure.integrated_noise(freq, flat, 15.0, 2.5e5) == pytest.approx(
        20e-9 * math.sqrt(2.5e5 - 15), rel=1e-9)

    flicker = 1e-6 / np.sqrt(freq)
    assert measure.integrated_noise(freq, flicker, 10.0, 1e5) == pytest.approx(
        1e-6 * math.sqrt(math.log(1e4)), rel=1e-3)

    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, flat, 1e5, 1e8)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, flat, 1e3, 1e3)


# worst corner

def test_worst_is_independent_of_corner_order():
    values = {"tt": 61.0, "ss_cold": 48.5, "ss_hot": 55.0, "ff_hot": 66.2}
    reversed_values = dict(reversed(list(values.items())))
    for table in (values, reversed_values):
        assert measure.worst(table, "min") == ("ss_cold", 48.5)
        assert measure.worst(table, "max") == ("ff_hot", 66.2)

    tied = {"tt": 1.0, "ff_hot": 2.0, "ss_hot": 2.0}
    assert measure.worst(tied, "max") == measure.worst(dict(reversed(list(tied.items()))), "max")

    with pytest.raises(MeasureError):
        measure.worst({}, "max")
    with pytest.raises(MeasureError):
        measure.worst(values, "worst")
    with pytest.raises(MeasureError):
        measure.worst({"tt": float("nan")}, "min")


def test_transient_raw_file(tmp_path):
    deck = (CASES / "rc_step_meas.cir").read_text()
    control = ".control\nrun\nmeas tran t50c when v(out)=0.5 rise=1\nwrite rc.raw\n.endc\n.end"
    run_ngspice(tmp_path, deck.replace(".end", control))
    (plot,) = rawfile.read(tmp_path / "rc.raw")
    assert plot.name == "Transient Analysis"
    assert plot.scale_name == "time"
    t, out = plot.scale, plot["V(out)"]
    assert t.dtype == out.dtype == np.float64
    assert len(t) == len(out) > 100
    assert plot["t50c"].shape == (1,)

    tau = 1e-6
    assert plot["t50c"][0] == pytest.approx(1.005e-6 + tau * math.log(2), rel=0.01)
    assert measure.slew_rate(t, out) == pytest.approx(0.8 / (tau * math.log(9)), rel=0.01)
    assert measure.settling_time(t, out, 1e-6, 1.0, 0.01) == pytest.approx(
        5e-9 + tau * math.log(100), rel=0.01)


# damaged raw files

@pytest.mark.parametrize("keep", [0.999, 0.7, 0.3, 0.001, 0.0])
def test_truncated_raw_raises(twopole_raw, tmp_path, keep):
    data = twopole_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        rawfile.read(cut)


def test_truncated_ascii_raw_raises(tmp_path, twopole_deck):
    run_ngspice(tmp_path, twopole_deck.replace("set filetype=binary", "set filetype=ascii"))
    data = (tmp_path / "tian.raw").read_bytes()
    lines = data.split(b"\n")
    cut = tmp_path / "cut.raw"
    for keep in (len(lines) - 4, len(lines) // 3):
        cut.write_bytes(b"\n".join(lines[:keep]) + b"\n")
        with pytest.raises(RawFileError):
            rawfile.read(cut)

    # cut inside the last number, which alone would still read as a float
    assert data.endswith(b"\n\n") and b"\n" not in data[-30:-2]
    cut.write_bytes(data[:-12])
    with pytest.raises(RawFileError):
        rawfile.read(cut)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 701", b"No. Points: 7O1"),
    (b"No. Points: 701", b"No. Points: 702"),
    (b"No. Points: 701", b"No. Points: 700"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"Flags: complex", b"Flags: compex"),
    (b"\t2\tv(fb)\tvoltage", b"\t2 v(fb)"),
    (b"Plotname: AC Analysis", b"Plotname AC Analysis"),
])
def test_garbled_raw_header_raises(twopole_raw, tmp_path, old, new):
    data = twopole_raw.read_bytes()
    assert old in data
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(damaged)


@pytest.mark.parametrize("extra", [b"\0" * 8, b"\0" * 64, b"garbage\n" * 4], ids=["8 zeros", "64 zeros", "text"])
def test_raw_bytes_left_over_raise(twopole_raw, tmp_path, extra):
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(twopole_raw.read_bytes() + extra)
    with pytest.raises(RawFileError):
        rawfile.read(damaged)


def test_first_of_two_plots_cut_short_raises(twopole_raw, tmp_path):
    data = twopole_raw.read_bytes()
    second = data.index(b"Title:", 1)
    damaged = tmp_path / "damaged.raw"
    for cut in (8, 64):
        damaged.write_bytes(data[:second - cut] + data[second:])
        with pytest.raises(RawFileError):
            rawfile.read(damaged)


# bench output

def test_figures_from_ngspice_output(tmp_path):
    deck = (CASES / "rc_step_meas.cir").read_text()
    parsed = figures.parse(run_ngspice(tmp_path, deck))
    tau = 1e-6
    assert parsed["t50"][0] == pytest.approx(1.005e-6 + tau * math.log(2), rel=0.01)
    assert parsed["rise"][0] == pytest.approx(tau * math.log(9), rel=0.01)
    assert parsed["vend"][0] == pytest.approx(1 - math.exp(-8), abs=1e-3)
    assert set(parsed) == {"vmax", "t50", "rise", "vavg", "vend"}

    failing = deck.replace(".end", ".meas tran never when v(out)=2 rise=1\n.end")
    with pytest.raises(FigureError):
        figures.parse(run_ngspice(tmp_path, failing))


def test_figures_parse_text():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 75\n"
            "pm_in1              =  5.612345e+01\n"
            "settle_us = 1.25 from= 1.0e-06 to= 2.0e-06\n"
            "pm_in1 = 57.5 at= 1.2e+06\n"
            "Stack = 0 bytes.\n")
    assert figures.parse(text) == {"pm_in1": [56.12345, 57.5], "settle_us": [1.25]}

    for line in ("gain_error_pct = 1.2.3", "pm_in2 = failed", "vn_in_uvrms = nan",
                 "slew = 2.0 at= soon", "idd_ua = 12 trig= 1e-6", "ugbw =",
                 " meas tran settle when v(out)=0.9 rise=1 failed!"):
        with pytest.raises(FigureError):
            figures.parse("pm_in1 = 60\n" + line + "\n")


def test_figures_table():
    columns = {
        "tt": {"step": {"slew": 2.5}, "loop": {"ugbw": 5.1234e6, "pm_in1": 61.234}},
        "ss_cold": {"loop": {"pm_in1": 48.0}, "idd": {"idd_ua": 123456.0}},
        "ff_hot": {"step": {"settle_us": [1.2346]}},
    }
    lines = figures.table(columns).splitlines()
    assert lines[0].split() == ["bench", "figure", "tt", "ss_cold", "ff_hot"]
    assert [line.split() for line in lines[1:]] == [
        ["idd", "idd_ua", "1.235e+05"],
        ["loop", "pm_in1", "61.23", "48"],
        ["loop", "ugbw", "5.123e+06"],
        ["step", "settle_us", "1.235"],
        ["step", "slew", "2.5"],
    ]

    # right-aligned cells end under their corner
    assert lines[1].index("1.235e+05") + 9 == lines[0].index("ss_cold") + len("ss_cold")
    assert len(lines[4]) == len(lines[0])


# adc samples

ADC_RATE = 200 / 21 * 1e6


def square_wave(times, amplitude, frequency, highest):
    harmonics = range(1, highest + 1, 2)
    return sum(4 / np.pi * amplitude / k * np.sin(2 * np.pi * k * frequency * times) for k in harmonics)


def test_alias_frequency():
    assert measure.alias_frequency(1e6, 16e6 / 17) == pytest.approx(1e6 / 17, rel=1e-12)
    assert measure.alias_frequency(1e6, 16e6 / 15) == pytest.approx(1e6 / 15, rel=1e-12)
    assert measure.alias_frequency(7e6, ADC_RATE) == pytest.approx(53 * ADC_RATE / 200, rel=1e-12)
    assert measure.alias_frequency(1e6, ADC_RATE) == pytest.approx(1e6, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.alias_frequency(1e6, 0.0)


def test_sine_fit_of_aliased_tone():
    # 1 MHz sampled at 16/17 MHz: 16 samples a period of the 58.8 kHz alias
    rate = 16e6 / 17
    times = 3e-6 + np.arange(32) / rate
    tone = 2e-3 * np.cos(2 * np.pi * 1e6 * times + 0.4)
    harmonics = 1e-3 * np.cos(2 * np.pi * 3e6 * times) + 0.5e-3 * np.sin(2 * np.pi * 7e6 * times)
    offset, phasor = measure.sine_fit(times, 0.25 + tone + harmonics, 1e6)
    assert offset == pytest.approx(0.25, abs=1e-12)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-9)

    # twice the tone, and the tone inverted
    _, doubled = measure.sine_fit(times, 2 * tone, 1e6)
    assert doubled == pytest.approx(2 * phasor, rel=1e-9)
    offset, inverted = measure.sine_fit(times, -0.25 - tone, 1e6)
    assert offset == pytest.approx(-0.25, abs=1e-12)
    assert inverted == pytest.approx(-phasor, rel=1e-9)


def test_sine_fit_of_square_wave_at_main_bench_rate():
    # harmonics up to 197 land on other bins than the fundamental
    times = 4e-6 + np.arange(200) / ADC_RATE
    samples = 0.1 + square_wave(times, 5e-3, 1e6, 197)
    offset, phasor = measure.sine_fit(times, samples, 1e6)
    assert offset == pytest.approx(0.1, abs=1e-12)
    assert phasor == pytest.approx(-4 / np.pi * 5e-3 * 1j, rel=1e-9)

    # 199 is the first harmonic on the fundamental's bin
    _, folded = measure.sine_fit(times, square_wave(times, 5e-3, 1e6, 199), 1e6)
    assert abs(abs(folded) - abs(phasor)) == pytest.approx(4 / np.pi * 5e-3 / 199, rel=1e-6)


def test_sine_fit_rejects_bad_records():
    times = np.arange(200) / ADC_RATE
    samples = 1e-3 * np.cos(2 * np.pi * 1e6 * times)
    with pytest.raises(MeasureError, match="whole number"):
        measure.sine_fit(times[:100], samples[:100], 1e6)
    with pytest.raises(MeasureError, match="whole number"):
        longer = np.arange(201) / ADC_RATE
        measure.sine_fit(longer, np.cos(2 * np.pi * 1e6 * longer), 1e6)
    with pytest.raises(MeasureError, match="whole number"):
        rate = 16e6 / 17
        measure.sine_fit(np.arange(8) / rate, np.zeros(8), 1e6)
    with pytest.raises(MeasureError, match="too few"):
        measure.sine_fit(times[:3], samples[:3], 1e6)
    with pytest.raises(MeasureError):
        measure.sine_fit(times, np.where(times > 5e-6, np.nan, samples), 1e6)
    with pytest.raises(MeasureError, match="evenly"):
        measure.sine_fit(times + 2e-9 * (np.arange(200) % 2), samples, 1e6)
    with pytest.raises(MeasureError, match="resolved"):
        measure.sine_fit(np.arange(20) * 1e-6, np.zeros(20), 1e6)
    with pytest.raises(MeasureError):
        measure.sine_fit(times, samples[:-1], 1e6)


def test_fourier_phasor_and_average_on_uneven_grid():
    t = np.sort(np.concatenate((np.linspace(0, 30e-6, 20001), np.linspace(1e-6, 29e-6, 777))))
    y = 1.8 + square_wave(t, 5e-3, 1e6, 9)
    phasor = measure.fourier_phasor(t, y, 1e6, 2.5e-6, 21)
    assert phasor == pytest.approx(-4 / np.pi * 5e-3 * 1j, rel=1e-4)
    third = measure.fourier_phasor(t, y, 3e6, 2.5e-6, 63)
    assert abs(third) == pytest.approx(4 / np.pi * 5e-3 / 3, rel=1e-3)
    assert measure.fourier_phasor(t, -2 * y, 1e6, 2.5e-6, 21) == pytest.approx(-2 * phasor, rel=1e-9)
    assert measure.time_average(t, y, 2.5e-6, 23.5e-6) == pytest.approx(1.8, abs=1e-7)
    assert measure.time_average(t, 2 * t, 0.0, 10e-6) == pytest.approx(10e-6, rel=1e-9)

    with pytest.raises(MeasureError):
        measure.fourier_phasor(t, y, 1e6, 10e-6, 21)
    with pytest.raises(MeasureError):
        measure.fourier_phasor(t, y, 1e6, 2.5e-6, 2.5)
    with pytest.raises(MeasureError):
        measure.time_average(t, y, 25e-6, 35e-6)


def test_clock_edges():
    t = np.linspace(0, 1e-6, 100001)
    clock = 1.8 * (np.floor(t / 105e-9 + 0.5) % 2)
    falling = measure.clock_edges(t, clock, 0.9, falling=True)
    rising = measure.clock_edges(t, clock, 0.9, falling=False)
    assert falling[:3] == pytest.approx([157.5e-9, 367.5e-9, 577.5e-9], abs=1e-11)
    assert rising[:3] == pytest.approx([52.5e-9, 262.5e-9, 472.5e-9], abs=1e-11)


# chopped pairs

def chopped_record(times, gain, phasor, offset):
    # the tone's odd harmonics up to 197, each through the same gain
    ripple = sum(phasor / k * np.exp(2j * np.pi * k * 1e6 * times) for k in range(1, 198, 2))
    return offset + (gain * ripple).real


def test_pair_tone_gain_of_known_gain():
    first = 4e-6 + np.arange(200) / ADC_RATE
    second = first + 41.475e-6
    gain, phasor = 10 ** (-43 / 20) * np.exp(0.7j), 6.3e-3 * np.exp(-1.1j)
    halves = (chopped_record(first, gain, phasor, 2e-6) - chopped_record(second, gain, phasor, 0.0)) / 2
    found, offset = measure.pair_tone_gain(first, second, halves, 1e6, phasor)
    assert found == pytest.approx(gain, rel=1e-9)
    assert offset == pytest.approx(1e-6, abs=1e-12)

    # pairs in the other order, and the gain doubled or inverted
    swapped, _ = measure.pair_tone_gain(second, first, -halves, 1e6, phasor)
    assert swapped == pytest.approx(gain, rel=1e-9)
    assert measure.pair_tone_gain(first, second, 2 * halves, 1e6, phasor)[0] == pytest.approx(2 * gain, rel=1e-9)
    assert measure.pair_tone_gain(first, second, -halves, 1e6, phasor)[0] == pytest.approx(-gain, rel=1e-9)


def test_pair_tone_gain_rejects_bad_pairs():
    first = 4e-6 + np.arange(200) / ADC_RATE
    halves = np.zeros(200)
    with pytest.raises(MeasureError, match="whole number"):
        measure.pair_tone_gain(first, first + 21e-6, halves, 1e6, 5e-3)
    with pytest.raises(MeasureError, match="spread"):
        measure.pair_tone_gain(np.arange(10) * 1e-6, np.arange(10) * 1e-6 + 0.5e-6, np.zeros(10), 1e6, 5e-3)
    with pytest.raises(MeasureError, match="too few"):
        measure.pair_tone_gain(first[:3], first[:3] + 0.5e-6, halves[:3], 1e6, 5e-3)
    with pytest.raises(MeasureError):
        measure.pair_tone_gain(first, first + 0.5e-6, halves[:-1], 1e6, 5e-3)
    with pytest.raises(MeasureError):
        measure.pair_tone_gain(first, first + 0.5e-6, np.where(first > 10e-6, np.nan, halves), 1e6, 5e-3)
    with pytest.raises(MeasureError):
        measure.pair_tone_gain(first, first + 0.5e-6, halves, 1e6, 0)


def test_periodic_settling_time_under_ripple():
    t = np.linspace(0, 30e-6, 60001)
    ripple = 150e-6 * np.sin(2 * np.pi * 1e6 * t) + 40e-6 * np.sin(2 * np.pi * 3e6 * t + 0.3)
    step = np.where(t < 10e-6, 0.0, -1.0 + np.exp(-(t - 10e-6) / 1e-6))
    expected = 1e-6 * np.log(1 / 1e-4)
    assert measure.periodic_settling_time(t, 0.5 + step + ripple, 10e-6, 1e-6, 1e-4) == pytest.approx(expected, rel=1e-3)
    assert measure.periodic_settling_time(t, -step + ripple, 10e-6, 1e-6, 1e-4) == pytest.approx(expected, rel=1e-3)
    assert measure.periodic_settling_time(t, step + ripple, 10e-6, 1e-6, 0.5e-4) == pytest.approx(
        1e-6 * np.log(2e4), rel=1e-3)

    # a record that ends still moving, and one too short
    slow = np.where(t < 10e-6, 0.0, -1.0 + np.exp(-(t - 10e-6) / 3e-6))
    with pytest.raises(MeasureError, match="last two periods"):
        measure.periodic_settling_time(t, slow + ripple, 10e-6, 1e-6, 1e-4)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.periodic_settling_time(t, step + ripple, 29e-6, 1e-6, 1e-4)
    with pytest.raises(MeasureError):
        measure.periodic_settling_time(t, np.where(t > 20e-6, np.nan, step), 10e-6, 1e-6, 1e-4)
