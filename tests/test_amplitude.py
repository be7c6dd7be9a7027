import pytest

from model import amplitude_preset


def test_ic_line_names_the_integrator_of_the_instance():
    value = amplitude_preset.PRESETS["ss"]
    assert amplitude_preset.ic_line("xdut.xamp", "ss") == f".ic v(xdut.xamp.vint)={value:.4f}"


def test_every_corner_has_its_own_preset_inside_the_supply():
    values = [amplitude_preset.preset(corner) for corner in ("tt", "ss", "ff")]
    assert all(0.05 < value < 1.14 for value in values)
    assert len(set(values)) == 3


def test_unknown_corner_or_bad_instance_fails():
    with pytest.raises(KeyError):
        amplitude_preset.ic_line("xamp", "sf")
    for instance in ("", "x amp", "xamp."):
        with pytest.raises(ValueError):
            amplitude_preset.ic_line(instance, "tt")
