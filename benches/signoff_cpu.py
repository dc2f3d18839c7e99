"""CPU time of the sign-off runs and of their longest simulations"""

import glob
import os
import re
import sys

RECORD = re.compile(r"^([0-9.]+) CPU seconds \([0-9.]+ CPU minutes\), ([0-9.]+) s of wall clock")

# a deck's report of its ngspice process (benches/simulator_cpu.py), or a command
# bench's own count of itself and its simulators
CPU = re.compile(r"\b([0-9.]+) CPU seconds in all\b")


class RecordError(Exception):
    pass


def read_record(path):
    """CPU and wall-clock seconds of one sign-off run, from its record."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no CPU time was recorded")
    with open(path) as handle:
        line = handle.readline().strip()
    match = RECORD.match(line)
    if not match:
        raise RecordError(f"{path}: not a CPU time record: {line!r}")
    return float(match.group(1)), float(match.group(2))


def simulation_seconds(log):
    """CPU seconds that one run's log reports, or None where it reports none."""
    seconds = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = CPU.search(line)
            if match:
                seconds = float(match.group(1))
    return seconds


def simulations(folder):
    """Every run of a sign-off folder (a deck's run.log, a command bench's
    command.log) with the CPU seconds that its log reports."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder}: no sign-off run folder")
    runs = []
    for name in ("run.log", "command.log"):
        for log in glob.glob(os.path.join(folder, "**", name), recursive=True):
            if is_signoff_log(log):
                continue
            runs.append((os.path.relpath(os.path.dirname(log), folder), simulation_seconds(log)))
    return sorted(runs)


def is_signoff_log(log):
    """Whether a log is that of a planted fault's own sign-off run, whose
    simulations have logs of their own below it."""
    with open(log, errors="replace") as handle:
        return handle.readline().startswith("signoff ")


def summary(records, count=5):
    """Lines for each sign-off run, all together, and the longest simulations."""
    lines = []
    total_cpu = total_wall = 0.0
    timed = []
    untimed = []
    for record in records:
        name = os.path.splitext(os.path.basename(record))[0]
        cpu, wall = read_record(record)
        total_cpu += cpu
        total_wall += wall
        lines.append(f"{name}: {cpu / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall clock")
        folder = os.path.join(os.path.dirname(record), "signoff", name)
        for run, seconds in simulations(folder):
            if seconds is None:
                untimed.append(f"{name} {run}")
            else:
                timed.append((seconds, f"{name} {run}"))
    lines.append(f"every sign-off run together: {total_cpu / 60:.1f} CPU minutes, "
                 f"{total_wall / 60:.1f} minutes of wall clock")
    timed.sort(reverse=True)
    lines.append(f"the {min(count, len(timed))} longest simulations by CPU time:")
    lines += [f"  {seconds / 60:6.1f} CPU minutes  {where}" for seconds, where in timed[:count]]
    if untimed:
        lines.append(f"  {len(untimed)} runs report no CPU time: {', '.join(untimed)}")
    return lines


def main(argv):
    if not argv:
        print("usage: signoff_cpu.py RECORD ...  (build/NAME.cpu, beside build/signoff/NAME)", file=sys.stderr)
        return 2
    try:
        lines = summary(argv)
    except RecordError as error:
        print(f"signoff_cpu: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"signoff_cpu: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
