"""CPU seconds of the calling ngspice process"""

import os
import sys


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def main():
    # walk up from the shell that ngspice's backquote started to ngspice itself
    pid = os.getppid()
    while pid > 1:
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            ticks = os.sysconf("SC_CLK_TCK")
            print(f"{(int(fields[11]) + int(fields[12])) / ticks:.2f}")
            return 0
        pid = int(fields[1])
    print("ngspice process not found", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
