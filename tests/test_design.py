import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import design  # noqa: E402


def test_ladder_at_nominal_supply():
    assert design.presets(0.70) == pytest.approx((0.36, 0.44, 0.52), abs=1e-12)
    assert design.window(0.70) == pytest.approx((0.34, 0.54), abs=1e-12)


def test_ladder_follows_the_supply():
    v1, vmid, v2 = design.presets(0.665)
    assert (v1, vmid, v2) == pytest.approx((0.342, 0.418, 0.494), abs=1e-9)
    assert design.presets(0.735)[2] == pytest.approx(0.546, abs=1e-9)
    low, high = design.window(0.735)
    assert low < design.presets(0.735)[0] < design.presets(0.735)[2] < high


@pytest.mark.parametrize("volts, tap", [(0.30, "v1"), (0.399, "v1"), (0.401, "vmid"), (0.479, "vmid"),
                                        (0.481, "v2"), (0.70, "v2")])
def test_nearest_tap_either_side_of_each_midpoint(volts, tap):
    assert design.nearest_tap(volts, 0.70) == tap


def test_nearest_tap_uses_the_corner_supply():
    # 0.385 V: nearer Vmid at 0.665 V (0.342, 0.418), nearer V1 at 0.735 V (0.378, 0.462)
    assert design.nearest_tap(0.385, 0.665) == "vmid"
    assert design.nearest_tap(0.385, 0.735) == "v1"


def test_preset_select_covers_every_tap():
    assert set(design.PRESET_SELECT) == set(design.LADDER_FRACTIONS)
    assert len(set(design.PRESET_SELECT.values())) == 3
