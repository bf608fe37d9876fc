import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import table  # noqa: E402


def fake_run(folder, drop=None, miss=None):
    corners, _ = table.load_config(ROOT / table.CONFIG)
    crossings = [corner["name"] for corner in corners]
    benches = sorted({bench for _, bench, _, _ in table.BLOCKS})
    (folder / "run.txt").write_text(
        f"commit = 1234abc\nchanges = no\nstarted = 2026-01-01 00:00 UTC\nbenches = {' '.join(benches)}\n")
    for crossing in crossings:
        verdicts = []
        for _, bench, shown, checked in table.BLOCKS:
            here = folder / crossing / "spec" / bench / crossing
            here.mkdir(parents=True, exist_ok=True)
            log = here / ("command.log" if bench == "opcheck" else "post.log")
            lines = log.read_text().splitlines() if log.exists() else []
            lines += [f"{name} = {index + 1.5}" for index, name in enumerate(shown) if name != drop]
            if bench == "opcheck":
                lines.append("worst saturation margin: xdut.xin1.xm2")
            log.write_text("\n".join(lines) + "\n")
            for name in checked:
                word = "missed" if name == miss else "met"
                verdicts.append(f"row {name}, {word} on the schematic: 1.5 deg (at least 55) at {crossing}")
        (folder / f"{crossing}.log").write_text("\n".join(dict.fromkeys(verdicts)) + "\nNot a sign-off.\n")
    return crossings


def test_verdicts_read_and_refuse():
    text = "row pm_in1, met on the schematic: 109.5 deg (at least 55) at sf_1v62_cold\n" \
           "row pm_diff, missed on the schematic: 52.1 deg (at least 55) at sf_1v62_cold\n"
    found = table.verdicts(text, "sf_1v62_cold")
    assert found["pm_in1"][0] == "met" and found["pm_diff"][0] == "missed"
    with pytest.raises(table.RunError):
        table.verdicts("row pm_in1 met 109.5\n", "sf_1v62_cold")
    with pytest.raises(table.RunError):
        table.verdicts(text, "fs_1v62_cold")


def test_document_holds_figures_and_misses(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fake_run(tmp_path, miss="pm_diff")
    out = tmp_path / "crossings.rst"
    missed = table.write(tmp_path, out)
    text = out.read_text()
    assert "commit 1234abc, started" in text
    assert "idd_ua 1.5" in text and "pm_vref_deg 1.5" in text and "loop_1k_diff_db 2.5" in text
    assert "missed pm_diff" in text and "met pm_vref" in text
    assert {name for _, name, _ in missed} == {"pm_diff"}


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fake_run(tmp_path, drop="r_gate8_ohm")
    with pytest.raises(table.RunError, match="r_gate8_ohm"):
        table.write(tmp_path, tmp_path / "crossings.rst")
    assert not (tmp_path / "crossings.rst").exists()


def test_missing_crossing_log_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    crossings = fake_run(tmp_path)
    (tmp_path / f"{crossings[-1]}.log").unlink()
    with pytest.raises(table.RunError, match=crossings[-1]):
        table.write(tmp_path, tmp_path / "crossings.rst")


def test_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    crossings = fake_run(tmp_path)
    log = tmp_path / crossings[0] / "spec" / "idd" / crossings[0] / "post.log"
    log.write_text("idd_ua = 2x7\n")
    with pytest.raises(table.RunError, match="idd"):
        table.write(tmp_path, tmp_path / "crossings.rst")
