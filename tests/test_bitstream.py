"""Bitstream measurement tests"""

import os
import shutil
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


# replica bridges

def test_replica_deck_keeps_header_cells_and_closing_parameters():
    deck = bitstream.replica_deck(open(os.path.join(CASES, "run_deck.sp")).read(),
                                  "* replicas", "/cells/here.spice")
    lines = deck.split("\n")
    assert lines[:3] == ["* run at tt, 1.8 V, 27 C", ".option seed=1", ".temp 27"]
    assert lines[3:5] == [".include /cells/here.spice", "* replicas"]
    assert lines[5:8] == [".param vdd=1.8", ".param rp=150k rn=140k rdac=200k", ".param signoff_spare0=0"]
    assert lines[8] == ".end"
    assert "xdut" not in deck


def test_run_deck_without_its_cells_fails():
    text = open(os.path.join(CASES, "run_deck.sp")).read().replace(".include cells.spice\n", "")
    with pytest.raises(MeasurementError):
        bitstream.replica_deck(text, "* replicas", "cells.spice")


def test_run_deck_without_control_section_fails():
    text = open(os.path.join(CASES, "run_deck.sp")).read().replace(".endc\n", "")
    with pytest.raises(MeasurementError):
        bitstream.replica_deck(text, "* replicas", "cells.spice")


def test_run_deck_that_ends_in_other_lines_fails():
    text = open(os.path.join(CASES, "run_deck.sp")).read().replace(".end\n", "r1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError):
        bitstream.replica_deck(text, "* replicas", "cells.spice")


REPLICA_TEXT = "replica_a_high = 1e-05\nreplica_b_high = -2e-06\nreplica_a_low = -4e-06\nreplica_b_low = 2e-06\n"


def test_replica_currents_are_read_by_name():
    assert bitstream.replica_currents(REPLICA_TEXT) == {
        "a_high": 1e-05, "b_high": -2e-06, "a_low": -4e-06, "b_low": 2e-06}


@pytest.mark.parametrize("text", [
    REPLICA_TEXT.replace("replica_b_low = 2e-06\n", ""),
    REPLICA_TEXT + "replica_a_high = 3e-06\n",
    REPLICA_TEXT.replace("-4e-06", "-4e-O6"),
])
def test_missing_repeated_or_garbled_replica_current_fails(text):
    with pytest.raises(MeasurementError):
        bitstream.replica_currents(text)


def replica_run(folder):
    """A bench folder as signoff leaves it: the run deck and its cells."""
    shutil.copy(os.path.join(CASES, "run_deck.sp"), folder / "run.sp")
    shutil.copy(os.path.join(CASES, "plain_bridge.spice"), folder / "cells.spice")


def test_replicas_give_the_bridge_currents(tmp_path):
    replica_run(tmp_path)
    high, low = bitstream.replica_differences(str(tmp_path), "plain_bridge")
    expected_high, expected_low = differences(150e3, 140e3, 200e3)
    assert high == pytest.approx(expected_high, rel=1e-6)
    assert low == pytest.approx(expected_low, rel=1e-6)


def test_replica_run_that_fails_is_an_error(tmp_path):
    replica_run(tmp_path)
    with pytest.raises(MeasurementError):
        bitstream.replica_differences(str(tmp_path), "absent_bridge")


def test_replicas_without_a_run_deck_fail(tmp_path):
    with pytest.raises(MeasurementError):
        bitstream.replica_differences(str(tmp_path), "plain_bridge")


# files written by the deck

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bitstream.read_columns(str(tmp_path / "absent.dat"), ["clk", "bs"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        bitstream.read_columns(os.path.join(CASES, "garbled_columns.txt"), ["clk", "bs"])


def test_file_with_a_column_missing_fails():
    with pytest.raises(MeasurementError):
        bitstream.read_columns(os.path.join(CASES, "replica_columns.txt"), ["a", "b", "c", "d", "e"])


def write_bitstream(folder, bits):
    time, clock, stream = clocked_stream(bits, points=20)
    with open(folder / "bitstream.dat", "w") as handle:
        for t, c, s in zip(time, clock, stream):
            handle.write(f"{t:.9e} {c:.6e} {t:.9e} {s:.6e} {t:.9e} 0.9 {t:.9e} 0.9 {t:.9e} {s:.6e} "
                         f"{t:.9e} {1.8 - s:.6e} {t:.9e} {s:.6e}\n")


def test_whole_run_gives_average_ideal_and_error(tmp_path):
    write_bitstream(tmp_path, np.tile([1, 1, 0, 1, 0], 90))
    replica_run(tmp_path)
    figures = bitstream.bitstream_figures(str(tmp_path), 1.8, 400, 200, "plain_bridge")
    assert figures["average"] == pytest.approx(0.6, abs=2e-4)
    assert figures["ideal"] == pytest.approx(0.5 + 100e3 * (1 / 140e3 - 1 / 150e3), rel=1e-6)
    assert figures["error"] == pytest.approx(abs(figures["average"] - figures["ideal"]))
    assert figures["model_average"] == pytest.approx(figures["ideal"], abs=2e-4)
    assert figures["agreement"] == pytest.approx(abs(figures["average"] - figures["model_average"]))
    assert figures["retiming_misses"] == 0


def test_run_with_too_few_clocks_fails(tmp_path):
    write_bitstream(tmp_path, [1, 0] * 100)
    replica_run(tmp_path)
    with pytest.raises(MeasurementError):
        bitstream.bitstream_figures(str(tmp_path), 1.8, 400, 200, "plain_bridge")


# latched decision time

def test_latest_decision_is_the_longest_delay_after_clk():
    time = np.arange(0, 10e-6, 0.1e-9)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    clock[time < 1e-9] = 0.0
    decision = np.zeros_like(time)
    for start, delay, level in ((2e-6, 0.7e-9, 1.8), (4e-6, 60e-9, 0.0), (6e-6, 1.2e-9, 1.8)):
        decision[time >= start + delay] = level
    assert bitstream.latest_decision(time, clock, decision, 0.9, 4) == pytest.approx(60.0, abs=0.2)


def test_decision_just_before_clk_crosses_mid_supply_is_not_late():
    time = np.arange(0, 10e-6, 0.1e-9)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    clock[time < 1e-9] = 0.0
    decision = np.zeros_like(time)
    for start, delay, level in ((2e-6, -0.3e-9, 1.8), (4e-6, 0.7e-9, 0.0), (6e-6, 5e-9, 1.8)):
        decision[time >= start + delay] = level
    assert bitstream.latest_decision(time, clock, decision, 0.9, 4) == pytest.approx(5.0, abs=0.2)


def glitch_waves(glitch_clocks):
    time = np.arange(0, 12e-6, 0.1e-9)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    clock[time < 1e-9] = 0.0
    dac = np.where(((time - 22e-9) % 4e-6) < 2e-6, 1.8, 0.0)
    dac[time < 22e-9] = 0.0
    for index in glitch_clocks:
        late = (time > index * 2e-6 + 500e-9) & (time < index * 2e-6 + 502e-9)
        dac[late] = 1.8 - dac[late]
    return time, clock, dac


def test_glitch_free_dac_counts_none():
    time, clock, dac = glitch_waves([])
    assert bitstream.dac_glitches(time, clock, dac, 0.9, 4) == 0


def test_each_glitch_counts_once_and_only_in_the_window():
    time, clock, dac = glitch_waves([1, 3, 4])
    assert bitstream.dac_glitches(time, clock, dac, 0.9, 4) == 3
    assert bitstream.dac_glitches(time, clock, dac, 0.9, 3) == 2


def test_latest_decision_of_a_short_run_fails():
    time = np.arange(0, 3e-6, 1e-9)
    clock = np.where((time % 2e-6) < 1e-6, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        bitstream.latest_decision(time, clock, np.zeros_like(time), 0.9, 4)


# model average for the agreement row

def test_model_average_follows_the_replica_currents():
    assert bitstream.model_average(4.5e-6, -4.5e-6, 400, 25, 200) == pytest.approx(0.5, abs=2e-4)
    assert bitstream.model_average(3.0e-6, -6.0e-6, 400, 25, 200) == pytest.approx(2 / 3, abs=2e-4)


def test_model_average_rises_with_the_high_current_not_the_low_one():
    assert bitstream.model_average(2.0e-6, -7.0e-6, 400, 25, 200) > 0.7
    assert bitstream.model_average(7.0e-6, -2.0e-6, 400, 25, 200) < 0.3


def test_model_average_of_swapped_currents_fails():
    with pytest.raises(MeasurementError):
        bitstream.model_average(-4.5e-6, 4.5e-6, 400, 25, 200)


# BS delay after CLK

def delayed_stream(delays, period=2e-6):
    time = np.arange(0, (len(delays) + 2) * period, 0.1e-9)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    clock[time < 1e-9] = 0.0
    stream = np.zeros_like(time)
    level = 0.0
    for index, delay in enumerate(delays, 1):
        level = 1.8 - level
        stream[time >= index * period + delay] = level
    return time, clock, stream


def test_bs_delay_reads_the_earliest_and_latest_edge():
    time, clock, stream = delayed_stream([21e-9, 19e-9, 24e-9, 22e-9])
    earliest, latest = bitstream.edge_delays(time, clock, stream, 0.9, 4)
    assert earliest == pytest.approx(19.0, abs=0.2)
    assert latest == pytest.approx(24.0, abs=0.2)


def test_bs_delay_picks_the_extremes_in_either_order():
    time, clock, stream = delayed_stream([24e-9, 22e-9, 21e-9, 19e-9])
    assert bitstream.edge_delays(time, clock, stream, 0.9, 4) == pytest.approx((19.0, 24.0), abs=0.2)


def test_bs_delay_ignores_clocks_before_the_window():
    time, clock, stream = delayed_stream([40e-9, 21e-9, 22e-9])
    assert bitstream.edge_delays(time, clock, stream, 0.9, 2) == pytest.approx((21.0, 22.0), abs=0.2)


def test_bs_delay_of_a_stream_that_never_moves_fails():
    time, clock, stream = delayed_stream([21e-9, 22e-9])
    with pytest.raises(MeasurementError):
        bitstream.edge_delays(time, clock, np.zeros_like(stream), 0.9, 2)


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
