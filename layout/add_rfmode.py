#!/usr/bin/env python3
"""rfmode=1 copy of the fp_varactor extraction"""

import re
import sys
from pathlib import Path

DEVICE = "sg13_lv_nmos"
UNITS = 16


def fail(message):
    print(f"add_rfmode: {message}", file=sys.stderr)
    sys.exit(1)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def model_of(words):
    model = None
    for word in words[1:]:
        if "=" in word:
            break
        model = word
    return model


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/fp_varactor.spice")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/fp_varactor_rf.spice")
    if not source.is_file():
        fail(f"{source} is missing; run signoff extract first")

    # Mark every varactor unit, replacing an rfmode that is already there
    count = 0
    out = []
    for group in logical_lines(source.read_text()):
        words = " ".join(part.lstrip("+") for part in group).split()
        if words and words[0][0] in "Xx" and model_of(words) == DEVICE:
            count += 1
            if any(re.match(r"rfmode=", part) for line in group for part in line.split()):
                group = [re.sub(r"\brfmode=\S+", "rfmode=1", line) for line in group]
            else:
                group[-1] += " rfmode=1"
        out.extend(group)

    if count == 0:
        fail(f"{source} holds no {DEVICE}")
    if count != UNITS:
        fail(f"{source} holds {count} {DEVICE}, not {UNITS}")

    target.write_text("\n".join(out) + "\n")
    print(f"add_rfmode: wrote {target} with rfmode=1 on {count} {DEVICE}")


if __name__ == "__main__":
    main()
