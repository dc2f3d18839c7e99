"""CPU time of a command and of every process it waited for"""

import resource
import subprocess
import sys
import time


def own_seconds():
    """CPU seconds of this process and of every process it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_time.py RECORD COMMAND ...", file=sys.stderr)
        return 2
    record, command = argv[0], argv[1:]
    start = time.monotonic()
    code = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    with open(record, "w") as handle:
        handle.write(f"{seconds:.1f} CPU seconds ({seconds / 60:.1f} CPU minutes), "
                     f"{wall:.1f} s of wall clock ({wall / 60:.1f} minutes)\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
