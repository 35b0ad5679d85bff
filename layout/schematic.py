# ============================================================================
# schematic.py    Drawn-cell schematic without estimated wire loads
# ============================================================================
#
# The extraction replaces the estimated wire loads, and lvs refuses ideal
# capacitors, so every C element is left out of the copy that lvs reads.
# Usage: schematic.py NETLIST OUTPUT

import os
import sys


def main():
    source, output = sys.argv[1], sys.argv[2]
    kept, dropped = [], 0
    with open(source) as netlist:
        for line in netlist:
            if line[:1] in "cC":
                dropped += 1
                continue
            kept.append(line)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as copy:
        copy.writelines(kept)
    print(f"{output}: {dropped} estimated wire loads left out")


if __name__ == "__main__":
    main()
