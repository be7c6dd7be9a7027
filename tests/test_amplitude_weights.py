import pytest

from model import amplitude_weights

SAMPLE = """    function automatic logic [8:0] weight(input logic [2:0] index);
        case (index)
            3'd0: weight = 9'd1;
            3'd1: weight = 9'd1;
            3'd2: weight = 9'd1;
            3'd3: weight = 9'd1;
            3'd4: weight = 9'd1;
            3'd5: weight = 9'd1;
            3'd6: weight = 9'd1;
            default: weight = 9'd1;
        endcase
    localparam logic [5:0] RESET_CODE = 6'd3;
"""


def test_weights_known_answer():
    # band 1 needs twice band 0's current (10 + 30 against 10 + 10) at one key, 1.5 times at the other
    codes = {"a": {band: 10 for band in range(8)}, "b": {band: 10 for band in range(8)}}
    codes["a"][1] = 30
    codes["b"][1] = 20
    table = amplitude_weights.weights(codes)
    assert table[0] == 256
    assert table[1] == round(256 * (2.0 + 1.5) / 2)
    assert table[2] == 256


def test_rewrite_places_each_band():
    text = amplitude_weights.rewrite(SAMPLE, [256, 275, 292, 310, 331, 346, 367, 383], 7)
    assert "3'd0: weight = 9'd256;" in text
    assert "3'd6: weight = 9'd367;" in text
    assert "default: weight = 9'd383;" in text
    assert "RESET_CODE = 6'd7;" in text


def test_rewrite_refuses_a_missing_line():
    with pytest.raises(ValueError):
        amplitude_weights.rewrite(SAMPLE.replace("3'd4: weight = 9'd1;\n", ""), [256] * 8, 7)
    with pytest.raises(ValueError):
        amplitude_weights.set_constant(SAMPLE, "AMP_RESET", 7)


def test_read_takes_every_band_and_refuses_a_broken_table():
    table = amplitude_weights.read(SAMPLE.replace("9'd1;", "9'd256;", 1))
    assert table == [256] + [1] * 7
    with pytest.raises(ValueError):
        amplitude_weights.read(SAMPLE)
    with pytest.raises(ValueError):
        amplitude_weights.read(SAMPLE.replace("default", "3'd6"))


def test_scaled_known_answer():
    table = [256, 512, 300] + [256] * 5
    assert amplitude_weights.scaled(10, 0, 1, table) == 30
    assert amplitude_weights.scaled(30, 1, 0, table) == 10
    assert amplitude_weights.scaled(60, 0, 1, table) == 63
    assert amplitude_weights.scaled(0, 1, 0, table) == 0
    # 28 units x 300 / 256 = 32.8, so 33 units, or 32 rounded down
    assert amplitude_weights.scaled(18, 0, 2, table) == 23
    assert amplitude_weights.scaled(18, 0, 2, table, down=True) == 22
