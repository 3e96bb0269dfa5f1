"""Prints cpu_s of the ngspice run that calls it through `shell`: the nearest ngspice process
above this one, its own CPU and that of its finished children."""
import os
import sys
from pathlib import Path


def stat(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), sum(int(x) for x in fields[11:15])


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat(pid)
        if name == "ngspice":
            print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = parent
    print("ngspice_cpu: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
