"""Print figures from the output of `signoff sim` as BENCH.NAME = VALUE.

usage: figure.py LOG BENCH CORNER NAME... [--want NAME=VALUE ...]

signoff sim prints one line a run, 'BENCH CORNER: name=value, name=value'. Each asked name is
printed; a name that is missing, or unequal to its --want value, makes the exit status 1.
"""

import re
import sys


def main(argv):
    wants = dict(item.split("=", 1) for item in argv[argv.index("--want") + 1:]) if "--want" in argv else {}
    if "--want" in argv:
        argv = argv[:argv.index("--want")]
    log, bench, corner, names = argv[0], argv[1], argv[2], argv[3:]
    found = {}
    with open(log) as handle:
        for line in handle:
            if line.startswith(f"{bench} {corner}:"):
                for name, value in re.findall(r"(\w+)=([^,\s]+)", line.split(":", 1)[1]):
                    found[name] = value
    status = 0
    for name in names:
        if name not in found:
            print(f"{bench}.{name}: not printed (the run failed or did not reach it)")
            status = 1
            continue
        print(f"{bench}.{name} = {found[name]}")
        if name in wants and float(found[name]) != float(wants[name]):
            print(f"{bench}.{name}: {found[name]}, not {wants[name]}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
