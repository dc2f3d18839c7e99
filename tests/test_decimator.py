"""Decimator bench tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decimator  # noqa: E402
from decimator import BenchError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "decimator.py")

CLOCKS = decimator.FIRST_READY + decimator.DECIMATION + 2


def single_bit(clock):
    bits = np.zeros(CLOCKS + 1, dtype=np.int64)
    bits[clock] = 1
    return bits


# reference codes
def test_all_ones_gives_the_full_scale_code_every_time():
    expected = decimator.reference(decimator.stream("ones", CLOCKS), 2)
    assert expected == [(5064, 6_250_000), (7564, 6_250_000)]


def test_all_zeros_gives_zero():
    assert decimator.reference(decimator.stream("zeros", CLOCKS), 2) == [(5064, 0), (7564, 0)]


@pytest.mark.parametrize("clock, weight", [
    (63, 0), (64, 0), (65, 1), (66, 2), (2564, 2500), (2565, 2499), (5063, 1), (5064, 0),
])
def test_first_code_weighs_each_bit_of_clocks_64_to_5063(clock, weight):
    assert decimator.reference(single_bit(clock), 1) == [(5064, weight)]


def test_second_code_ends_2500_clocks_later():
    assert decimator.reference(single_bit(7563), 2)[1] == (7564, 1)
    assert decimator.reference(single_bit(5064), 2)[1] == (7564, 2500)


def test_mid_range_stream_reads_half_scale():
    expected = decimator.reference(decimator.stream("mu_0.5", CLOCKS), 1)
    assert expected == [(5064, 3_125_000)]


def test_stream_keeps_the_model_bits_from_clock_1():
    bits = decimator.stream("mu_0.15", 100)
    assert bits[0] == 0
    assert list(bits[1:]) == list(decimator.ideal_bitstream(0.15, 100))


def test_short_stream_or_unknown_stream_fails():
    with pytest.raises(BenchError):
        decimator.reference(decimator.stream("ones", 5000), 1)
    with pytest.raises(BenchError):
        decimator.stream("mu", 100)


# parsing of the testbench output
OUTPUT = "clock 5064: CODE 1, reference 2\ncodes_checked = 3\nfailures = 1\n"


def test_figures_are_read_by_name():
    figures = decimator.parse_figures(OUTPUT, ["codes_checked", "failures"])
    assert figures == {"codes_checked": 3, "failures": 1}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 1\n", ""),
    OUTPUT + "failures = 0\n",
    OUTPUT.replace("failures = 1", "failures = x"),
    OUTPUT.replace("failures = 1", "failures = -1"),
    OUTPUT.replace("failures = 1", "failures = 1.5"),
    "error: cannot open case.bits\n" + OUTPUT,
    "",
])
def test_missing_repeated_garbled_or_failed_output_fails(text):
    with pytest.raises(BenchError):
        decimator.parse_figures(text, ["codes_checked", "failures"])


def test_codes_never_compared_count_as_failures():
    assert decimator.check_run({"codes_checked": 3, "failures": 0}, 3) == 0
    assert decimator.check_run({"codes_checked": 1, "failures": 1}, 3) == 3
    with pytest.raises(BenchError):
        decimator.check_run({"codes_checked": 4, "failures": 0}, 3)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError):
        decimator.run_tool(["no-such-simulator"], str(tmp_path))


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0


# the testbench's own comparison, on the RTL
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("decimator"))
    return folder, decimator.compile_testbench(folder, "sinc2_tb")


def run_one(compiled, expected, phase=500.0):
    folder, program = compiled
    bits = decimator.stream("mu_0.3", CLOCKS)
    bits_path, expected_path = decimator.write_case(folder, "case", bits, expected)
    return decimator.run_case(folder, program, "case", bits_path, expected_path, len(expected), phase)


def test_testbench_passes_the_reference_codes(compiled):
    expected = decimator.reference(decimator.stream("mu_0.3", CLOCKS), 2)
    assert run_one(compiled, expected, -0.001) == (0, 2)
    assert run_one(compiled, expected, 0.001) == (0, 2)


def test_testbench_counts_a_wrong_code(compiled):
    expected = decimator.reference(decimator.stream("mu_0.3", CLOCKS), 2)
    expected[1] = (expected[1][0], expected[1][1] + 1)
    assert run_one(compiled, expected) == (1, 2)


def test_testbench_counts_a_code_at_the_wrong_clock(compiled):
    expected = decimator.reference(decimator.stream("mu_0.3", CLOCKS), 2)
    expected[1] = (expected[1][0] - 1, expected[1][1])
    # no READY at 7563 where a code was due, and READY at 7564 where none was
    assert run_one(compiled, expected) == (2, 2)
