import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_op  # noqa: E402

F0 = 3.2e9
STEP = 1e-12


def tank(amplitude, cycles=20, offset=1.2):
    time = np.arange(0, cycles / F0, STEP)
    wave = amplitude * np.sin(2 * np.pi * F0 * time)
    return time, offset + wave, offset - wave


def test_cycle_swing_reads_the_side_amplitude():
    time, outp, outn = tank(0.17)
    ends, swings = osc_op.cycle_swing(time, outp, outn)
    assert swings == pytest.approx(0.17, rel=2e-3)
    assert ends.size == pytest.approx(19, abs=1)


def test_mean_swing_ignores_cycles_before_start():
    time, outp, outn = tank(0.1, cycles=40)
    late = time > 20 / F0
    outp[late] = 1.2 + 2 * (outp[late] - 1.2)
    outn[late] = 1.2 + 2 * (outn[late] - 1.2)
    assert osc_op.mean_swing(time, outp, outn, 22 / F0) == pytest.approx(0.2, rel=2e-3)
    assert osc_op.mean_swing(time, outp, outn, 0) == pytest.approx(0.15, rel=0.05)


def test_cycle_swing_fails_without_oscillation():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, 1.2 + 0 * time, 1.2 + 0 * time)


def test_cycle_swing_rejects_garbled_input():
    time, outp, outn = tank(0.17)
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, outp[:-5], outn)
    outp[10] = np.nan
    with pytest.raises(osc_op.MeasureError):
        osc_op.cycle_swing(time, outp, outn)


def test_settling_time_of_an_exponential_rise():
    ends = np.linspace(0, 2e-6, 2001)
    values = 0.17 * (1 - np.exp(-ends / 0.3e-6))
    # within 10 % once exp(-t / tau) < 0.1, t = tau ln 10
    assert osc_op.settling_time(ends, values, 0.17, 0.1) == pytest.approx(0.3e-6 * np.log(10), abs=2e-9)


def test_settling_time_counts_a_late_excursion_and_an_overshoot():
    ends = np.arange(10) * 1e-7
    values = np.array([0.0, 0.17, 0.17, 0.2, 0.17, 0.17, 0.17, 0.17, 0.17, 0.17])
    assert osc_op.settling_time(ends, values, 0.17, 0.1) == pytest.approx(4e-7)
    values[3] = 0.14
    assert osc_op.settling_time(ends, values, 0.17, 0.1) == pytest.approx(4e-7)


def test_settling_time_fails_when_never_settled():
    ends = np.arange(5) * 1e-7
    with pytest.raises(osc_op.MeasureError):
        osc_op.settling_time(ends, np.array([0.0, 0.17, 0.17, 0.17, 0.1]), 0.17, 0.1)
    with pytest.raises(osc_op.MeasureError):
        osc_op.settling_time(ends, np.full(5, 0.17), 0.17, 1.5)


def test_high_since_takes_the_last_rise():
    time = np.arange(10.0)
    wave = np.array([0, 1, 1, 0, 0, 1, 1, 1, 1, 1.0])
    assert osc_op.high_since(time, wave, 0.5) == 5.0
    with pytest.raises(osc_op.MeasureError):
        osc_op.high_since(time, wave[::-1], 0.5)


def test_least_margin_picks_the_lowest_point_after_start():
    time = np.arange(6.0)
    vds = np.array([0.1, 0.5, 0.4, 0.3, 0.5, 0.6])
    vdsat = np.array([0.2, 0.1, 0.1, 0.25, 0.1, 0.1])
    assert osc_op.least_margin(time, vds, vdsat, 1.0) == pytest.approx(0.05)
    assert osc_op.least_margin(time, vds, vdsat, 0.0) == pytest.approx(-0.1)
    assert osc_op.least_margin(time[::-1] * -1 + 5, vds[::-1], vdsat[::-1], 0.0) == pytest.approx(-0.1)
    with pytest.raises(osc_op.MeasureError):
        osc_op.least_margin(time, vds, vdsat[:3], 0.0)


def test_write_presets_fills_every_corner(tmp_path):
    preset = tmp_path / "preset.py"
    preset.write_text('"""old"""\nPRESETS = {\n    "tt": 0.0,\n    "ss": 0.0,\n    "ff": 0.0,\n}\n')
    runs = []
    for corner, value in (("tt", 0.61), ("ss", 0.42), ("ff", 0.73)):
        folder = tmp_path / f"run_{corner}" / "spec" / "osc_op" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"swing_settled_v = 0.17\namp_vint_v = {value}\n")
        runs.append(tmp_path / f"run_{corner}")
    osc_op.write_presets(runs, preset)
    text = preset.read_text()
    assert '"tt": 0.6100,' in text and '"ss": 0.4200,' in text and '"ff": 0.7300,' in text
    assert "run_tt" in text.splitlines()[0]


def test_write_presets_fails_on_a_missing_corner_or_figure(tmp_path):
    preset = tmp_path / "preset.py"
    preset.write_text('"""old"""\nPRESETS = {\n    "tt": 0.0,\n    "ss": 0.0,\n    "ff": 0.0,\n}\n')
    folder = tmp_path / "run" / "spec" / "osc_op" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("swing_settled_v = 0.17\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets([tmp_path / "run"], preset)
    (folder / "command.log").write_text("amp_vint_v = 0.6\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets([tmp_path / "run"], preset)
