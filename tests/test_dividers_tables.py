import math
import re
from pathlib import Path

import pytest

from benches import dividers

RECORD = Path(__file__).resolve().parent.parent / "doc" / "runs" / "corner-tables.txt"


def record_figures(text):
    """Figures of each corner of a corner-table record as {corner: {name: value}}, with its exit code."""
    figures, corner = {}, None
    for line in text.splitlines():
        head = re.fullmatch(r"(\w+):", line)
        if head:
            corner = head.group(1)
            figures[corner] = {}
            continue
        found = re.fullmatch(r"  (\w+) = (\S+)", line)
        if found and corner:
            figures[corner][found.group(1)] = float(found.group(2))
        ended = re.match(r"  exit (\d+)\b", line)
        if ended and corner:
            figures[corner]["exit"] = int(ended.group(1))
    return figures


FIGURES = record_figures(RECORD.read_text())


@pytest.mark.parametrize("corner", sorted(dividers.DRIVE))
def test_drive_is_the_recorded_least_swing_rounded_down(corner):
    run = FIGURES[corner]
    assert run["exit"] == 0
    assert 0 <= run["swing_min_v"] - dividers.DRIVE[corner] < 1e-3


@pytest.mark.parametrize("corner", sorted(dividers.RANGE_GHZ))
def test_range_is_the_recorded_cover_widened_by_two_percent(corner):
    run = FIGURES[corner]
    low, high = dividers.RANGE_GHZ[corner]
    assert low == pytest.approx(math.floor(98 * run["cover_low_ghz"]) / 100)
    assert high == pytest.approx(math.ceil(102 * run["cover_high_ghz"]) / 100)


def test_every_corner_has_a_drive_and_a_range():
    assert sorted(dividers.DRIVE) == sorted(dividers.RANGE_GHZ) == ["ff", "fh", "sc", "ss", "tt"]


def test_record_parser_reads_figures_and_exit():
    text = "head line\ntt:\n  codes: x\n  swing_min_v = 0.1612\n  exit 0\nss:\n  swing_min_v = 0.15\n  exit 1\n"
    assert record_figures(text) == {"tt": {"swing_min_v": 0.1612, "exit": 0}, "ss": {"swing_min_v": 0.15, "exit": 1}}
