"""RF path resistance of fp_varactor"""

import re
import sys

import klayout.db as db

# GDS layers of the cuts and metals on the path
CUTS = {"cont": 6, "via1": 19, "via2": 29, "via3": 49, "via4": 66, "via5": 125, "via6": 133}
METALS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "m6": 126, "m7": 134}
POLY, ACTIV, MIM, VMIM = 5, 1, 36, 129
RULE_NAMES = {"m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4", "m5": "allm5",
              "m6": "allm6", "m7": "allm7", "pc": "pc", "diff": "alldiffcont",
              "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4",
              "via5": "via5", "via6": "via6"}
SETS = {"typical": "(lvs)", "high": "(hrhc)", "low": "(lrhc)"}
LABELS = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4",
          "via5": "TopVia1", "via6": "TopVia2", "pc": "Cont on GatPoly", "diff": "Cont on Activ"}


def fail(message):
    sys.exit(f"fp_varactor_rf_path: {message}")


def read_rules(path):
    """Sheet (ohm/sq) and cut (ohm) values of each variant set of the extraction rules."""
    blocks = []
    current = None
    with open(path) as rules:
        for line in rules:
            line = line.split("#")[0].strip()
            if line.startswith("variants"):
                current = {"variants": line.split(None, 1)[1], "values": {}}
                blocks.append(current)
                continue
            match = re.match(r"(resist|contact)\s+(\S+)\s+(\d+)$", line)
            if match and current is not None:
                name = match.group(2)
                if match.group(1) == "resist":
                    name = name.split("/")[0].strip("()").split(",")[0]
                current["values"][name] = int(match.group(3)) / 1000.0
    values = {}
    for key, variant in SETS.items():
        found = [block["values"] for block in blocks if variant in block["variants"] and block["values"]]
        if not found:
            fail(f"no {variant} values in {path}")
        merged = {}
        for block in found:
            merged.update(block)
        missing = [rule for rule in RULE_NAMES.values() if rule not in merged]
        if missing:
            fail(f"{path} has no {key} value for {', '.join(missing)}")
        values[key] = {short: merged[rule] for short, rule in RULE_NAMES.items()}
    return values


def parse_arguments(items):
    geometry = {}
    for item in items:
        if "=" not in item:
            fail(f"argument {item!r} is not name=value")
        name, value = item.split("=", 1)
        geometry[name] = [float(part) for part in value.split(",")]
    return geometry


class Layout:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(layer, 0))).merged()

    def box(self, x1, y1, x2, y2):
        return db.Region(db.Box(round(x1 / self.dbu), round(y1 / self.dbu), round(x2 / self.dbu), round(y2 / self.dbu)))

    def count(self, layer, box):
        return self.region(layer).inside(self.box(*box)).count()


def require(count, what):
    if count == 0:
        fail(f"no {what} found")
    return count


def ladder(feed, sinks, sheet, width):
    """Power-equivalent resistance of a strip fed at one point, drained at sinks.

    sinks holds (position, share, series ohm) on one side of the feed, shares adding to 1.
    """
    total = 0.0
    position = feed
    remaining = 1.0
    for place, share, series in sorted(sinks, key=lambda sink: abs(sink[0] - feed)):
        total += sheet * abs(place - position) / width * remaining ** 2
        total += series * share ** 2
        remaining -= share
        position = place
    return total


def parallel_sheet(values, metals):
    return 1.0 / sum(1.0 / values[metal] for metal in metals)


def path_parts(gds, geometry, values):
    parts = []

    def add(side, name, ohm, detail):
        parts.append((side, name, ohm, detail))

    # gate side: pad and stack
    pad = geometry["pad"]
    stack = geometry["stack"]
    for cut, box in (("via6", pad), ("via5", pad), ("via4", stack), ("via3", stack), ("via2", stack)):
        count = require(gds.count(CUTS[cut], box), f"{LABELS[cut]} in the RF stack")
        add("RF", LABELS[cut], values[cut] / count, f"{count} cuts")

    # gate side: spine and heads, each unit drawing equal current through both heads
    heads = geometry["heads"]
    units = geometry["units"]
    unit_width = geometry["unit_width"][0]
    head_half = geometry["head_half"][0]
    spine_metals = ["m2", "m3"][:int(geometry["spine_metals"][0])]
    spine_width = geometry["spine_width"][0]
    poly = gds.region(POLY)
    activ = gds.region(ACTIV)
    contacts = gds.region(CUTS["cont"])
    shares = {head: 0.0 for head in heads}
    series = {}
    for y in units:
        below = max(head for head in heads if head < y)
        above = min(head for head in heads if head > y + unit_width)
        shares[below] += 0.5 / len(units)
        shares[above] += 0.5 / len(units)
    for head in heads:
        box = (-head_half, head - 0.15, head_half, head + 0.15)
        gate_contacts = contacts.inside(gds.box(*box)).interacting(poly).not_interacting(activ).count()
        via1 = gds.count(CUTS["via1"], box)
        require(gate_contacts, f"gate contact at head {head}")
        require(via1, f"Via1 at head {head}")
        series[head] = values["pc"] / gate_contacts + values["via1"] / via1
    sheet = parallel_sheet(values, spine_metals)
    spine = 0.0
    for feed, side in ((stack[1], -1), (stack[3], 1)):
        sinks = [(head, shares[head], series[head]) for head in heads if (head - feed) * side > 0]
        half = sum(share for _, share, _ in sinks)
        normalised = [(place, share / half, ohm) for place, share, ohm in sinks]
        spine += ladder(feed, normalised, sheet, spine_width) * half ** 2
    pc_total = sum(contacts.inside(gds.box(-head_half, head - 0.15, head_half, head + 0.15)).interacting(poly).not_interacting(activ).count() for head in heads)
    via1_total = sum(gds.count(CUTS["via1"], (-head_half, head - 0.15, head_half, head + 0.15)) for head in heads)
    add("RF", "spine and heads", spine,
        f"{'+'.join(spine_metals)} spine {spine_width:g} um wide, {len(heads)} heads, {pc_total} Cont on GatPoly, {via1_total} Via1")

    # control side: source and drain contacts and their Metal1 strips
    column = geometry["column"]
    diff = contacts.inside(gds.box(*column)).interacting(activ).count()
    require(diff, "source or drain contacts")
    add("CTL", LABELS["diff"], values["diff"] / diff, f"{diff} cuts")
    strip_length, strip_width, strip_count = geometry["strip"]
    add("CTL", "Metal1 strips", values["m1"] * strip_length / strip_width / strip_count,
        f"{int(strip_count)} strips of {strip_length / strip_width:.1f} sq")

    # control side: rails, half of the current each, the left half through the end bars
    rail_sheet = parallel_sheet(values, ["m1", "m2", "m3", "m4", "m5"])
    bar_sheet = parallel_sheet(values, ["m3", "m4", "m5"])
    rails = {"left": geometry["left_rail"], "right": geometry["right_rail"]}
    half_paths = {}
    for side, box in rails.items():
        ohm = 0.0
        for cut in ("via1", "via2", "via3", "via4"):
            count = require(gds.count(CUTS[cut], box), f"{LABELS[cut]} in the {side} rail")
            ohm += values[cut] / count
        half_paths[side] = ohm
    rail_length, rail_width, extension = geometry["rail"]
    bar_length, bar_height = geometry["bar"]
    gap = geometry["right_gap"][0]
    half_paths["left"] += rail_sheet * rail_length / (12 * rail_width)
    half_paths["left"] += (bar_sheet * extension / rail_width + bar_sheet * bar_length / bar_height) / 2
    half_paths["right"] += rail_sheet * gap / (12 * rail_width)
    add("CTL", "rails and end bars", (half_paths["left"] + half_paths["right"]) / 4,
        f"left {half_paths['left']:.3f} ohm, right {half_paths['right']:.3f} ohm, each half the current")

    # control side: up to TopMetal1 and across to the top plate
    top = geometry["ctl_top"]
    via5 = require(gds.count(CUTS["via5"], top), "TopVia1 on CTL")
    add("CTL", LABELS["via5"], values["via5"] / via5, f"{via5} cuts")
    run, span = geometry["tm1_run"]
    add("CTL", "TopMetal1 to the top plate", values["m6"] * run / span, f"{run / span:.2f} sq")
    vmim = gds.region(VMIM).count()
    add("CTL", "Vmim", 0.0, f"{vmim} cuts, no value in the kit's rules, in the cap_cmim model")

    # return: bottom plate to the strap, strap down to the Metal1 port
    plate = gds.region(MIM).bbox()
    strap = geometry["strap"]
    width = plate.width() * gds.dbu
    height = plate.height() * gds.dbu
    reach = width - (strap[2] - plate.left * gds.dbu)
    add("VSS", "Metal5 bottom plate", values["m5"] * reach / (3 * height), f"{reach:.1f} um to the strap, fed over the plate")
    for cut in ("via4", "via3", "via2", "via1"):
        count = require(gds.count(CUTS[cut], strap), f"{LABELS[cut]} in the VSS strap")
        add("VSS", f"{LABELS[cut]} strap", values[cut] / count, f"{count} cuts")
    return parts


def main():
    if len(sys.argv) < 4:
        fail("usage: fp_varactor_rf_path.py GDS RULES name=value ...")
    gds = Layout(sys.argv[1])
    values = read_rules(sys.argv[2])
    geometry = parse_arguments(sys.argv[3:])
    totals = {}
    table = None
    for key in SETS:
        parts = path_parts(gds, geometry, values[key])
        totals[key] = sum(ohm for _, _, ohm, _ in parts)
        if key == "typical":
            table = parts
        else:
            for index, part in enumerate(parts):
                table[index] = table[index] + (part[2],)

    # report the path as the current flows
    print(f"{'path':4} {'part':28} {'typical':>8} {'high':>8} {'low':>8}  counted")
    for side, name, typical, detail, high, low in table:
        print(f"{side:4} {name:28} {typical:8.3f} {high:8.3f} {low:8.3f}  {detail}")
    print(f"{'':4} {'RF path':28} {totals['typical']:8.3f} {totals['high']:8.3f} {totals['low']:8.3f}")

    with open("fp_varactor_rf_path.spice", "w") as out:
        out.write("* Written by layout/fp_varactor_rf_path.py from fp_varactor.gds and the kit's extraction values\n")
        out.write("* rf_path follows rc_corner: 1 high-end, -1 low-end, 0 typical\n")
        for key in SETS:
            out.write(f".param rf_path_{key} = {totals[key]:.4f}\n")
        out.write(".param rf_path = {rc_corner > 0.5 ? rf_path_high : (rc_corner < -0.5 ? rf_path_low : rf_path_typical)}\n")
    print(f"fp_varactor_rf_path.spice: {totals['typical']:.4f} / {totals['high']:.4f} / {totals['low']:.4f} ohm")


if __name__ == "__main__":
    main()
