import math
import pathlib
import subprocess

CASES = pathlib.Path(__file__).parent / "cases"
SPICEINIT = "set num_threads=1\n"


def run_case(folder, text):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def figures(output):
    """Every "name = number" line that a post script printed."""
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def post_figures(step, folder, monkeypatch, capsys):
    """Figures that a post script prints from the raw files in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    step()
    return figures(capsys.readouterr().out)


def settling_us(tau_us, step, band=0.5e-3):
    """Time for an exponential of time constant tau_us to settle a step into band."""
    return tau_us * math.log(abs(step) / band)
