import pytest

from casedeck import CASES, post_figures, run_case, settling_us
from tickbridge import post

# exponential settling into a 0.5 mV band
POWERUP_US = settling_us(1.0, 0.025)
SEL01_US = settling_us(1.5, 0.075)
SEL10_US = settling_us(0.7, 0.075)
GAIN32_HIGH_US = settling_us(2.0, 0.375)
GAIN8_HIGH_US = settling_us(1.0, 0.375)
GAIN32_LOW_US = settling_us(1.2, 0.375)
GAIN8_LOW_US = settling_us(1.8, 0.375)


@pytest.fixture
def deck():
    return (CASES / "modes_waves.cir").read_text()


def run_post(folder, monkeypatch, capsys):
    return post_figures(post.modes, folder, monkeypatch, capsys)


def test_known_waveforms(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    values = run_post(tmp_path, monkeypatch, capsys)
    assert values["recover_powerup_us"] == pytest.approx(POWERUP_US, abs=0.02)
    assert values["recover_sel01_us"] == pytest.approx(SEL01_US, abs=0.02)
    assert values["recover_sel11_us"] == 0
    assert values["recover_sel10_us"] == pytest.approx(SEL10_US, abs=0.02)
    assert values["recover_us"] == pytest.approx(SEL01_US, abs=0.02)
    assert values["out_gain32_high_mv"] == pytest.approx(500, abs=0.01)
    assert values["out_gain8_low_mv"] == pytest.approx(-125, abs=0.01)
    assert values["recover_gain32_high_us"] == pytest.approx(GAIN32_HIGH_US, abs=0.02)
    assert values["recover_gain8_high_us"] == pytest.approx(GAIN8_HIGH_US, abs=0.02)
    assert values["recover_gain32_low_us"] == pytest.approx(GAIN32_LOW_US, abs=0.02)
    assert values["recover_gain8_low_us"] == pytest.approx(GAIN8_LOW_US, abs=0.02)
    assert values["recover_full_scale_us"] == pytest.approx(GAIN32_HIGH_US, abs=0.02)


def test_worst_in_the_last_run(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace("alterparam tau1=2u", "alterparam tau1=1u"))
    values = run_post(tmp_path, monkeypatch, capsys)
    assert values["recover_gain32_high_us"] == pytest.approx(GAIN8_HIGH_US, abs=0.02)
    assert values["recover_full_scale_us"] == pytest.approx(GAIN8_LOW_US, abs=0.02)


def test_output_still_moving_is_caught(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace("alterparam tau2=1.8u", "alterparam tau2=10u"))
    values = run_post(tmp_path, monkeypatch, capsys)
    assert values["recover_gain8_low_us"] == pytest.approx(25)
    assert values["recover_full_scale_us"] == pytest.approx(25)


def test_select_change_that_never_took_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace("alterparam v1=-0.5", "alterparam v1=-0.125"))
    with pytest.raises(SystemExit):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_run_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    (tmp_path / "modes_full_low.raw").unlink()
    with pytest.raises((SystemExit, OSError)):
        run_post(tmp_path, monkeypatch, capsys)


def test_truncated_raw_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    raw = tmp_path / "modes_full_high.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(Exception):
        run_post(tmp_path, monkeypatch, capsys)
