import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_op  # noqa: E402
from model import amplitude_code  # noqa: E402

OWN = {"tt": 27.0, "ss": 105.0, "sc": -40.0, "ff": -40.0, "fh": 105.0}


# the table

def test_code_reads_the_corner_and_its_temperature_ends(monkeypatch):
    monkeypatch.setattr(amplitude_code, "CODES", {"tt": {3: 17, 4: 18}, "tt_cold": {3: 21}})
    assert amplitude_code.code("tt", 3) == 17
    assert amplitude_code.code("tt", 4) == 18
    assert amplitude_code.code("tt", 3, "cold") == 21
    with pytest.raises(KeyError):
        amplitude_code.code("tt", 3, "hot")
    with pytest.raises(KeyError):
        amplitude_code.code("tt", 3, "warm")
    with pytest.raises(KeyError):
        amplitude_code.code("tt", 5)
    with pytest.raises(KeyError):
        amplitude_code.code("tt", True)
    with pytest.raises(KeyError):
        amplitude_code.code("sf", 3)


def test_the_table_covers_every_key_and_band_inside_the_dac():
    assert set(amplitude_code.CODES) == set(osc_op.KEYS)
    for key, bands in amplitude_code.CODES.items():
        assert sorted(bands) == list(range(8)), key
        assert all(0 <= code <= 63 for code in bands.values()), key
    low, target, high = amplitude_code.WINDOW_V
    assert low < target < high
    assert 0 <= amplitude_code.RESET_CODE < 61


def test_measured_codes_are_nearest_the_target_among_their_swing_points():
    target = amplitude_code.WINDOW_V[1]
    for key, bands in amplitude_code.SWING.items():
        for band, points in bands.items():
            if band in amplitude_code.PROVISIONAL.get(key, ()):
                continue
            assert osc_op.nearest_code(points, target) == amplitude_code.CODES[key][band], (key, band)
            assert amplitude_code.RUNS[key][band], (key, band)


# the generator

def codes_run(tmp_path, corner, temp, lines, name="run"):
    folder = tmp_path / name / "spec" / "osc_op" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp {temp}\n.param vdd=1.2\n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_read_run_takes_the_key_from_the_header(tmp_path):
    folder = codes_run(tmp_path, "tt_temp_-40.0", -40, ["swing_b3_c16_v = 0.158", "swing_b3_c16_drift_mv = 0.3",
                                             "swing_b3_c17_v = 0.168", "swing_b4_c18_v = 0.171",
                                             "code_b3 = 17", "stress_c25_v = 1.495", "stress_c26_v = 1.505"])
    key, swings, stresses = osc_op.read_run(folder, OWN)
    assert key == "tt_cold"
    assert swings == {3: [(16, 0.158), (17, 0.168)], 4: [(18, 0.171)]}
    assert stresses == [(25, 1.495), (26, 1.505)]


def test_read_run_refuses_garbled_or_missing_input(tmp_path):
    with pytest.raises(osc_op.MeasureError):
        osc_op.read_run(tmp_path / "none", OWN)
    folder = codes_run(tmp_path, "ss", 105, ["osc_op: ngspice failed"], "empty")
    with pytest.raises(osc_op.MeasureError):
        osc_op.read_run(folder, OWN)
    folder = codes_run(tmp_path, "ss", 105, ["swing_b3_c20_v = 0.16", "swing_b3_c20_v = 0.17"], "twice")
    with pytest.raises(osc_op.MeasureError):
        osc_op.read_run(folder, OWN)
    folder = codes_run(tmp_path, "ss", 60, ["swing_b3_c20_v = 0.16"], "warm")
    with pytest.raises(osc_op.MeasureError):
        osc_op.read_run(folder, OWN)
    folder = codes_run(tmp_path, "ss", 105, ["swing_b3_c20_v = 0.16"], "header")
    (folder / "header.spice").write_text("* no temperature\n")
    with pytest.raises(osc_op.MeasureError):
        osc_op.read_run(folder, OWN)


def stored():
    return {"RESET_CODE": 8, "RESET_CORNER": None, "DWELL_CYCLES": 10, "WINDOW_V": (0.153, 0.17, 0.187),
            "CODES": {"tt": {3: 15, 4: 16}, "ss": {3: 25, 4: 26}},
            "SWING": {"tt": {3: ((14, 0.16), (15, 0.17), (16, 0.18))}},
            "RUNS": {"tt": {}, "ss": {}}, "PROVISIONAL": {"tt": (3, 4), "ss": (3, 4)}}


def test_merge_runs_replaces_what_was_measured_and_keeps_the_rest(tmp_path):
    folder = codes_run(tmp_path, "tt", 27, ["swing_b3_c16_v = 0.1585", "swing_b3_c17_v = 0.16805",
                                            "swing_b3_c18_v = 0.1771", "swing_b3_c19_v = 0.186"])
    table = osc_op.merge_runs(stored(), [folder], OWN)
    assert table["CODES"]["tt"] == {3: 17, 4: 16}
    assert table["CODES"]["ss"] == {3: 25, 4: 26}
    assert table["SWING"]["tt"][3] == ((16, 0.1585), (17, 0.1681), (18, 0.1771))
    assert table["PROVISIONAL"] == {"tt": (4,), "ss": (3, 4)}
    assert table["RUNS"] == {"tt": {3: str(folder)}, "ss": {}}
    assert table["RESET_CODE"] == 8 and table["RESET_CORNER"] is None


def test_merge_runs_sets_the_reset_code_once_all_five_corners_have_stress(tmp_path):
    stress = {"tt": 24, "ss": None, "sc": None, "ff": 12, "fh": 10}
    folders = []
    for corner, first in stress.items():
        lines = ([f"stress_c{first - 1}_v = 1.49", f"stress_c{first}_v = 1.51"] if first else
                 ["stress_c44_v = 1.48", "stress_c45_v = 1.49"])
        folders.append(codes_run(tmp_path, corner, OWN[corner], lines, f"run_{corner}"))
    table = osc_op.merge_runs(stored(), folders[:4], OWN)
    assert table["RESET_CODE"] == 8 and table["RESET_CORNER"] is None
    table = osc_op.merge_runs(stored(), folders, OWN)
    assert (table["RESET_CODE"], table["RESET_CORNER"]) == (7, "fh")
    assert table["STRESS_CODE"] == stress
    assert table["RUNS"]["fh"] == {"stress": str(folders[-1])}
    assert osc_op.merge_runs(stored(), folders[::-1], OWN)["RESET_CODE"] == 7


def test_merge_runs_refuses_a_band_whose_nearest_code_is_not_bracketed(tmp_path):
    folder = codes_run(tmp_path, "tt", 27, ["swing_b3_c16_v = 0.150", "swing_b3_c17_v = 0.160"])
    with pytest.raises(osc_op.MeasureError):
        osc_op.merge_runs(stored(), [folder], OWN)


def test_the_written_module_reads_back_the_same(tmp_path):
    folder = codes_run(tmp_path, "tt", 27, ["swing_b3_c16_v = 0.1585", "swing_b3_c17_v = 0.16805",
                                            "swing_b3_c18_v = 0.1771"])
    path = tmp_path / "amplitude_code.py"
    path.write_text(osc_op.module_text(dict(stored(), STRESS={}, STRESS_CODE={})))
    osc_op.write_codes([folder], path, OWN)
    text = path.read_text()
    assert "generated by `make amplitude-codes`" in text.splitlines()[0]
    namespace = {}
    exec(text, namespace)
    assert namespace["code"]("tt", 3) == 17
    assert namespace["PROVISIONAL"] == {"tt": (4,), "ss": (3, 4)}
    assert osc_op.stored_table(text)["CODES"] == namespace["CODES"]
    assert osc_op.module_text(osc_op.stored_table(text)) == text


def test_stored_table_refuses_a_module_without_its_names():
    with pytest.raises(osc_op.MeasureError):
        osc_op.stored_table("CODES = {}\nSWING = {}\n")
    with pytest.raises(ValueError):
        osc_op.stored_table("RESET_CODE = 8\nDWELL_CYCLES = 10\nWINDOW_V = (0.153, 0.17, 0.187)\n"
                            "CODES = {key: {} for key in 'ab'}\nSWING = {}\nRUNS = {}\n")


def test_merge_runs_leaves_out_stress_points_that_do_not_bracket_the_limit(tmp_path):
    folder = codes_run(tmp_path, "sc", -40, ["swing_b3_c27_v = 0.163", "swing_b3_c28_v = 0.170",
                                             "swing_b3_c29_v = 0.177", "stress_c44_v = 1.492", "stress_c46_v = 1.506"])
    table = osc_op.merge_runs(stored(), [folder], OWN)
    assert table["CODES"]["sc"] == {3: 28}
    assert "sc" not in table["STRESS"] and "stress" not in table["RUNS"]["sc"]


def test_estimate_ends_moves_the_corner_codes_by_the_measured_difference():
    codes = {"tt": {0: 13, 1: 15, 2: 16, 3: 18}, "tt_cold": {0: 30, 1: 30, 2: 17, 3: 19}, "ss_cold": {0: 5}}
    provisional = {"tt_cold": {0, 1}, "ss_cold": {0}}
    osc_op.estimate_ends(codes, provisional)
    assert codes["tt_cold"] == {0: 14, 1: 16, 2: 17, 3: 19}
    assert codes["ss_cold"] == {0: 5}
    # nothing is estimated while the corner's own table is still partly provisional
    codes["tt_cold"].update({0: 30, 1: 30})
    osc_op.estimate_ends(codes, {"tt": {3}, "tt_cold": {0, 1}})
    assert codes["tt_cold"][0] == 30
