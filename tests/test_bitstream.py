"""Bitstream measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bitstream  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# sinc2 weighting

def test_weights_are_a_triangle():
    assert list(bitstream.sinc2_weights(3)) == [1, 2, 3, 2, 1]


def test_weights_sum_to_n_squared():
    assert bitstream.sinc2_weights(200).sum() == 200 ** 2


def test_full_stream_reads_one():
    assert bitstream.sinc2_average([1] * 399, 200) == pytest.approx(1.0)


def test_edge_bit_weighs_less_than_middle_bit():
    assert bitstream.sinc2_average([1, 0, 0, 0, 0], 3) == pytest.approx(1 / 9)
    assert bitstream.sinc2_average([0, 0, 1, 0, 0], 3) == pytest.approx(3 / 9)


def test_only_the_last_bits_count():
    assert bitstream.sinc2_average([1, 1, 1, 0, 0, 0, 0, 0], 3) == pytest.approx(0.0)
    assert bitstream.sinc2_average([0, 0, 0, 0, 0, 0, 0, 1], 3) == pytest.approx(1 / 9)


def test_periodic_stream_reads_its_density():
    bits = np.tile([1, 1, 0, 1, 0], 200)
    assert bitstream.sinc2_average(bits, 200) == pytest.approx(0.6, abs=2e-4)


def test_short_stream_fails():
    with pytest.raises(MeasurementError):
        bitstream.sinc2_average([1] * 398, 200)


def test_bit_that_is_not_binary_fails():
    with pytest.raises(MeasurementError):
        bitstream.sinc2_average([1, 0, 2, 0, 1], 3)


# sampling on CLK falling

def clocked_stream(bits, period=2e-6, vdd=1.8, delay=20e-9, points=40):
    """A 50 % clock and a stream that changes a delay after each rising edge."""
    time = np.arange(len(bits) * points) * period / points
    phase = (time % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    index = np.floor((time - delay) / period).astype(int)
    stream = np.where(index >= 0, vdd * np.array(bits)[np.clip(index, 0, None)], 0.0)
    return time, clock, stream


def test_falling_edges_are_found_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert list(bitstream.falling_edges(time, clock, 0.9)) == pytest.approx([2.5])


def test_rising_edges_are_not_sampled():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    clock = np.array([0.0, 1.8, 1.8, 1.8])
    assert len(bitstream.falling_edges(time, clock, 0.9)) == 0


def test_bits_are_read_in_order_on_falling_edges():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clock, stream = clocked_stream(bits)
    _, sampled = bitstream.sample_bits(time, clock, stream, 0.9)
    assert list(sampled) == bits


def test_samples_fall_half_a_period_after_the_launching_edge():
    time, clock, stream = clocked_stream([1, 0, 0, 1, 1, 0, 1, 0], points=400)
    edges, _ = bitstream.sample_bits(time, clock, stream, 0.9)
    assert list(edges) == pytest.approx([(k + 0.5) * 2e-6 for k in range(len(edges))], abs=5e-9)


def test_bitstream_between_levels_fails():
    time, clock, stream = clocked_stream([1, 0, 1, 0])
    with pytest.raises(MeasurementError):
        bitstream.sample_bits(time, clock, 0.2 * stream + 0.8, 0.9)


# ideal average from replica currents

def differences(rp, rn, rdac, vddb=1.8):
    bridge = vddb * (1 / rp - 1 / rn)
    return bridge + vddb / rdac, bridge - vddb / rdac


@pytest.mark.parametrize("rp,rn", [(145e3, 145e3), (150e3, 140e3), (140e3, 150e3)])
def test_ideal_average_follows_the_resistor_ratios(rp, rn):
    rdac = 200e3
    expected = 0.5 + rdac / 2 * (1 / rn - 1 / rp)
    assert bitstream.ideal_average(*differences(rp, rn, rdac)) == pytest.approx(expected, rel=1e-12)


def test_ideal_average_rises_as_rn_falls():
    cold = bitstream.ideal_average(*differences(145e3, 150e3, 200e3))
    hot = bitstream.ideal_average(*differences(145e3, 140e3, 200e3))
    assert hot > 0.5 > cold


def test_swapped_replicas_fail():
    high, low = differences(150e3, 140e3, 200e3)
    with pytest.raises(MeasurementError):
        bitstream.ideal_average(low, high)


def test_replica_current_that_is_not_finite_fails():
    with pytest.raises(MeasurementError):
        bitstream.ideal_average(float("nan"), -1e-6)


# files written by the deck

def test_replica_file_gives_differences():
    high, low = bitstream.replica_differences(os.path.join(CASES, "replica.dat"))
    assert high == pytest.approx(12e-6)
    assert low == pytest.approx(-6e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bitstream.read_columns(str(tmp_path / "absent.dat"), ["clk", "bs"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        bitstream.read_columns(os.path.join(CASES, "garbled.dat"), ["clk", "bs"])


def test_file_with_a_column_missing_fails():
    with pytest.raises(MeasurementError):
        bitstream.read_columns(os.path.join(CASES, "replica.dat"), ["a", "b", "c", "d", "e"])


def test_whole_run_gives_average_ideal_and_error(tmp_path):
    bits = np.tile([1, 1, 0, 1, 0], 90)
    time, clock, stream = clocked_stream(bits, points=20)
    with open(tmp_path / "bitstream.dat", "w") as handle:
        for t, c, s in zip(time, clock, stream):
            handle.write(f"{t:.9e} {c:.6e} {t:.9e} {s:.6e} {t:.9e} 0.9 {t:.9e} 0.9 {t:.9e} {s:.6e} {t:.9e} {1.8 - s:.6e} {t:.9e} {s:.6e}\n")
    high, low = differences(150e3, 140e3, 200e3)
    with open(tmp_path / "replica.dat", "w") as handle:
        for t in (0.0, 1e-6):
            handle.write(f"{t} {high} {t} 0 {t} {low} {t} 0\n")
    figures = bitstream.bitstream_figures(str(tmp_path), 1.8, 400, 200)
    assert figures["average"] == pytest.approx(0.6, abs=2e-4)
    assert figures["ideal"] == pytest.approx(0.5 + 100e3 * (1 / 140e3 - 1 / 150e3))
    assert figures["error"] == pytest.approx(abs(figures["average"] - figures["ideal"]))


def test_run_with_too_few_clocks_fails(tmp_path):
    time, clock, stream = clocked_stream([1, 0] * 100, points=20)
    with open(tmp_path / "bitstream.dat", "w") as handle:
        for t, c, s in zip(time, clock, stream):
            handle.write(f"{t:.9e} {c:.6e} {t:.9e} {s:.6e} {t:.9e} 0.9 {t:.9e} 0.9 {t:.9e} {s:.6e} {t:.9e} {1.8 - s:.6e} {t:.9e} {s:.6e}\n")
    with pytest.raises(MeasurementError):
        bitstream.bitstream_figures(str(tmp_path), 1.8, 400, 200)


# virtual-ground swing

def swing_wave(clocks, spike, settled, period=2e-6, points=200):
    """A-B with a spike just after each rising edge and a flat settled level."""
    time = np.arange(clocks * points + 1) * period / points
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 1.8, 0.0)
    difference = np.where(phase < 0.02, spike, settled)
    return time, clock, difference


def test_swing_reads_the_spike_and_the_settled_level():
    time, clock, difference = swing_wave(12, 0.1, 0.003)
    peak, settled = bitstream.virtual_ground_swing(time, clock, difference, 0.9, 10)
    assert peak == pytest.approx(100.0)
    assert settled == pytest.approx(3.0)


def test_swing_takes_the_magnitude_of_either_sign():
    time, clock, difference = swing_wave(12, -0.05, -0.002)
    peak, settled = bitstream.virtual_ground_swing(time, clock, difference, 0.9, 10)
    assert peak == pytest.approx(50.0)
    assert settled == pytest.approx(2.0)


def test_swing_picks_the_worst_settled_clock_in_either_order():
    for worst in (3, 8):
        time, clock, difference = swing_wave(12, 0.01, 0.001)
        late = (time > worst * 2e-6 + 1.2e-6) & (time < worst * 2e-6 + 1.8e-6)
        difference = np.where(late, 0.004, difference)
        _, settled = bitstream.virtual_ground_swing(time, clock, difference, 0.9, 10)
        assert settled == pytest.approx(4.0)


def test_swing_ignores_clocks_before_the_window():
    time, clock, difference = swing_wave(12, 0.01, 0.001)
    difference = np.where(time < 1.5e-6, 0.5, difference)
    peak, _ = bitstream.virtual_ground_swing(time, clock, difference, 0.9, 10)
    assert peak == pytest.approx(10.0)


def test_swing_of_a_short_run_fails():
    time, clock, difference = swing_wave(5, 0.01, 0.001)
    with pytest.raises(MeasurementError):
        bitstream.virtual_ground_swing(time, clock, difference, 0.9, 10)


# DAC states

def test_complementary_dac_states_pass():
    bits = [1, 0, 0, 1, 1, 0]
    time, clock, stream = clocked_stream(bits)
    edges, sampled = bitstream.sample_bits(time, clock, stream, 0.9)
    assert bitstream.check_dac_states(time, edges, sampled, stream, 1.8 - stream, stream, 0.9) == 0


def test_dac_states_that_agree_are_counted():
    bits = [1, 0, 0, 1, 1, 0]
    time, clock, stream = clocked_stream(bits)
    edges, sampled = bitstream.sample_bits(time, clock, stream, 0.9)
    stuck = np.zeros_like(stream)
    assert bitstream.check_dac_states(time, edges, sampled, stuck, stuck, stream, 0.9) == len(bits)


def test_dac_that_differs_from_the_bitstream_is_counted():
    bits = [1, 0, 0, 1, 1, 0]
    time, clock, stream = clocked_stream(bits)
    edges, sampled = bitstream.sample_bits(time, clock, stream, 0.9)
    assert bitstream.check_dac_states(
        time, edges, sampled, 1.8 - stream, stream, 1.8 - stream, 0.9) == len(bits)


def test_retiming_misses_are_counted():
    bits = [1, 0, 0, 1, 1, 0]
    time, clock, stream = clocked_stream(bits)
    edges, sampled = bitstream.sample_bits(time, clock, stream, 0.9)
    decision = stream.copy()
    flipped = (time > 6e-6) & (time < 8e-6)
    decision[flipped] = 1.8 - decision[flipped]
    assert bitstream.check_dac_states(time, edges, sampled, stream, 1.8 - stream, decision, 0.9) == 1
