"""Converter offset tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402
from offset import MeasurementError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "offset.py")


def test_voltage_alone_passes_through():
    assert offset.converter_offset(12.5, 0.0, 0.0) == pytest.approx(12.5)


def test_known_pin_current_adds_the_bridge_impedance_times_it():
    # 100 pA more into A's pin than into B's reads as 5.35 uV more of A - B
    assert offset.converter_offset(0.0, 60.0, -40.0) == pytest.approx(5.35)
    assert offset.converter_offset(2.0, 60.0, -40.0) == pytest.approx(7.35)


def test_current_into_b_counts_against_a():
    assert offset.converter_offset(0.0, -40.0, 60.0) == pytest.approx(-5.35)
    assert offset.converter_offset(5.35, -40.0, 60.0) == pytest.approx(0.0, abs=1e-12)


def test_impedance_is_the_bridges():
    assert offset.BRIDGE_OHMS == pytest.approx(53.5e3)


LOG = "op_status = 1\nvid_uv = -3.0\npin_a_pa = 20.0\npin_b_pa = -20.0\n"


def test_averages_are_read_by_name():
    assert offset.averages(LOG) == {"vid_uv": -3.0, "pin_a_pa": 20.0, "pin_b_pa": -20.0}


@pytest.mark.parametrize("text", [
    LOG.replace("pin_b_pa = -20.0\n", ""),
    LOG + "vid_uv = 4.0\n",
    LOG.replace("20.0\n", "2O.0\n"),
])
def test_missing_repeated_or_garbled_average_fails(text):
    with pytest.raises(MeasurementError):
        offset.averages(text)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_post_prints_the_magnitude_of_the_signed_offset(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = run_post(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["signed_offset_uv"]) == pytest.approx(-3.0 + 2.14)
    assert float(figures["offset_uv"]) == pytest.approx(0.86)


def test_post_without_a_log_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
