import shutil

import numpy as np
import pytest

from model import settling, spice

PS = 1e-12
VDD = 1.2
FIT = {"detune_mhz": 1.0, "gain_mhz_per_v": 400.0, "vctl": 0.7, "beta": 0.17, "shift_ps": 0.0, "width_ps": 32.0,
       "delay_ps": 230.0, "div16_ps": 1155.0, "div16_rise_ps": 30.0}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def oscillator(**changes):
    return settling.oscillator(dict(FIT, **changes), VDD, settling.anchor_of())


def before_pulses(wave, edges):
    """x a nanosecond before each reference edge, well clear of every pulse."""
    return settling.errors_at(wave, edges - 1e-9)


# locked state, in closed form

def test_locked_error_is_the_fixed_point_of_one_cycle():
    osc = oscillator(shift_ps=0.3)
    slope = osc.drift()
    start = osc.locked_start()
    # one cycle of the map: the pulse takes out beta of the error to its target, then the tank drifts
    target = osc.shift / osc.beta + slope / osc.rate
    after = target + (start - target) * (1 - osc.beta)
    assert after + slope * (settling.REF_PERIOD - osc.width) == pytest.approx(start, abs=1e-17)


def test_faster_tank_locks_earlier_and_positive_shift_later():
    assert oscillator(detune_mhz=1.0).locked_start() < oscillator(detune_mhz=0.0).locked_start() == 0.0
    assert oscillator(detune_mhz=0.0, shift_ps=0.3).locked_start() == pytest.approx(0.3 * PS / 0.17)


def test_div16_is_placed_at_the_lock_points_edge():
    osc = oscillator()
    after = FIT["div16_ps"] * PS
    assert osc.divider + osc.locked(after) == pytest.approx(osc.anchor + after, abs=1e-18)


# the oscillator alone in ngspice

@needs_ngspice
def test_free_tank_drifts_by_the_detune_each_cycle(tmp_path):
    edges = settling.reference_edges(before=4, after=0, step=0.0)
    faster = settling.run_alone(oscillator(detune_mhz=1.0), edges, False, 0.7, 0.0, tmp_path)
    # 1 MHz fast at 3.2 GHz is 1.5625 ps earlier a 5 ns cycle
    assert np.diff(before_pulses(faster, edges)) / PS == pytest.approx([-1.5625] * 4, abs=1e-3)
    slower = settling.run_alone(oscillator(detune_mhz=0.0), edges, False, 0.695, 0.0, tmp_path)
    # 5 mV below the lock point at 400 MHz/V is 2 MHz slow, 3.125 ps later a cycle
    assert np.diff(before_pulses(slower, edges)) / PS == pytest.approx([3.125] * 4, abs=1e-3)


@needs_ngspice
def test_each_pulse_takes_out_beta_of_the_error(tmp_path):
    edges = settling.reference_edges(before=5, after=0, step=0.0)
    for error in (10 * PS, -6 * PS):
        wave = settling.run_alone(oscillator(detune_mhz=0.0), edges, True, 0.7, error, tmp_path)
        errors = before_pulses(wave, edges)
        assert errors[0] == pytest.approx(error, abs=1e-15)
        assert errors[1:] / errors[:-1] == pytest.approx([0.83] * 5, abs=0.003)


@needs_ngspice
def test_pulse_shift_moves_the_tank_later(tmp_path):
    edges = settling.reference_edges(before=1, after=0, step=0.0)
    osc = oscillator(detune_mhz=0.0, shift_ps=0.5)
    wave = settling.run_alone(osc, edges, True, 0.7, -osc.locked_start(), tmp_path)
    # from zero error, one pulse leaves the tank later by the shift alone
    assert before_pulses(wave, edges)[1] / PS == pytest.approx(0.5, abs=0.03)


@needs_ngspice
def test_gated_pulse_leaves_the_error(tmp_path):
    edges = settling.reference_edges(before=2, after=0, step=0.0)
    wave = settling.run_alone(oscillator(detune_mhz=0.0), edges, False, 0.7, 8 * PS, tmp_path)
    assert before_pulses(wave, edges) / PS == pytest.approx([8.0] * 3, abs=1e-3)


@needs_ngspice
def test_div16_follows_the_tank_and_div32_halves_it(tmp_path):
    edges = settling.reference_edges(before=4, after=0, step=0.0)
    osc = oscillator(detune_mhz=0.0)
    wave = settling.run_alone(osc, edges, True, 0.7, 0.0, tmp_path)
    references = settling.measure.crossings(wave["time"], wave["ref_in"], VDD / 2, "rise")
    divided = settling.measure.crossings(wave["time"], wave["div16"], VDD / 2, "rise")
    divided = divided[divided > references[0]]
    assert (divided[:4] - references[:4]) / PS == pytest.approx([1155.0] * 4, abs=0.05)
    halved = settling.measure.crossings(wave["time"], wave["div32"], VDD / 2, "rise")
    halved = halved[halved > references[0]]
    assert np.diff(halved) == pytest.approx([2 * settling.REF_PERIOD] * (halved.size - 1), rel=1e-4)
    # a later tank moves div16 later by as much
    later = settling.run_alone(osc, edges, False, 0.7, 10 * PS, tmp_path)
    moved = settling.measure.crossings(later["time"], later["div16"], VDD / 2, "rise")
    assert (moved[moved > references[0]][0] - divided[0]) / PS == pytest.approx(10.0, abs=0.05)


# fit tables

PRESET = '''LOCK_POINTS = {"tt": {"band": 4, "vctl": 0.7, "start_ns": 10.4, "cycles": 22, "coarse": 5, "fine": 103,
                         "gain_mhz_per_v": 423.0, "amp_code": 17, "detune_mhz": 0.16, "span_ps": 0.06,
                         "div16_ps": 1155.7, "refd_ps": 1144.1, "div16_rise_ps": 29.4, "advance_ps": -10.1}}
'''
TABLE = '''INJECTION = {"tt": {"beta": 0.17, "shift_ps": 0.23, "width_ps": 31.7, "delay_ps": 231.0, "run": "inj_tt"}}
'''


def files(tmp_path, preset=PRESET, table=TABLE):
    (tmp_path / "loop_preset.py").write_text(preset)
    (tmp_path / "settling_fit.py").write_text(table)
    return tmp_path / "loop_preset.py", tmp_path / "settling_fit.py"


def test_parameters_name_their_sources(tmp_path):
    values = settling.parameters("tt", *files(tmp_path))
    assert values["beta"] == 0.17 and values["div16_ps"] == 1155.7 and values["fine"] == 103
    assert "inj_tt" in values["sources"]["beta"]
    assert values["sources"]["vctl"] == values["sources"]["div16_ps"] == "loop_preset.py"


def test_the_amplitude_code_comes_from_the_lock_point(tmp_path):
    assert settling.parameters("tt", *files(tmp_path))["amp_code"] == 17
    with pytest.raises(spice.SimulationError, match="lacks amp_code"):
        settling.parameters("tt", *files(tmp_path, preset=PRESET.replace('"amp_code": 17, ', "")))
    with pytest.raises(spice.SimulationError, match="amplitude code out of range"):
        settling.parameters("tt", *files(tmp_path, preset=PRESET.replace('"amp_code": 17', '"amp_code": 64')))


def test_tied_flags_sit_inside_the_window():
    # swing_lo or swing_hi tied high would have ctrl step the code; swing_ok is gone
    assert settling.TIED["swing_lo"] == 0 and settling.TIED["swing_hi"] == 0
    assert set(settling.TIED) == {"swing_lo", "swing_mid", "swing_hi"}


def test_a_lock_point_without_its_placement_fails(tmp_path):
    preset = PRESET.replace('"div16_rise_ps": 29.4, ', "")
    with pytest.raises(spice.SimulationError, match="lacks div16_rise_ps"):
        settling.parameters("tt", *files(tmp_path, preset=preset))


def test_corner_without_a_lock_point_stops_at_once(tmp_path):
    with pytest.raises(spice.SimulationError, match="no lock point for sc"):
        settling.parameters("sc", *files(tmp_path))


@pytest.mark.parametrize("table, message", [
    (TABLE.replace('"beta": 0.17, ', ""), "lacks beta"),
    (TABLE.replace("0.17", "'0.17'"), "not a finite number"),
    (TABLE.replace("0.17", "float('nan')"), "not a finite number"),
    (TABLE.replace("0.17", "1.3"), "beta must lie"),
    (TABLE.replace("31.7", "-31.7"), "width must be positive"),
    (TABLE.replace('"tt"', '"ss"', 1), "no injection fit for tt"),
    (TABLE[:40], "can't be read"),
    (TABLE.replace("INJECTION =", "INJECTED ="), "lacks its"),
])
def test_missing_or_garbled_fit_fails(tmp_path, table, message):
    with pytest.raises(spice.SimulationError, match=message):
        settling.parameters("tt", *files(tmp_path, table=table))


def test_missing_fit_file_fails(tmp_path):
    preset, table = files(tmp_path)
    table.unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        settling.parameters("tt", preset, table)


def test_preset_without_detune_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="lacks detune_mhz"):
        settling.parameters("tt", *files(tmp_path, preset=PRESET.replace('"detune_mhz": 0.16, ', "")))


def test_injection_figures_need_every_figure(tmp_path):
    run = tmp_path / "inj_tt" / "spec"
    run.mkdir(parents=True)
    (run / "command.log").write_text("beta = 0.17\npulse_width_ps = 31.7\npulse_delay_ps = 231\n"
                                     "crossing_shift_ps = 0.55\n")
    with pytest.raises(spice.SimulationError, match="displacement_zero_ps"):
        settling.injection_figures(tmp_path / "inj_tt")
    (run / "command.log").write_text((run / "command.log").read_text() + "displacement_zero_ps = -0.2\n")
    assert settling.injection_figures(tmp_path / "inj_tt")["shift_ps"] == -0.2
