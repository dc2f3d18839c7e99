"""Option convergence tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bitstream  # noqa: E402
import convergence  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

PERIOD = 2e-6
VDD = 1.8


def converter_waves(bits, rise_delay=22e-9, fall_delay=21.6e-9, points=2000):
    """CLK and a D that takes each bit a delay after the clock rises, both with 4 ns edges."""
    time = np.arange(len(bits) * points) * PERIOD / points
    phase = time % PERIOD
    high = np.minimum(phase / 4e-9 + 0.5, (PERIOD / 2 - phase) / 4e-9 + 0.5)
    clock = VDD * np.maximum(np.clip(high, 0, 1), np.clip((phase - PERIOD) / 4e-9 + 0.5, 0, 1))
    dac = np.zeros_like(time)
    level = 0.0
    for index, bit in enumerate(bits):
        start = index * PERIOD
        delay = rise_delay if bit else fall_delay
        inside = (time >= start) & (time < start + PERIOD)
        ramp = np.clip((time[inside] - start - delay) / 4e-9 + 0.5, 0, 1)
        target = VDD * bit
        dac[inside] = level + (target - level) * ramp
        level = target
    return time, clock, dac


def figures(bits, **kwargs):
    time, clock, dac = converter_waves(bits, **kwargs)
    rises, delays, directions = convergence.dac_edges(time, clock, dac, VDD / 2)
    return {"bits": list(bits), "clock_rises": rises, "delays": delays,
            "directions": directions, "misses": 0, "average": float(np.mean(bits))}


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1,
        0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0]


# edges

def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(bitstream.rising_edges(time, signal, 0.9)) == pytest.approx([1.5])


def test_falling_signal_has_no_rising_edge():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([1.8, 0.0, 0.0])
    assert len(bitstream.rising_edges(time, signal, 0.9)) == 0


def test_dac_edges_give_delay_and_direction():
    # the clock edge at time zero has no sample before it and is not counted
    time, clock, dac = converter_waves([0, 1, 0, 0, 1])
    rises, delays, directions = convergence.dac_edges(time, clock, dac, VDD / 2)
    assert list(directions) == [1, -1, 0, 1]
    assert delays[0] == pytest.approx(22e-9, abs=5e-12)
    assert delays[1] == pytest.approx(21.6e-9, abs=5e-12)
    assert np.isnan(delays[2])


def test_glitch_on_dac_fails():
    time, clock, dac = converter_waves([1, 0, 1, 0])
    glitch = (time > 2.5e-6) & (time < 2.6e-6)
    dac[glitch] = VDD - dac[glitch]
    with pytest.raises(MeasurementError):
        convergence.dac_edges(time, clock, dac, VDD / 2)


def test_rise_and_fall_delays_are_not_swapped():
    rise, fall = convergence.rise_fall(figures(BITS, rise_delay=23e-9, fall_delay=21e-9))
    assert rise == pytest.approx(23.0, abs=0.01)
    assert fall == pytest.approx(21.0, abs=0.01)


# comparison

def test_identical_runs_converge():
    result = convergence.compare(figures(BITS), figures(BITS))
    assert result["converged"]
    assert result["edge_shift_ns"] == pytest.approx(0.0, abs=1e-3)


def test_a_parted_bit_fails():
    other = list(BITS)
    other[12] = 1 - other[12]
    result = convergence.compare(figures(BITS), figures(other))
    assert not result["converged"]
    assert result["bits_agree_up_to"] == 12


def test_edge_shift_beyond_a_tenth_of_a_nanosecond_fails():
    result = convergence.compare(figures(BITS), figures(BITS, rise_delay=22.2e-9))
    assert result["edge_shift_ns"] == pytest.approx(0.2, abs=0.01)
    assert not result["converged"]


def test_edge_shift_within_a_tenth_of_a_nanosecond_passes_in_either_order():
    for first, second in ((22e-9, 22.05e-9), (22.05e-9, 22e-9)):
        result = convergence.compare(figures(BITS, rise_delay=first), figures(BITS, rise_delay=second))
        assert result["edge_shift_ns"] == pytest.approx(0.05, abs=0.01)
        assert result["converged"]


def test_average_difference_beyond_tolerance_fails():
    first, second = figures(BITS), figures(BITS)
    second["average"] = first["average"] + 3e-4
    result = convergence.compare(first, second)
    assert result["average_difference"] == pytest.approx(3e-4)
    assert not result["converged"]


def test_retiming_miss_fails():
    first, second = figures(BITS), figures(BITS)
    second["misses"] = 1
    assert not convergence.compare(first, second)["converged"]


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        convergence.compare(figures(BITS[:20]), figures(BITS[:20]))


# halved options

def test_tolerances_are_halved_and_other_options_kept():
    text, names = convergence.halve_tolerances("* deck\n.option chgtol=1e-15 trtol=2 xmu=0.45 klu\n.end")
    assert ".option chgtol=5e-16 trtol=1 xmu=0.45 klu" in text
    assert names == ["chgtol", "trtol"]


def test_deck_without_tolerance_fails():
    with pytest.raises(MeasurementError):
        convergence.halve_tolerances("* deck\n.option xmu=0.45\n.end")


# files

def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        convergence.run_figures(str(tmp_path), VDD)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "bitstream.dat").write_text("0 1.8 0 0 0 0.9 0 0.9 0 0 0 1.8 0 x\n" * 3)
    with pytest.raises(MeasurementError):
        convergence.run_figures(str(tmp_path), VDD)


# simulator start-up of the halved deck

def test_halved_deck_starts_ngspice_as_signoff_does(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = convergence.simulator_environment(str(tmp_path))
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path / "spice")


def test_missing_start_up_file_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    with pytest.raises(MeasurementError):
        convergence.simulator_environment(str(tmp_path))
