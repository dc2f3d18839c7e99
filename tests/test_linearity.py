"""Linearity run tests"""

import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
from bitstream import MeasurementError  # noqa: E402
from model.bridge import Blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_points_on_a_line_have_no_curvature():
    assert linearity.curvature([-40, 20, 85], [-77.0, 43.0, 173.0]) == pytest.approx(0.0, abs=1e-12)


def test_a_raised_middle_point_reads_its_height():
    assert linearity.curvature([-40, 20, 85], [0.0, 2e-5, 0.0]) == pytest.approx(2e-5)
    assert linearity.curvature([-40, 20, 85], [0.0, -2e-5, 0.0]) == pytest.approx(-2e-5)


def test_curvature_does_not_depend_on_the_order_of_the_points():
    assert linearity.curvature([85, -40, 20], [0.0, 0.0, 3e-5]) == pytest.approx(3e-5)


def test_a_failed_point_fails_the_curvature():
    with pytest.raises(MeasurementError):
        linearity.curvature([-40, 20, 85], [0.0, float("nan"), 0.0])
    with pytest.raises(MeasurementError):
        linearity.curvature([-40, 85], [0.0, 0.0])


def test_card_ratios_rise_with_temperature_across_one_half():
    with open(os.path.join(CASES, "model_blocks_tt.json")) as handle:
        blocks = Blocks(json.load(handle))
    ratios = linearity.card_ratios(blocks)
    assert np.all(np.diff(ratios) > 0)
    assert ratios[0] < 0.5 < ratios[2]


def test_a_run_with_a_retiming_miss_or_a_glitch_gives_no_point():
    clean = {"average": 0.5, "ideal": 0.5, "retiming_misses": 0, "dac_glitches": 0}
    assert linearity.resolved(dict(clean)) == clean
    for name in ("retiming_misses", "dac_glitches"):
        with pytest.raises(MeasurementError, match=name.replace("_", " ")):
            linearity.resolved({**clean, name: 1})
        missing = dict(clean)
        del missing[name]
        with pytest.raises(MeasurementError, match="no " + name):
            linearity.resolved(missing)
