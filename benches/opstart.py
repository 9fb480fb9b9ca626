#!/usr/bin/env python3
"""Whether the npn13G2 warning at the first operating point moves the solution.

ngspice prints "The temperature limiting function received NaN" once, while it iterates
toward the first operating point. At code 0 the direct Newton iteration fails, and the
warning comes with the dynamic gmin stepping that follows; a lone npn13G2 gives the same
warning at zero bias and none at 0.3 V. This bench solves the whole IP's operating point
at code 0 twice, as every bench does and from a .nodeset at that solution, and prints
whether each run gave the warning and the largest difference between the two solutions.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "benches"))
import rf  # noqa: E402

WARNING = "temperature limiting function received NaN"
VALUE = re.compile(r"^(\S+) = (\S+)$")


def deck(nodeset, output):
    lines = ["opstart: the whole IP's operating point at code 0", rf.header(),
             f".include {rf.environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {rf.ROOT / name}" for name in rf.FILES]
    lines += ["Vdd vdd 0 {vdd}", "Rsrc 0 rfin 50"]
    for pin, level in (("t0", "0"), ("t1", "0"), ("t2", "0"), ("t3", "0"), ("lin_en", "{vdd}")):
        lines += [f"V{pin} {pin}s 0 {level}", f"R{pin} {pin}s {pin} 1k"]
    lines += ["Renable vdd en 1k", "XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna", "XMIX rfout vdd 0 mixer_load"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.12g}" for node, value in nodeset.items()))
    lines += [".control", "op", f"print all > {output}", ".endc", ".end", ""]
    return "\n".join(lines)


def solve(name, nodeset=None):
    rf.simulate(name, deck(nodeset, f"{name}.txt"))
    log = (rf.folder() / f"{name}.log").read_text()
    values = {}
    for line in (rf.folder() / f"{name}.txt").read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise rf.BenchError(f"{name}.txt holds no operating point")
    return values, WARNING in log, "gmin stepping" in log


def main():
    try:
        first, warned_first, stepped_first = solve("plain")
        nodes = {name: value for name, value in first.items() if "#" not in name}
        second, warned_second, stepped_second = solve("nodeset", nodes)
    except rf.BenchError as error:
        print(f"opstart bench failed: {error}", file=sys.stderr)
        return 1
    shared = [name for name in first if name in second and "#" not in name]
    difference, node = max((abs(first[name] - second[name]), name) for name in shared)
    rf.print_figures({"warning_plain": int(warned_first), "gmin_plain": int(stepped_first),
                      "warning_nodeset": int(warned_second), "gmin_nodeset": int(stepped_second),
                      "nodes_compared": len(shared), "largest_difference_v": difference})
    print(f"largest difference on {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
