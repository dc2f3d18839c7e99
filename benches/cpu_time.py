"""CPU time of a command and of every process it waited for"""

import resource
import subprocess
import sys


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_time.py RECORD COMMAND ...", file=sys.stderr)
        return 2
    record, command = argv[0], argv[1:]
    code = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    with open(record, "w") as handle:
        handle.write(f"{seconds:.1f} CPU seconds ({seconds / 60:.1f} CPU minutes)\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
