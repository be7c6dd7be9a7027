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


def test_held_vint_finds_the_target_on_an_exponential():
    # swing = 0.2 exp(-(vint - 0.5) / 0.1): 0.17 V at vint = 0.5 + 0.1 ln(0.2 / 0.17)
    def swing(vint):
        return 0.2 * np.exp(-(vint - 0.5) / 0.1)
    expected = 0.5 + 0.1 * np.log(0.2 / 0.17)
    assert osc_op.held_vint((0.5, 0.56), (swing(0.5), swing(0.56)), 0.17) == pytest.approx(expected, abs=1e-6)
    assert osc_op.held_vint((0.56, 0.5), (swing(0.56), swing(0.5)), 0.17) == pytest.approx(expected, abs=1e-6)
    # beyond both points, towards more current
    assert osc_op.held_vint((0.5, 0.56), (swing(0.5), swing(0.56)), 0.25) == pytest.approx(
        0.5 - 0.1 * np.log(0.25 / 0.2), abs=1e-6)


def test_held_vint_refuses_a_wrong_slope_or_a_dead_tank():
    with pytest.raises(osc_op.MeasureError):
        osc_op.held_vint((0.5, 0.56), (0.15, 0.18), 0.17)
    with pytest.raises(osc_op.MeasureError):
        osc_op.held_vint((0.5, 0.56), (0.0, 0.1), 0.17)
    with pytest.raises(osc_op.MeasureError):
        osc_op.held_vint((0.5, 0.5), (0.2, 0.1), 0.17)


def table(vint):
    return {"vctl": (0.265, 0.6, 0.935), "vpk": 0.65, "vint": {code: (vint, vint + 0.01, vint + 0.02) for code in range(8)}}


def preset_module(path, tables, runs):
    title = f'"""Presets (schematic, runs {", ".join(runs)})."""\n'
    path.write_text(title + "\n" + osc_op.preset_text(tables) + "\n\ndef preset():\n    pass\n")
    return path


def load(path):
    namespace = {}
    exec(path.read_text(), namespace)
    return namespace["PRESETS"]


def test_write_presets_merges_new_corners_and_keeps_the_others(tmp_path):
    path = preset_module(tmp_path / "preset.py", {"tt": table(0.61), "ss": table(0.42), "ff": table(0.73)},
                         ["build/op_tt", "build/op_ss", "build/op_ff"])
    kept = path.read_text().split("PRESETS = {\n")[1].split('    "ff"')[0]
    osc_op.write_presets({"sc": table(0.31), "fh": table(0.85)}, ["build/op_sc", "build/op_fh"], path)
    text = path.read_text()
    presets = load(path)
    assert list(presets) == ["tt", "ss", "ff", "sc", "fh"]
    assert kept in text
    assert presets["ss"]["vint"][7] == pytest.approx((0.42, 0.43, 0.44))
    assert presets["sc"]["vint"][0] == pytest.approx((0.31, 0.32, 0.33))
    assert presets["fh"]["vint"][0] == pytest.approx((0.85, 0.86, 0.87))
    assert "runs build/op_tt, build/op_ss, build/op_ff, build/op_sc, build/op_fh)" in text.splitlines()[0]
    assert "def preset():" in text


def test_write_presets_replaces_one_corner_and_its_run(tmp_path):
    path = preset_module(tmp_path / "preset.py", {"tt": table(0.61), "ss": table(0.42)}, ["build/op_tt", "build/op_ss"])
    osc_op.write_presets({"tt": table(0.55)}, ["build/new_tt"], path)
    presets = load(path)
    assert presets["tt"]["vint"][3] == pytest.approx((0.55, 0.56, 0.57))
    assert presets["ss"]["vint"][3] == pytest.approx((0.42, 0.43, 0.44))
    assert "runs build/new_tt, build/op_ss)" in path.read_text().splitlines()[0]


def test_write_presets_fails_on_garbled_input(tmp_path):
    path = preset_module(tmp_path / "preset.py", {"tt": table(0.6)}, ["build/op_tt"])
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets({"sc": table(0.3), "fh": table(0.8)}, ["build/op_sc"], path)
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets({}, [], path)
    path.write_text('"""Presets (schematic, runs build/op_tt)."""\nPRESETS = {\n    "tt": {},\n    "ss": {},\n}\n')
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets({"sc": table(0.3)}, ["build/op_sc"], path)
    path.write_text('"""old"""\nVALUES = {}\n')
    with pytest.raises(osc_op.MeasureError):
        osc_op.write_presets({"sc": table(0.3)}, ["build/op_sc"], path)


def test_run_corner_reads_the_start_up_figures(tmp_path):
    folder = tmp_path / "run" / "spec" / "osc_op" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("swing_settled_v = 0.171\namp_vint_v = 0.352\namp_vpk_v = 0.650\n")
    name, found, figures = osc_op.run_corner(tmp_path / "run")
    assert name == "ss" and found == folder.resolve()
    assert figures == {"swing_settled_v": 0.171, "amp_vint_v": 0.352, "amp_vpk_v": 0.65}
    (folder / "command.log").write_text("swing_settled_v = 0.171\namp_vint_v = 0.352\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.run_corner(tmp_path / "run")
    with pytest.raises(osc_op.MeasureError):
        osc_op.run_corner(tmp_path / "none")


def test_corner_environment_reads_the_header(tmp_path):
    folder = tmp_path / "spec" / "osc_op" / "ff"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ff\n.temp -40\n.param vdd=1.26\n.param coil_q=12\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.corner_environment(folder)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    values = osc_op.corner_environment(folder)
    assert values["SIGNOFF_VDD"] == "1.26" and values["SIGNOFF_TEMP"] == "-40" and values["SIGNOFF_CORNER"] == "ff"
    (folder / "header.spice").write_text("* ff\n.param vdd=1.26\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.corner_environment(folder)


def test_passing_state_takes_the_first_cycle_that_reaches_the_target():
    time = np.arange(0, 20 / F0, STEP)
    cycles = F0 * time
    wave = np.where(cycles < 10, 0.1, 0.2) * np.sin(2 * np.pi * cycles)
    vint = 1.0 - 0.01 * cycles
    vpk = 0.7 + 0.002 * cycles
    # the swing first reaches 0.15 V in the cycle from 10 to 11 periods
    found = osc_op.passing_state(time, 1.2 + wave, 1.2 - wave, vint, vpk, 0.15)
    assert found[0] == pytest.approx(1.0 - 0.01 * 10.5, abs=0.002)
    assert found[1] == pytest.approx(0.7 + 0.002 * 10.5, abs=0.0004)


def test_passing_state_fails_below_the_target_or_on_garbled_input():
    time, outp, outn = tank(0.1)
    level = np.full_like(time, 0.5)
    with pytest.raises(osc_op.MeasureError):
        osc_op.passing_state(time, outp, outn, level, level, 0.17)
    with pytest.raises(osc_op.MeasureError):
        osc_op.passing_state(time, outp, outn, level, level, -0.1)
    with pytest.raises(osc_op.MeasureError):
        osc_op.passing_state(time, outp, outn, level[:-1], level, 0.05)
    with pytest.raises(osc_op.MeasureError):
        osc_op.passing_state(time, outp, outn * np.nan, level, level, 0.05)


def test_run_corner_falls_back_to_the_waves(tmp_path):
    folder = tmp_path / "run" / "spec" / "osc_op" / "fh"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("osc_startup: ngspice failed (Timestep too small)\n")
    time, outp, outn = tank(0.2)
    columns = np.column_stack([time, outp, outn, np.zeros_like(time), np.full_like(time, 0.81),
                               np.full_like(time, 0.79), np.zeros_like(time)])
    np.savetxt(folder / "startup.dat", columns)
    name, _, figures = osc_op.run_corner(tmp_path / "run")
    assert name == "fh"
    assert figures == pytest.approx({"swing_settled_v": 0.2, "amp_vint_v": 0.81, "amp_vpk_v": 0.79}, abs=1e-3)
    _, _, figures = osc_op.run_corner(tmp_path / "run", 0.174)
    assert figures == pytest.approx({"swing_settled_v": 0.174, "amp_vint_v": 0.81, "amp_vpk_v": 0.79})

    columns[:, 1:3] = 1.2
    np.savetxt(folder / "startup.dat", columns)
    with pytest.raises(osc_op.MeasureError):
        osc_op.run_corner(tmp_path / "run")


def test_held_pass_retries_a_collapsed_step_at_the_finer_step(monkeypatch):
    steps = []

    def held(corner, header, body, states, vints, folder, name, step=osc_op.STEP):
        steps.append(step)
        if step == osc_op.STEP:
            raise osc_op.spice.SimulationError(f"{name}: ngspice failed (Timestep too small)")
        return [0.17]

    monkeypatch.setattr(osc_op, "held_swings", held)
    assert osc_op.held_pass({}, "", [], [(0, 0.6)], [0.4], ".", "preset_a") == [0.17]
    assert steps == [osc_op.STEP, osc_op.PRESET_RETRY_STEP]


def test_held_pass_passes_other_failures_on(monkeypatch):
    def held(*args, **kwargs):
        raise osc_op.spice.SimulationError("preset_a: ngspice failed (exit code 1)")

    monkeypatch.setattr(osc_op, "held_swings", held)
    with pytest.raises(osc_op.spice.SimulationError):
        osc_op.held_pass({}, "", [], [(0, 0.6)], [0.4], ".", "preset_a")
