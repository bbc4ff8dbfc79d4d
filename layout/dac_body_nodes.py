#!/usr/bin/env python3
"""fp_dac extraction with each resistor body folded into its ends"""

import collections
import sys
from pathlib import Path


def fail(message):
    print(f"dac_body_nodes: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/fp_dac.spice")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/fp_dac_lumped.spice")
    if not source.is_file():
        fail(f"{source} is missing; run signoff extract first")
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        fail(f"{source} has continuation lines, which this script does not read")

    # Sort the lines into resistors, capacitors, floating ties and the rest
    resistors, capacitors, ties, terminals = [], [], {}, set()
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc":
            capacitors.append(number)
        elif words[0][0] in "Rr" and words[2] == "0" and words[3] == "1e15":
            ties[words[1]] = number
        else:
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            terminals.update(nodes)
            if "rppd" in words:
                resistors.append((words[1], words[2]))
    bodies = [node for node in ties if node not in terminals]
    print(f"{len(resistors)} rppd units, {len(bodies)} nodes tied only through 1e15 ohm", flush=True)

    # Expect one body node a unit, so that a change in Magic's output cannot pass unfolded
    if len(bodies) != len(resistors):
        fail(f"{len(bodies)} body nodes for {len(resistors)} rppd units")

    # Couple each body node to the unit whose two ends it sees most
    coupling = collections.defaultdict(float)
    for number in capacitors:
        words = lines[number].split()
        coupling[(words[1], words[2])] += float(words[3])
        coupling[(words[2], words[1])] += float(words[3])
    ends, owners = {}, collections.Counter()
    for body in bodies:
        candidates = [(sum(coupling[(body, end)] for end in {a, b}), (a, b)) for a, b in resistors
                      if coupling[(body, a)] > 0 and coupling[(body, b)] > 0]
        if not candidates:
            fail(f"{body} couples to no rppd unit at both ends")
        ends[body] = max(candidates)[1]
        owners[ends[body]] += 1
    if owners and max(owners.values()) > 1:
        fail(f"a unit would take two body nodes: {[unit for unit, count in owners.items() if count > 1]}")

    # Split each body capacitor evenly onto the unit's ends
    drop = {ties[body] for body in bodies}
    out, added = [], 0
    for number, line in enumerate(lines):
        if number in drop:
            continue
        words = line.split()
        if number in capacitors and (words[1] in ends or words[2] in ends):
            value = float(words[3])
            sides = [ends.get(words[1], (words[1], words[1])), ends.get(words[2], (words[2], words[2]))]
            for half in range(2):
                a, b = sides[0][half], sides[1][half]
                if a != b:
                    out.append(f"{words[0]}_{half} {a} {b} {value / 2:.6g}")
                    added += 1
            continue
        out.append(line)
    target.write_text("\n".join(out) + "\n")
    print(f"folded {len(bodies)} body nodes into their units' ends ({added} capacitors), wrote {target}")


if __name__ == "__main__":
    main()
