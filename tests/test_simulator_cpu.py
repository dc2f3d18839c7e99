"""Simulator CPU time tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from simulator_cpu import parse_stat, simulator_seconds  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "simulator_cpu.py")


def stat(pid, name, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
    return f"{pid} ({name}) " + " ".join(fields)


TREE = {
    300: stat(300, "sh", 200, 1, 1),
    200: stat(200, "ngspice", 100, 4200, 300),
    100: stat(100, "python3", 1, 50, 5),
}


def test_stat_line_with_a_space_in_the_name():
    assert parse_stat(stat(7, "ng spice) x", 3, 10, 20)) == ("ng spice) x", 3, 30)


def test_cpu_of_the_simulator_above_a_shell():
    assert simulator_seconds(300, TREE.__getitem__, 100) == pytest.approx(45.0)


def test_user_and_system_time_both_count():
    tree = {5: stat(5, "ngspice", 1, 100, 0), 6: stat(6, "ngspice", 1, 0, 100)}
    assert simulator_seconds(5, tree.__getitem__, 100) == simulator_seconds(6, tree.__getitem__, 100) == 1.0


def test_no_simulator_above_fails():
    with pytest.raises(LookupError):
        simulator_seconds(100, TREE.__getitem__, 100)


def test_garbled_status_line_fails():
    with pytest.raises(ValueError):
        simulator_seconds(9, {9: "9 ngspice S 1"}.__getitem__, 100)


def test_command_outside_ngspice_exits_non_zero():
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ngspice process" in done.stdout
