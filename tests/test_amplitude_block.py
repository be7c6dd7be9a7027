import importlib.util
import random
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_amplitude", ROOT / "benches" / "amplitude.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UNIT = 4e-6
BASE = 40e-6


def dac(weights=None, base=BASE):
    """Tail currents at the bench's codes from six bit weights in units."""
    weights = [1, 2, 4, 8, 16, 32] if weights is None else weights
    return {code: base + UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in bench.CODES}


# code bits

def test_code_bits_put_the_lsb_first():
    assert bench.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert bench.code_bits(32) == [0, 0, 0, 0, 0, 1]
    assert bench.code_bits(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64, 2.5, True, "3"])
def test_code_bits_refuse_a_code_outside_six_bits(code):
    with pytest.raises(MeasureError):
        bench.code_bits(code)


def test_deck_drives_the_bits_of_the_code():
    text = bench.deck("test", "h.sp", "n.sp", 1.2, bench.code_bits(5), [], ["op"])
    assert "va0 a0 0 1.2" in text and "va1 a1 0 0" in text and "va2 a2 0 1.2" in text


# tail DAC

def test_ideal_dac_has_its_base_unit_and_no_step_error():
    figures = bench.dac_figures(dac())
    assert figures["base"] == pytest.approx(BASE)
    assert figures["unit"] == pytest.approx(UNIT)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["max"] == pytest.approx(BASE + 63 * UNIT)


def test_short_msb_shows_at_the_major_step():
    # 31 -> 32 steps by half a unit; the mean unit is 62.5 / 63 of the nominal
    figures = bench.dac_figures(dac([1, 2, 4, 8, 16, 31.5]))
    unit = UNIT * 62.5 / 63
    assert figures["unit"] == pytest.approx(unit)
    assert figures["dnl"] == pytest.approx(abs(0.5 * UNIT / unit - 1), rel=1e-6)


def test_long_lsb_counts_as_much_as_a_short_one():
    long_lsb = bench.dac_figures(dac([1.5, 2, 4, 8, 16, 32]))["dnl"]
    short_lsb = bench.dac_figures(dac([0.5, 2, 4, 8, 16, 32]))["dnl"]
    # the worst step is 1 -> 2, where the LSB's error shows with its sign reversed
    assert long_lsb == pytest.approx(1 - 0.5 * 63 / 63.5, rel=1e-6)
    assert short_lsb == pytest.approx(1.5 * 63 / 62.5 - 1, rel=1e-6)


def test_dac_figures_do_not_depend_on_the_order_given():
    currents = dac([1, 2, 4, 8, 16, 31.5])
    shuffled = dict(random.Random(1).sample(sorted(currents.items()), len(currents)))
    assert bench.dac_figures(shuffled) == bench.dac_figures(currents)


@pytest.mark.parametrize("change", [
    lambda currents: currents.pop(16),
    lambda currents: currents.update({8: float("nan")}),
    lambda currents: currents.update({code: -value for code, value in currents.items()}),
])
def test_dac_figures_refuse_a_missing_garbled_or_reversed_table(change):
    currents = dac()
    change(currents)
    with pytest.raises(MeasureError):
        bench.dac_figures(currents)


# flags and swing

def square(duty, vdd=1.2, cycles=40, points=32):
    time = np.arange(cycles * points + 1) * bench.PERIOD / points
    phase = (time / bench.PERIOD) % 1
    return time, np.where(phase < duty, vdd, 0.0)


@pytest.mark.parametrize("duty", [0.0, 0.25, 0.5, 1.0])
def test_flag_mean_over_whole_cycles_is_the_duty(duty):
    time, flag = square(duty)
    assert bench.flag_mean(time, flag, 1.2, time[-1], cycles=32) == pytest.approx(duty, abs=0.02)


def test_flag_mean_refuses_a_window_outside_the_record_or_a_flag_above_vdd():
    time, flag = square(1.0)
    with pytest.raises(MeasureError):
        bench.flag_mean(time, flag, 1.2, time[-1], cycles=64)
    with pytest.raises(MeasureError):
        bench.flag_mean(time, 2 * flag, 1.2, time[-1], cycles=32)


def test_swing_a_side_reads_the_sine_either_way_round():
    time = np.arange(40 * 32 + 1) * bench.PERIOD / 32
    outp = 1.2 + 0.17 * np.sin(2 * np.pi * bench.FREQUENCY * time)
    outn = 2.4 - outp
    assert bench.swing_a_side(time, outp, outn, time[-1]) == pytest.approx(0.17, rel=0.01)
    assert bench.swing_a_side(time, outn, outp, time[-1]) == pytest.approx(0.17, rel=0.01)


def test_swing_a_side_refuses_too_few_samples():
    time = np.linspace(0, 40 * bench.PERIOD, 41)
    with pytest.raises(MeasureError):
        bench.swing_a_side(time, np.ones(41), np.ones(41), time[-1])


# trip search

def test_bracket_finds_the_one_change_in_any_order():
    points = [(0.195, 1.0), (0.145, 0.0), (0.178, 1.0), (0.160, 0.0)]
    assert bench.bracket(points, "flag") == ((0.160, 0.0), (0.178, 1.0))
    falling = [(swing, 1 - mean) for swing, mean in points]
    assert bench.bracket(falling, "flag") == ((0.160, 1.0), (0.178, 0.0))


@pytest.mark.parametrize("points", [
    [(0.145, 1.0), (0.160, 1.0), (0.178, 1.0)],
    [(0.145, 0.0), (0.160, 1.0), (0.178, 0.0)],
    [(0.145, 0.0), (0.145, 1.0)],
    [(0.145, 0.0)],
])
def test_bracket_refuses_no_change_two_changes_or_a_repeated_swing(points):
    with pytest.raises(MeasureError):
        bench.bracket(points, "flag")


@pytest.mark.parametrize("trip, rising", [(0.1623, True), (0.1511, False), (0.1877, True)])
def test_find_trip_halves_down_to_the_known_swing(trip, rising):
    def mean(swing):
        return float((swing > trip) == rising)

    points = [(swing, mean(swing), swing) for swing in bench.COARSE]
    found = bench.find_trip(lambda swing: (mean(swing), swing), points, bench.HALVINGS, "flag")
    assert found == pytest.approx(trip, abs=1.2e-3)


def test_find_trip_reports_the_swing_at_the_pins():
    def read(swing):
        return float(swing > 0.17), 0.9 * swing

    points = [(swing, *read(swing)) for swing in bench.COARSE]
    assert bench.find_trip(read, points, 6, "flag") == pytest.approx(0.9 * 0.17, abs=3e-4)


# runs, with ngspice replaced

def test_tail_currents_read_every_code_from_the_log(monkeypatch):
    log = "".join(f"tail_{code} = {-(40 + 4 * code) * 1e-6:.6e}\n" for code in bench.CODES) + "floor_in = -1.98e-05\n"
    monkeypatch.setattr(bench.spice, "run", lambda text, name: log)
    currents, floor = bench.tail_currents("h.sp", "n.sp", 1.2)
    assert currents[63] == pytest.approx(-292e-6) and floor == pytest.approx(-19.8e-6)


def test_tail_currents_refuse_a_log_without_a_code(monkeypatch):
    log = "".join(f"tail_{code} = 1e-05\n" for code in bench.CODES if code != 32) + "floor_in = 2e-05\n"
    monkeypatch.setattr(bench.spice, "run", lambda text, name: log)
    with pytest.raises(bench.spice.SimulationError):
        bench.tail_currents("h.sp", "n.sp", 1.2)


def test_comparators_find_each_flag_on_its_own_side(monkeypatch):
    trips = {"swing_lo": 0.153, "swing_mid": 0.170, "swing_hi": 0.187}

    def read(self, swing):
        means = {"swing_lo": float(swing < trips["swing_lo"]),
                 "swing_mid": float(swing > trips["swing_mid"]),
                 "swing_hi": float(swing > trips["swing_hi"])}
        self.runs[swing] = (means, swing)
        return means, swing

    monkeypatch.setattr(bench.Comparators, "read", read)
    comparators = bench.Comparators("h.sp", "n.sp", 1.2)
    for flag, trip in trips.items():
        assert comparators.trip(flag) == pytest.approx(trip, abs=1.2e-3)
