import numpy as np
import pytest

from tickbridge import post
from tickbridge.rawfile import Plot


def sweep(low, high, values=None):
    frequency = np.logspace(np.log10(low), np.log10(high), 121)
    response = values(frequency) if values else 1 / (1 + 1j * frequency / 1e6)
    return Plot(title="ac", name="AC Analysis", scale_name="frequency",
                vectors={"frequency": frequency, "v(out)": response})


def test_highest_reads_the_band_only():
    plot = sweep(100, 100e6)
    assert post.highest(plot, plot["v(out)"], 1e6, 100e6) == pytest.approx(-3.01, abs=0.01)
    assert post.highest(plot, plot["v(out)"], 10e6, 100e6) == pytest.approx(-20.04, abs=0.01)


def test_highest_finds_a_peak_inside_the_band():
    peak = lambda f: 0.01 + 0.3 * np.exp(-np.log(f / 20e6) ** 2 / 0.01)
    plot = sweep(100, 100e6, peak)
    assert post.highest(plot, plot["v(out)"], 1e6, 100e6) == pytest.approx(20 * np.log10(0.31), abs=0.05)


@pytest.mark.parametrize("low, high", [(10e3, 100e6), (100, 30e6)])
def test_sweep_short_of_the_band_fails(low, high):
    plot = sweep(low, high)
    with pytest.raises(SystemExit, match="misses"):
        post.highest(plot, plot["v(out)"], 1e3, 100e6)
