import pytest

from casedeck import CASES, post_figures, run_case, settling_us
from tickbridge import post

# exponential settling into a 0.5 mV band
WAKE_US = settling_us(1.0, 0.5)
RECOVER_PD1_US = settling_us(0.5, 0.425)
RECOVER_PD2_US = settling_us(2.0, 0.625)


@pytest.fixture
def deck():
    return (CASES / "powerdown_waves.cir").read_text()


def run_post(folder, monkeypatch, capsys):
    return post_figures(post.powerdown, folder, monkeypatch, capsys)


def test_known_waveforms(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    values = run_post(tmp_path, monkeypatch, capsys)
    assert values["pd_current_na"] == pytest.approx(50, rel=1e-3)
    assert values["pd_current_reference_na"] == pytest.approx(120, rel=1e-3)
    assert values["wake_up_us"] == pytest.approx(WAKE_US, abs=0.02)
    assert values["recover_pd1_us"] == pytest.approx(RECOVER_PD1_US, abs=0.02)
    assert values["recover_pd2_us"] == pytest.approx(RECOVER_PD2_US, abs=0.02)
    assert values["pd_sequence_recovery_us"] == pytest.approx(RECOVER_PD2_US, abs=0.02)


def test_drifting_current_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace("islope=0", "islope=1"))
    with pytest.raises(SystemExit):
        run_post(tmp_path, monkeypatch, capsys)


def test_state_that_does_not_return_is_caught(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace("final2=0.5", "final2=0.49"))
    values = run_post(tmp_path, monkeypatch, capsys)
    assert values["pd_sequence_recovery_us"] == pytest.approx(21.5)


def test_missing_run_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    (tmp_path / "powerdown_reference.raw").unlink()
    with pytest.raises((SystemExit, OSError)):
        run_post(tmp_path, monkeypatch, capsys)


def test_truncated_raw_fails(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    raw = tmp_path / "powerdown_sequence.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(Exception):
        run_post(tmp_path, monkeypatch, capsys)
