"""Decimator flow report tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decimator_flow  # noqa: E402
from decimator_flow import FlowError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "decimator_flow.py")


def case(name):
    return decimator_flow.read_text(os.path.join(CASES, name))


# routing DRC
def test_empty_drc_report_counts_zero():
    assert decimator_flow.count_drc(case("decimator_flow_drc_clean.rpt")) == 0


def test_each_drc_entry_counts_once():
    assert decimator_flow.count_drc(case("decimator_flow_drc_two.rpt")) == 2


def test_garbled_or_missing_drc_report_fails():
    with pytest.raises(FlowError):
        decimator_flow.count_drc(case("decimator_flow_drc_garbled.rpt"))
    with pytest.raises(FlowError):
        case("decimator_flow_drc_missing.rpt")


# antenna
def test_last_antenna_check_counts_nets_and_pins():
    assert decimator_flow.count_antenna(case("decimator_flow_route_log.txt"), "net1\n") == 2


def test_clean_antenna_check_counts_zero():
    assert decimator_flow.count_antenna(case("decimator_flow_route_clean_log.txt"), "") == 0


def test_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        decimator_flow.count_antenna(case("decimator_flow_route_no_check_log.txt"), "")


def test_report_entries_against_a_clean_log_fail():
    with pytest.raises(FlowError):
        decimator_flow.count_antenna(case("decimator_flow_route_clean_log.txt"), "Net: _0412_\n")


# slack
def test_slack_is_read_for_setup_and_hold():
    assert decimator_flow.parse_slack(case("decimator_flow_timing_slow_log.txt")) == (896.4261, 0.7979)
    assert decimator_flow.parse_slack(case("decimator_flow_timing_fast_log.txt")) == (899.0134, -0.0937)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("timing report complete\n", ""),
    lambda text: text.replace("worst slack min 0.7979\n", ""),
    lambda text: text + "worst slack max 1.0\n",
    lambda text: text.replace("896.4261", "896.4.261"),
    lambda text: "",
])
def test_missing_repeated_or_garbled_slack_fails(edit):
    with pytest.raises(FlowError):
        decimator_flow.parse_slack(edit(case("decimator_flow_timing_slow_log.txt")))


def test_unconstrained_design_fails():
    with pytest.raises(FlowError):
        decimator_flow.parse_slack(case("decimator_flow_timing_unconstrained_log.txt"))


def test_clean_constraint_check_passes():
    decimator_flow.check_constraints(case("decimator_flow_timing_slow_log.txt"))


def test_missing_output_delay_or_missing_check_fails():
    with pytest.raises(FlowError):
        decimator_flow.check_constraints(case("decimator_flow_timing_missing_output_delay_log.txt"))
    with pytest.raises(FlowError):
        decimator_flow.check_constraints(case("decimator_flow_timing_slow_log.txt").replace("check_setup end\n", ""))


def test_worst_slack_is_the_smallest_in_either_order():
    assert decimator_flow.worst({"slow": 0.8, "fast": -0.09}) == -0.09
    assert decimator_flow.worst({"slow": -0.09, "fast": 0.8}) == -0.09
    assert decimator_flow.worst({"slow": 896.4, "fast": 899.0}) == 896.4
    with pytest.raises(FlowError):
        decimator_flow.worst({})


# configuration
def test_corner_libraries_come_from_the_configuration():
    libraries = decimator_flow.corner_libraries(decimator_flow.read_text(decimator_flow.CONFIG), "/kit")
    assert libraries["slow"] == "/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert libraries["fast"] == "/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"


def test_configuration_without_a_corner_fails():
    text = "export SLOW_LIB_FILES = slow.lib\n"
    with pytest.raises(FlowError):
        decimator_flow.corner_libraries(text, "/kit")


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
