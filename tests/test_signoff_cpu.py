"""Sign-off CPU summary tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import signoff_cpu  # noqa: E402
from signoff_cpu import RecordError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "signoff_cpu.py")


def record(folder, name, cpu, wall):
    path = folder / f"{name}.cpu"
    path.write_text(f"{cpu:.1f} CPU seconds ({cpu / 60:.1f} CPU minutes), "
                    f"{wall:.1f} s of wall clock ({wall / 60:.1f} minutes)\n")
    (folder / "signoff" / name).mkdir(parents=True, exist_ok=True)
    return str(path)


def run_log(folder, name, run, text, log="run.log"):
    path = folder / "signoff" / name / run
    path.mkdir(parents=True)
    (path / log).write_text(text)


def analysis(seconds):
    return f"Circuit: run\nTotal analysis time (seconds) = 99999\nngspice: {seconds} CPU seconds in all\nNote: done\n"


def test_totals_of_two_runs(tmp_path):
    first = record(tmp_path, "core", 120.0, 60.0)
    second = record(tmp_path, "top", 600.0, 300.0)
    lines = signoff_cpu.summary([first, second])
    assert lines[0] == "core: 2.0 CPU minutes, 1.0 minutes of wall clock"
    assert lines[1] == "top: 10.0 CPU minutes, 5.0 minutes of wall clock"
    assert lines[2] == "every sign-off run together: 12.0 CPU minutes, 6.0 minutes of wall clock"


def test_longest_simulations_in_either_order(tmp_path):
    top = record(tmp_path, "top", 900.0, 300.0)
    run_log(tmp_path, "top", "spec/modulator/tt", analysis("1200.0"))
    run_log(tmp_path, "top", "spec/ends/tt_mu_0.15", analysis(60))
    run_log(tmp_path, "top", "spec/model/tt", "model: 240.0 CPU seconds in all, its simulations included\n",
            log="command.log")
    core = record(tmp_path, "core", 10.0, 10.0)
    run_log(tmp_path, "core", "spec/int1_loop/tt", analysis(3))
    for order in ([top, core], [core, top]):
        lines = signoff_cpu.summary(order, count=2)
        listed = [line for line in lines if line.startswith("  ")]
        assert listed == ["    20.0 CPU minutes  top spec/modulator/tt",
                          "     4.0 CPU minutes  top spec/model/tt"]


def test_the_last_report_of_a_log_counts(tmp_path):
    top = record(tmp_path, "top", 60.0, 60.0)
    run_log(tmp_path, "top", "spec/comparator_timing/slow_cold", analysis(5) + analysis(30))
    lines = signoff_cpu.summary([top])
    assert "     0.5 CPU minutes  top spec/comparator_timing/slow_cold" in lines


def test_a_run_without_cpu_time_is_named(tmp_path):
    top = record(tmp_path, "top", 60.0, 60.0)
    run_log(tmp_path, "top", "spec/power/tt", "power_uw = 120\n")
    lines = signoff_cpu.summary([top])
    assert lines[-1] == "  1 runs report no CPU time: top spec/power/tt"


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        signoff_cpu.summary([str(tmp_path / "top.cpu")])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "top.cpu"
    path.write_text("12 seconds or so\n")
    (tmp_path / "signoff" / "top").mkdir(parents=True)
    with pytest.raises(RecordError):
        signoff_cpu.summary([str(path)])


def test_missing_run_folder_fails(tmp_path):
    path = record(tmp_path, "top", 60.0, 60.0)
    os.rmdir(tmp_path / "signoff" / "top")
    with pytest.raises(RecordError):
        signoff_cpu.summary([path])


def test_command_exits_non_zero_on_a_missing_record(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "top.cpu")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no CPU time was recorded" in done.stderr


def test_a_fault_run_counts_its_simulations_not_its_own_log(tmp_path):
    top = record(tmp_path, "top", 60.0, 60.0)
    run_log(tmp_path, "top", "faults/circuit_rn_width", "signoff 1.6c: top (models, sky130)\nFAIL  spec\n")
    run_log(tmp_path, "top", "faults/circuit_rn_width/run/spec/model/tt", "model: 90.0 CPU seconds in all\n",
            log="command.log")
    lines = signoff_cpu.summary([top])
    assert "     1.5 CPU minutes  top faults/circuit_rn_width/run/spec/model/tt" in lines
    assert not any("report no CPU time" in line for line in lines)
