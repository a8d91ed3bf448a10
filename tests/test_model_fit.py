import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

PERIOD = 50e-9
LEVEL = 1.2


@pytest.mark.parametrize("amplitude, centre, scale", [(25e-6, 0.803, 0.022), (-25e-6, 0.797, 0.011)])
def test_tanh_fit_finds_amplitude_centre_and_scale(amplitude, centre, scale):
    vin = np.arange(0.60, 1.00, 0.25e-3)
    current = 2e-6 + amplitude * np.tanh((vin - centre) / scale)
    (base, found_amplitude, found_centre, found_scale), error = fit.tanh_fit(vin, current)
    assert found_amplitude == pytest.approx(amplitude, rel=1e-6)
    assert found_centre == pytest.approx(centre, abs=1e-7)
    assert found_scale == pytest.approx(scale, rel=1e-6)
    assert base == pytest.approx(2e-6, rel=1e-6)
    assert error < 1e-6


def test_tanh_fit_reports_a_shape_it_cannot_follow():
    vin = np.arange(0.60, 1.00, 0.25e-3)
    current = 25e-6 * np.clip((vin - 0.8) / 0.03, -1, 1)
    error = fit.tanh_fit(vin, current)[1]
    assert error > 0.02


def write_record(path, fine_flip, coarse_flip, steps=31):
    """Clocked staircase of 0.02 uA a cycle from -0.31 uA; each latch goes high once the drive passes its threshold."""
    time = np.arange(0, (105 + 50 * steps) * 1e-9, 0.1e-9)
    clock = np.where(((time - 100e-9) % PERIOD < PERIOD / 2) & (time >= 100e-9), LEVEL, 0.0)
    step = np.clip(np.floor((time - 105e-9) / PERIOD) + 1, 0, steps - 1)
    stair = -0.31 + 0.02 * step
    edges = 100e-9 + PERIOD * np.arange(steps)
    columns = {"time": time, "v(clk)": clock, "v(stair)": stair}
    for name, threshold in (("fine", fine_flip), ("coarse", coarse_flip)):
        decided = np.zeros_like(time)
        for edge in edges:
            drive = -0.31 + 0.02 * round((edge - 100e-9) / PERIOD)
            decided[time >= edge + 2e-9] = LEVEL if drive > threshold else 0.0
        columns[f"v(q{name})"] = decided
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_decision_offsets_read_the_flip_of_each_comparator(tmp_path):
    write_record(tmp_path / "comparator.txt", fine_flip=0.04, coarse_flip=-0.10)
    offsets = fit.decision_offsets(tmp_path)
    assert offsets["fine_clocked"] == pytest.approx(0.04e-6, abs=1e-12)
    assert offsets["coarse_clocked"] == pytest.approx(-0.10e-6, abs=1e-12)


def test_decision_offsets_in_the_other_order(tmp_path):
    write_record(tmp_path / "comparator.txt", fine_flip=-0.20, coarse_flip=0.12)
    offsets = fit.decision_offsets(tmp_path)
    assert offsets["fine_clocked"] == pytest.approx(-0.20e-6, abs=1e-12)
    assert offsets["coarse_clocked"] == pytest.approx(0.12e-6, abs=1e-12)


def test_a_latch_that_never_flips_fails(tmp_path):
    write_record(tmp_path / "comparator.txt", fine_flip=0.5, coarse_flip=0.0)
    with pytest.raises(fit.FitError, match="fine decisions"):
        fit.decision_offsets(tmp_path)


@pytest.mark.parametrize("text", ["", "time v(clk) v(stair) v(qfine)\n0 0 0 0\n1 1 1 1\n2 2 2 2\n",
                                  "time v(clk) v(stair) v(qfine) v(qcoarse)\n0 0 x 0 0\n1 1 1 1 1\n2 2 2 2 2\n"])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    (tmp_path / "comparator.txt").write_text(text)
    with pytest.raises(ValueError):
        fit.decision_offsets(tmp_path)


def test_comparator_pole_gives_the_bench_bandwidth():
    stages = np.array([324.9, 187.3, 132.5])
    loop = fit.comparator_pole(78.43, stages)
    assert np.prod(1 + (78.43 / np.append(stages, [loop, loop])) ** 2) == pytest.approx(2.0, rel=1e-9)
    assert 150 < loop < 400


def test_comparator_pole_refuses_stages_that_are_already_too_slow():
    with pytest.raises(fit.FitError, match="fall 3 dB"):
        fit.comparator_pole(120.0, [324.9, 187.3, 132.5])
