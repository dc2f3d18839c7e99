"""Loop model tests"""

import numpy as np
import pytest

from model import bridge, loop, sinc2
from model.sinc2 import ModelError

VDD = 1.8
R0 = 145e3
RDAC = 200e3


def weighted(signal, n=10000):
    """sinc2 average of the last 2n - 1 values, free of the integrators' end states."""
    return float(np.dot(sinc2.weights(n), signal[len(signal) - (2 * n - 1):]) / n ** 2)


def ideal_lane(rp, rn, rdac=RDAC, **settings):
    return loop.Lanes(bridge.bridge_current(rp, rn, VDD), bridge.dac_current(rdac, VDD),
                      bridge.conductance(rp, rn, rdac), **settings)


def test_ideal_lane_gives_the_ideal_bitstream():
    print("the physical loop with an ideal int1 against ideal_bitstream")
    for rn in (140e3, 150e3, 155e3):
        mu = bridge.ideal_mu(R0, rn, RDAC)
        bits = loop.run(ideal_lane(R0, rn), 3000).bits[:, 0]
        assert np.array_equal(bits, loop.ideal_bitstream(mu, 3000))


def test_average_follows_the_bridge():
    print("long averages of three bridges")
    for rn in (130e3, 145e3, 165e3):
        bits = loop.run(ideal_lane(R0, rn), 20000).bits[:, 0]
        assert weighted(bits) == pytest.approx(bridge.ideal_mu(R0, rn, RDAC), abs=1e-6)


def test_offset_moves_mu_by_its_gain():
    # 1 mV at k = 200/145 moves mu by (2k + 1) 1e-3 / 3.6 = 1.044e-3 upward
    print("1 mV of V(A) - V(B) offset, both signs")
    lanes = ideal_lane(np.full(3, R0), np.full(3, R0), offset=[0.0, 1e-3, -1e-3])
    bits = loop.run(lanes, 40000).bits
    averages = [weighted(bits[:, lane]) for lane in range(3)]
    expected = bridge.offset_gain(R0, R0, RDAC, VDD) * 1e-3
    assert expected == pytest.approx(1.044e-3, rel=1e-3)
    assert averages[1] - averages[0] == pytest.approx(expected, rel=0.05)
    assert averages[2] - averages[0] == pytest.approx(-expected, rel=0.05)


def test_edge_charge_picks_the_edge():
    print("rising and falling D edges")
    decision = np.array([True, False, True, False])
    previous = np.array([False, True, True, False])
    charge = loop.edge_charge(decision, previous, np.full(4, 3.0), np.full(4, -5.0))
    assert list(charge) == [3.0, -5.0, 0.0, 0.0]


def test_edge_charge_moves_mu_by_charge_balance():
    # Charge balance: mu (2 VDD T / Rdac) shifts by -(rises Q_rise + falls Q_fall) / clocks
    print("edge charge against the charge of a clock of DAC current")
    charge = 20e-15
    lanes = ideal_lane(np.full(3, R0), np.full(3, 150e3), edge_rise=[0.0, charge, 0.0], edge_fall=[0.0, 0.0, charge])
    clocks = 40000
    bits = loop.run(lanes, clocks).bits.astype(int)
    unit = 2 * VDD * 2e-6 / RDAC
    for lane, edges in ((1, 1), (2, -1)):
        density = weighted((np.diff(bits[:, lane]) == edges).astype(float))
        expected = -charge * density / unit
        assert weighted(bits[:, lane]) - weighted(bits[:, 0]) == pytest.approx(expected, rel=0.02)
        assert expected < -1e-4


def test_linear_transfer_scales_the_current():
    print("a linear int1 transfer r divides the current by 1 + G r")
    currents = np.linspace(-30e-6, 30e-6, 61)
    table = (200.0 * currents)[None, :]
    current = loop.delivered_current(np.array([9e-6]), np.array([0.0]), np.array([1 / 53.5e3]), currents, table)
    assert current[0] == pytest.approx(9e-6 / (1 + 200.0 / 53.5e3), rel=1e-9)


def test_transfer_is_read_between_points():
    currents = np.linspace(-2.0, 2.0, 5)
    table = np.array([[0.0, 1.0, 2.0, 4.0, 8.0], [0.0, -1.0, -2.0, -3.0, -4.0]])
    assert loop.transfer(np.array([0.5, -1.5]), currents, table) == pytest.approx([3.0, -0.5])


def test_finite_gain_leaks_int1():
    # G T / (A C1) per clock: a step of int1 output decays as (1 - leak)^n without a DAC.
    print("leak of int1 at 40 dB")
    gain = 100.0
    conductance = 1 / 53.5e3
    leak = conductance * 2e-6 / (gain * 60e-12)
    lanes = loop.Lanes(0.0, 1e-18, conductance, gain=gain)
    y1 = 1.0
    step = loop.int1_step(loop.delivered_current(np.array([0.0]), np.array([-y1 / gain]), np.array([conductance]),
                                                 lanes.currents, lanes.table), 0.0, 2e-6, 60e-12)
    assert -step[0] == pytest.approx(leak * y1, rel=1e-9)
    assert leak == pytest.approx(6.23e-3, rel=1e-2)


def test_noise_is_seeded():
    print("the same seed gives the same bits, another seed other bits")
    lanes = ideal_lane(np.full(2, R0), np.full(2, 146e3), sigma=20e-6)
    first = loop.run(lanes, 3000, seed=4).bits
    assert np.array_equal(first, loop.run(lanes, 3000, seed=4).bits)
    assert not np.array_equal(first, loop.run(lanes, 3000, seed=5).bits)
    assert not np.array_equal(first[:, 0], first[:, 1])


def test_current_beyond_the_transfer_fails():
    print("a loop current outside int1's transfer")
    currents = np.linspace(-5e-6, 5e-6, 11)
    lanes = ideal_lane(R0, R0, currents=currents, table=np.zeros((1, 11)))
    with pytest.raises(ModelError):
        loop.run(lanes, 100)


def test_average_for_the_modulator_bench():
    print("average_for: 400 clocks after 25, sinc2 of 200")
    for rn in (140e3, 145e3, 152e3):
        assert loop.average_for(R0, rn, RDAC, VDD) == pytest.approx(bridge.ideal_mu(R0, rn, RDAC), abs=1e-4)
    shifted = loop.average_for(R0, R0, RDAC, VDD, int1={"offset": 2e-3, "gain_db": 80.0})
    assert shifted - 0.5 == pytest.approx(bridge.offset_gain(R0, R0, RDAC, VDD) * 2e-3, rel=0.05)


def test_average_for_refuses_garbled_input():
    print("average_for with bad resistances or int1 figures")
    for arguments in ((-R0, R0, RDAC, VDD), (R0, float("nan"), RDAC, VDD), (R0, R0, RDAC, "1.8")):
        with pytest.raises(ModelError):
            loop.average_for(*arguments)
    with pytest.raises(ModelError):
        loop.average_for(R0, R0, RDAC, VDD, int1={"ofset": 1e-6})
    with pytest.raises(ModelError):
        loop.average_for(R0, R0, RDAC, VDD, clocks=300)


def test_average_for_currents_matches_the_resistances():
    print("average_for_currents from replica currents")
    rn = 150e3
    high = bridge.bridge_current(R0, rn, VDD) + bridge.dac_current(RDAC, VDD)
    low = bridge.bridge_current(R0, rn, VDD) - bridge.dac_current(RDAC, VDD)
    assert loop.average_for_currents(high, low, bridge.conductance(R0, rn, RDAC)) == \
        loop.average_for(R0, rn, RDAC, VDD)
    assert loop.average_for_currents(high, low, 1 / 53.5e3) == pytest.approx(low / (low - high), abs=1e-4)
    with pytest.raises(ModelError):
        loop.average_for_currents(low, high, 1 / 53.5e3)



# flicker noise

def flicker_lanes(densities, streams):
    count = len(streams)
    return loop.Lanes(np.zeros(count), 1e-6, 1e-5, flicker=densities, flicker_frequencies=[1.0, 10.0, 100.0, 1000.0],
                      stream=streams)


def band_density(noise, period, low, high):
    """Mean one-sided periodogram of each column between two frequencies (V^2/Hz)."""
    spectrum = np.abs(np.fft.rfft(noise, axis=0)) ** 2 * 2 * period / len(noise)
    frequency = np.fft.rfftfreq(len(noise), period)
    inside = (frequency >= low) & (frequency < high)
    return spectrum[inside].mean(axis=0), frequency[inside]


def test_flicker_noise_follows_its_spectrum():
    # 1/f at 1e-14 V^2/Hz at 1 Hz in one lane, 1/f^1.2 four times higher in the other
    print("flicker noise of two lanes against their spectra")
    points = np.array([1.0, 10.0, 100.0, 1000.0])
    first = 1e-14 / points
    second = 4e-14 / points ** 1.2
    lanes = flicker_lanes([first, second], [0, 1])
    noise = loop.flicker_noise(lanes, 200000, seed=3)
    for low, high in ((20.0, 40.0), (200.0, 400.0), (2000.0, 4000.0)):
        measured, frequency = band_density(noise, lanes.period, low, high)
        expected = [np.mean(1e-14 / frequency), np.mean(4e-14 / frequency ** 1.2)]
        print(f"{low:g} to {high:g} Hz: {measured} against {expected} V^2/Hz")
        assert measured == pytest.approx(expected, rel=0.15)


def test_flicker_noise_is_shared_by_a_stream_and_free_of_the_white_draws():
    print("flicker noise of lanes on one stream, and the white noise without flicker")
    density = 1e-14 / np.array([1.0, 10.0, 100.0, 1000.0])
    noise = loop.flicker_noise(flicker_lanes([density, density, density], [0, 0, 1]), 5000, seed=2)
    assert np.array_equal(noise[:, 0], noise[:, 1])
    assert not np.allclose(noise[:, 0], noise[:, 2])
    assert np.all(loop.flicker_noise(loop.Lanes(0.0, 1e-6, 1e-5), 100) == 0)

    # flicker at a tiny density leaves the bits of the white-noise run
    plain = ideal_lane(R0, 150e3, sigma=1e-4)
    tiny = ideal_lane(R0, 150e3, sigma=1e-4, flicker=1e-40 * density, flicker_frequencies=[1.0, 10.0, 100.0, 1000.0])
    assert np.array_equal(loop.run(plain, 3000, seed=4).bits, loop.run(tiny, 3000, seed=4).bits)


def test_flicker_noise_moves_the_loop_average():
    # 1e-6 V^2/Hz at 1 Hz, about 1 mV between 20 ms windows, moves mu by (2k + 1)/(2 VDD) per volt
    print("a loop with strong flicker noise against its own flicker")
    density = 1e-6 / np.array([1.0, 10.0, 100.0, 1000.0])
    lane = ideal_lane(R0, 150e3, flicker=density, flicker_frequencies=[1.0, 10.0, 100.0, 1000.0])
    clocks = 100000
    bits = loop.run(lane, clocks, seed=5).bits[:, 0].astype(float)
    flicker = loop.flicker_noise(lane, clocks, seed=5)[:, 0]
    gain = bridge.offset_gain(R0, 150e3, RDAC, VDD)
    window = 10000
    averages = bits[:clocks // window * window].reshape(-1, window).mean(axis=1)
    expected = bridge.ideal_mu(R0, 150e3, RDAC) + gain * flicker[:clocks // window * window].reshape(-1, window).mean(axis=1)
    print(f"averages {averages} against {expected}")
    assert np.std(expected) > 5e-4
    assert averages == pytest.approx(expected, abs=2e-4)


def test_flicker_of_a_bad_spectrum_fails():
    with pytest.raises(ModelError):
        flicker_lanes([[1e-14, 1e-15, 0.0, 1e-17]], [0])
    with pytest.raises(ModelError):
        loop.Lanes(0.0, 1e-6, 1e-5, flicker=[1e-14, 1e-15], flicker_frequencies=[10.0, 1.0])
    with pytest.raises(ModelError):
        loop.Lanes(0.0, 1e-6, 1e-5, flicker=[1e-14, np.nan], flicker_frequencies=[1.0, 10.0])
