"""CPU time of the ngspice process that runs this script"""

import os
import sys


def parse_stat(text):
    """Command name, parent pid and CPU clock ticks from a /proc/PID/stat line."""
    head, _, rest = text.rpartition(")")
    if not head or "(" not in head:
        raise ValueError(f"not a process status line: {text[:60]!r}")
    fields = rest.split()
    if len(fields) < 13:
        raise ValueError(f"process status line too short: {text[:60]!r}")
    name = head.split("(", 1)[1]
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def simulator_seconds(pid, read, tick, name="ngspice", depth=8):
    """CPU seconds of the nearest ancestor of pid (pid itself included) called name."""
    for _ in range(depth):
        if pid <= 1:
            break
        command, parent, ticks = parse_stat(read(pid))
        if command == name:
            return ticks / tick
        pid = parent
    raise LookupError(f"no {name} process above this one")


def read_proc(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read()


def main():
    # ngspice starts this through a shell, so the simulator is an ancestor
    try:
        seconds = simulator_seconds(os.getppid(), read_proc, os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError, LookupError) as error:
        print(f"simulator_cpu: {error}")
        return 1
    print(f"ngspice: {seconds:.1f} CPU seconds in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
