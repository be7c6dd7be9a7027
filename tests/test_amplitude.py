import pytest

from model import amplitude_preset


@pytest.fixture
def presets(monkeypatch):
    table = {"vctl": (0.3, 0.6, 0.9), "vpk": 0.65,
             "vint": {code: (0.40 + code / 100, 0.50 + code / 100, 0.70 + code / 100) for code in range(8)}}
    monkeypatch.setattr(amplitude_preset, "PRESETS", {"tt": table, "ss": dict(table, vpk=0.6)})


def test_ic_line_names_the_integrator_and_detector_of_the_instance(presets):
    assert amplitude_preset.ic_line("xdut.xamp", "tt") == ".ic v(xdut.xamp.vint)=0.5300 v(xdut.xamp.vpk)=0.6500"
    assert amplitude_preset.ic_line("xamp", "ss", band=0, vctl=0.3) == ".ic v(xamp.vint)=0.4000 v(xamp.vpk)=0.6000"
    assert amplitude_preset.ic_line("xamp", "tt", 0.45).startswith(".ic v(xamp.vint)=0.4500 ")


def test_preset_interpolates_in_vctl_and_holds_beyond_the_columns(presets):
    assert amplitude_preset.preset("tt", 2, 0.45)[0] == pytest.approx(0.47)
    assert amplitude_preset.preset("tt", 2, 0.75)[0] == pytest.approx(0.62)
    assert amplitude_preset.preset("tt", 2, 0.1)[0] == pytest.approx(0.42)
    assert amplitude_preset.preset("tt", 2, 1.2)[0] == pytest.approx(0.72)
    assert amplitude_preset.preset("tt", 7)[0] == pytest.approx(0.57)


def test_hold_lines_and_alter_lines_set_the_same_sources(presets):
    lines = amplitude_preset.hold_lines("xamp", "tt", band=0, vctl=0.9)
    assert "vamp_vint amp_vint 0 0.7000" in lines and "vamp_vpk amp_vpk 0 0.6500" in lines
    assert any(line.startswith("samp_vint xamp.vint amp_vint ") for line in lines)
    assert amplitude_preset.alter_lines("ss", 1, 0.3) == ["alter vamp_vint dc = 0.4100", "alter vamp_vpk dc = 0.6000"]


def test_unknown_corner_band_or_bad_instance_fails(presets):
    with pytest.raises(KeyError):
        amplitude_preset.ic_line("xamp", "sf")
    with pytest.raises(KeyError):
        amplitude_preset.ic_line("xamp", "tt", band=8)
    with pytest.raises(ValueError):
        amplitude_preset.preset("tt", 3, float("nan"))
    for instance in ("", "x amp", "xamp."):
        with pytest.raises(ValueError):
            amplitude_preset.ic_line(instance, "tt")


def test_the_generated_table_covers_every_corner_and_band():
    for corner in ("tt", "ss", "sc", "ff", "fh"):
        table = amplitude_preset.PRESETS[corner]
        assert sorted(table["vint"]) == list(range(8))
        assert all(len(values) == len(table["vctl"]) for values in table["vint"].values())
        assert all(0.05 < value < 1.26 for values in table["vint"].values() for value in values)
        assert 0.3 < table["vpk"] < 1.0
