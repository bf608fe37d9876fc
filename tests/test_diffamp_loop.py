import pytest

from casedeck import CASES, figures, run_case
from tickbridge import post

# the case deck's two-pole loop, solved analytically (lowest frequency 10 Hz)
MARGIN_DEG = 57.58
UNITY_HZ = 375.4e3
LOOP_LOW_DB = 52.40


@pytest.fixture
def deck():
    return (CASES / "diffamp_loop_twopole.cir").read_text()


def test_margin_of_known_loop(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.diffamp_loop()
    values = figures(capsys.readouterr().out)
    assert values["pm_deg"] == pytest.approx(MARGIN_DEG, abs=1.0)
    assert values["ugf_mhz"] == pytest.approx(UNITY_HZ / 1e6, rel=0.02)
    assert values["loop_1k_db"] == pytest.approx(LOOP_LOW_DB, abs=0.2)


def test_reversed_feedback_has_no_margin(tmp_path, monkeypatch, capsys, deck):
    run_case(tmp_path, deck.replace(".param fbsign=1", ".param fbsign=-1"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.diffamp_loop()
    assert figures(capsys.readouterr().out)["pm_deg"] < 0


def test_runs_swapped_are_caught(tmp_path, monkeypatch, capsys, deck):
    swapped = deck.replace("diffamp_loop_v.raw", "first.raw").replace("diffamp_loop_i.raw", "diffamp_loop_v.raw")
    run_case(tmp_path, swapped.replace("first.raw", "diffamp_loop_i.raw"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    try:
        post.diffamp_loop()
    except (SystemExit, ValueError, ArithmeticError):
        return
    margin = figures(capsys.readouterr().out)["pm_deg"]
    assert abs(margin - MARGIN_DEG) > 10


def test_missing_current_run_fails(tmp_path, monkeypatch, deck):
    run_case(tmp_path, deck)
    (tmp_path / "diffamp_loop_i.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, OSError)):
        post.diffamp_loop()


def test_truncated_raw_fails(tmp_path, monkeypatch, deck):
    run_case(tmp_path, deck)
    raw = tmp_path / "diffamp_loop_v.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        post.diffamp_loop()
