"""Write the controller's gate netlist as a SPICE subcircuit of kit cells."""

import re
import sys


def cell_pins(kit_spice):
    pins = {}
    with open(kit_spice) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(sg13g2_\w+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def net_name(text):
    text = text.strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", text)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if re.fullmatch(r"\w+", text):
        return text
    if text in ("1'h0", "1'b0"):
        return "VSS"
    if text in ("1'h1", "1'b1"):
        return "VDD"
    raise ValueError(f"can't map net {text!r}")


def convert(gates_verilog, kit_spice, top):
    pins = cell_pins(kit_spice)
    source = open(gates_verilog).read()
    module = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", source, re.S)
    if not module:
        raise ValueError(f"no module {top} in {gates_verilog}")
    body = module.group(2)

    # expand the port list bit by bit
    ports = []
    for name in [p.strip() for p in module.group(1).split(",")]:
        width = re.search(rf"(?:input|output)\s+\[(\d+):(\d+)\]\s+{name}\s*;", body)
        if width:
            high, low = int(width.group(1)), int(width.group(2))
            ports += [f"{name}{bit}" for bit in range(low, high + 1)]
        else:
            ports.append(name)

    lines = [f".subckt {top} {' '.join(ports)} VDD VSS"]
    instances = re.findall(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.S)
    if not instances:
        raise ValueError("no kit cells in the netlist")
    for cell, name, connections in instances:
        if cell not in pins:
            raise ValueError(f"{cell} is not in {kit_spice}")
        pinmap = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", connections)}
        pinmap.update(VDD="VDD", VSS="VSS")
        missing = [pin for pin in pins[cell] if pin not in pinmap]
        if missing:
            raise ValueError(f"{name} leaves {missing} of {cell} open")
        instance = "X" + re.sub(r"\W", "", name)
        lines.append(f"{instance} {' '.join(pinmap[pin] for pin in pins[cell])} {cell}")

    # keep assigns as zero-ohm links the simulator can take
    for index, (left, right) in enumerate(re.findall(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", body)):
        lines.append(f"Rassign{index} {net_name(left)} {net_name(right)} 1m")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    gates, kit, output = sys.argv[1:4]
    top = sys.argv[4] if len(sys.argv) > 4 else "fencephase_ctrl"
    text = convert(gates, kit, top)
    with open(output, "w") as handle:
        handle.write(f"* {top} gates, written by flow/gates_to_spice.py from the Yosys netlist\n")
        handle.write(text)
    print(f"wrote {output}")
