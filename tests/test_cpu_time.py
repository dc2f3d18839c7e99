"""CPU time record tests"""

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "cpu_time.py")
BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.2: pass\n"


def run(tmp_path, *command):
    record = tmp_path / "record"
    done = subprocess.run([sys.executable, SCRIPT, str(record), *command])
    return done.returncode, record


def test_grandchild_cpu_time_is_counted(tmp_path):
    # the burning process is a child of a shell, as ngspice is of signoff
    code, record = run(tmp_path, "sh", "-c", f'{sys.executable} -c "{BURN}"')
    assert code == 0
    seconds = float(record.read_text().split()[0])
    assert 1.1 <= seconds < 2.5


def test_exit_status_of_the_command_is_kept(tmp_path):
    code, record = run(tmp_path, "sh", "-c", "exit 3")
    assert code == 3
    assert "CPU seconds" in record.read_text()


def test_missing_command_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "record")])
    assert done.returncode != 0


def test_wall_clock_is_recorded_apart_from_cpu(tmp_path):
    # a sleeping child takes wall clock and next to no CPU
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    from signoff_cpu import read_record
    code, record = run(tmp_path, "sh", "-c", "sleep 0.6")
    assert code == 0
    cpu, wall = read_record(str(record))
    assert 0.55 <= wall < 3
    assert cpu < 0.3
