#!/usr/bin/env python3
import os
import sys
from pathlib import Path


def ancestor_cpu(name="ngspice"):
    """CPU seconds so far of the nearest ancestor process with the given command name."""
    ticks = os.sysconf("SC_CLK_TCK")
    pid = os.getppid()
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command == name:
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise RuntimeError(f"no {name} process above this one")


if __name__ == "__main__":
    try:
        print(f"ngspice_cpu_s = {ancestor_cpu():.2f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        sys.exit(1)
