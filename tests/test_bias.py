import numpy as np
import pytest

from benches import bias
from model import spice


# I x R of an output

def test_load_drop_is_current_times_probe_resistance():
    # 50 uA through 2331 ohm, the probe reading 0.1 V / 2331 ohm as ngspice signs it
    assert bias.load_drop_mv(50e-6, -bias.PROBE_VOLTS / 2331) == pytest.approx(116.55, rel=1e-6)


def test_load_drop_follows_the_resistance_not_its_inverse():
    small = bias.load_drop_mv(50e-6, -bias.PROBE_VOLTS / 1000)
    large = bias.load_drop_mv(50e-6, -bias.PROBE_VOLTS / 2000)
    assert large == pytest.approx(2 * small)


@pytest.mark.parametrize("current, probe", [(50e-6, bias.PROBE_VOLTS / 2331), (50e-6, 0.0), (-50e-6, -4e-5),
                                            (0.0, -4e-5), (float("nan"), -4e-5), (50e-6, float("nan"))])
def test_load_drop_refuses_a_wrong_sign_or_missing_value(current, probe):
    with pytest.raises(spice.SimulationError):
        bias.load_drop_mv(current, probe)


# start-up

def start_run(delays, final=50e-6, stop=1.5e-6, step=1e-9):
    """Currents that sit at zero and step to their final value at their own delay."""
    time = np.arange(0, stop, step)
    currents = {name: np.where(time >= delay, final, 0.0) for name, delay in delays.items()}
    return time, currents, {name: final for name in delays}


def test_settling_time_is_the_latest_output():
    time, currents, finals = start_run({"i_cml": 150e-9, "i_osc": 400e-9})
    assert bias.settling_time(time, currents, finals, 0.05) == pytest.approx(400e-9, abs=2e-9)
    time, currents, finals = start_run({"i_cml": 400e-9, "i_osc": 150e-9})
    assert bias.settling_time(time, currents, finals, 0.05) == pytest.approx(400e-9, abs=2e-9)


def test_settling_time_fails_when_an_output_ends_off_its_final_value():
    time, currents, finals = start_run({"i_cml": 150e-9})
    finals["i_cml"] = 2 * finals["i_cml"]
    with pytest.raises(spice.SimulationError):
        bias.settling_time(time, currents, finals, 0.05)
