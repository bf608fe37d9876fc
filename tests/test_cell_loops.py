import math

import pytest

from casedeck import CASES, figures, run_case
from tickbridge import post

# the two-pole loop of the case decks, solved analytically (lowest frequency 10 Hz)
MARGIN_DEG = 57.58
UNITY_HZ = 375.4e3
LOOP_LOW_DB = 52.40
INAMP_LOOPS = ("in1", "in2", "in1_gain8", "in2_gain8", "cm_32", "dm_32", "cm_8", "dm_8")


def test_vref_loop_of_known_loop(tmp_path, monkeypatch, capsys):
    deck = (CASES / "diffamp_loop_twopole.cir").read_text().replace("diffamp_loop_", "vref_loop_")
    run_case(tmp_path, deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.vref_loop()
    values = figures(capsys.readouterr().out)
    assert values["pm_vref_deg"] == pytest.approx(MARGIN_DEG, abs=1.0)
    assert values["ugf_vref_mhz"] == pytest.approx(UNITY_HZ / 1e6, rel=0.02)
    assert values["loop_1k_vref_db"] == pytest.approx(LOOP_LOW_DB, abs=0.2)


def test_vref_loop_reads_its_own_files(tmp_path, monkeypatch):
    run_case(tmp_path, (CASES / "diffamp_loop_twopole.cir").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, OSError)):
        post.vref_loop()


@pytest.fixture
def inamp_deck():
    return (CASES / "inamp_loop_twopole.cir").read_text()


def test_inamp_loops_of_known_loops(tmp_path, monkeypatch, capsys, inamp_deck):
    # two equal loops with nothing between them: each alone, and both injected together in phase
    # or in anti-phase, have the margin of one
    run_case(tmp_path, inamp_deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.inamp_loop()
    values = figures(capsys.readouterr().out)
    for name in INAMP_LOOPS:
        assert values[f"pm_{name}_deg"] == pytest.approx(MARGIN_DEG, abs=1.0), name
        assert values[f"ugf_{name}_mhz"] == pytest.approx(UNITY_HZ / 1e6, rel=0.02), name


def test_inamp_reversed_feedback_has_no_margin(tmp_path, monkeypatch, capsys, inamp_deck):
    run_case(tmp_path, inamp_deck.replace(".param fbsign=1", ".param fbsign=-1"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.inamp_loop()
    values = figures(capsys.readouterr().out)
    assert all(values[f"pm_{name}_deg"] < 0 for name in INAMP_LOOPS)


def test_inamp_missing_loop_fails(tmp_path, monkeypatch, inamp_deck):
    run_case(tmp_path, inamp_deck)
    (tmp_path / "loop_dm_8_i.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, OSError)):
        post.inamp_loop()


@pytest.fixture
def chopper_deck():
    return (CASES / "chopper_path_known.cir").read_text()


@pytest.mark.parametrize("fraction", [1e-3, 2e-4])
def test_chopper_path_known_fraction(tmp_path, monkeypatch, capsys, chopper_deck, fraction):
    run_case(tmp_path, chopper_deck.replace(".param acsup=0 acsig=0 k=1m", f".param acsup=0 acsig=0 k={fraction}"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.chopper_path()
    assert figures(capsys.readouterr().out)["path_1m_db"] == pytest.approx(20 * math.log10(32 * fraction), abs=0.01)


def test_chopper_path_swapped_runs_are_caught(tmp_path, monkeypatch, capsys, chopper_deck):
    swapped = chopper_deck.replace("chopper_supply.raw", "first.raw").replace("chopper_signal.raw", "chopper_supply.raw")
    run_case(tmp_path, swapped.replace("first.raw", "chopper_signal.raw"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, KeyError)):
        post.chopper_path()


def test_chopper_path_missing_run_fails(tmp_path, monkeypatch, chopper_deck):
    run_case(tmp_path, chopper_deck)
    (tmp_path / "chopper_signal.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, OSError)):
        post.chopper_path()
