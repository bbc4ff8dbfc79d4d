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


def measure(gds, geometry):
    """Count the path once; each part carries its resistance as a function of the rule values."""
    parts = []

    def add(side, name, detail, ohm):
        parts.append((side, name, detail, ohm))

    def cuts(cut, count):
        return lambda values: values[cut] / count

    # gate side: pad and stack
    pad = geometry["pad"]
    stack = geometry["stack"]
    for cut, box in (("via6", pad), ("via5", pad), ("via4", stack), ("via3", stack), ("via2", stack)):
        count = require(gds.count(CUTS[cut], box), f"{LABELS[cut]} in the RF stack")
        add("RF", LABELS[cut], f"{count} cuts", cuts(cut, count))

    # gate side: Metal2 spine and heads, each unit drawing equal current through both heads
    heads = geometry["heads"]
    units = geometry["units"]
    unit_width = geometry["unit_width"][0]
    head_half = geometry["head_half"][0]
    spine_width = geometry["spine_width"][0]
    poly = gds.region(POLY)
    activ = gds.region(ACTIV)
    contacts = gds.region(CUTS["cont"])
    shares = {head: 0.0 for head in heads}
    for y in units:
        below = max(head for head in heads if head < y)
        above = min(head for head in heads if head > y + unit_width)
        shares[below] += 0.5 / len(units)
        shares[above] += 0.5 / len(units)
    head_cuts = {}
    for head in heads:
        box = (-head_half, head - 0.15, head_half, head + 0.15)
        gate_contacts = contacts.inside(gds.box(*box)).interacting(poly).not_interacting(activ).count()
        head_cuts[head] = (require(gate_contacts, f"gate contact at head {head}"),
                           require(gds.count(CUTS["via1"], box), f"Via1 at head {head}"))

    def spine(values):
        total = 0.0
        for feed, side in ((stack[1], -1), (stack[3], 1)):
            sinks = [(head, shares[head], values["pc"] / head_cuts[head][0] + values["via1"] / head_cuts[head][1])
                     for head in heads if (head - feed) * side > 0]
            half = sum(share for _, share, _ in sinks)
            normalised = [(place, share / half, ohm) for place, share, ohm in sinks]
            total += ladder(feed, normalised, values["m2"], spine_width) * half ** 2
        return total

    add("RF", "spine and heads",
        f"m2 spine {spine_width:g} um wide, {len(heads)} heads, "
        f"{sum(pair[0] for pair in head_cuts.values())} Cont on GatPoly, {sum(pair[1] for pair in head_cuts.values())} Via1",
        spine)

    # control side: source and drain contacts and their Metal1 strips
    diff = require(contacts.inside(gds.box(*geometry["column"])).interacting(activ).count(), "source or drain contacts")
    add("CTL", LABELS["diff"], f"{diff} cuts", cuts("diff", diff))
    strip_length, strip_width, strip_count = geometry["strip"]
    add("CTL", "Metal1 strips", f"{int(strip_count)} strips of {strip_length / strip_width:.1f} sq",
        lambda values: values["m1"] * strip_length / strip_width / strip_count)

    # control side: rails, half of the current each, the left half through the end bars
    rail_cuts = {side: [require(gds.count(CUTS[cut], geometry[f"{side}_rail"]), f"{LABELS[cut]} in the {side} rail")
                        for cut in ("via1", "via2", "via3", "via4")] for side in ("left", "right")}
    rail_length, rail_width, extension = geometry["rail"]
    bar_length, bar_height = geometry["bar"]
    gap = geometry["right_gap"][0]

    def rails(values):
        rail_sheet = parallel_sheet(values, ["m1", "m2", "m3", "m4", "m5"])
        bar_sheet = parallel_sheet(values, ["m3", "m4", "m5"])
        halves = {side: sum(values[cut] / count for cut, count in zip(("via1", "via2", "via3", "via4"), counts))
                  for side, counts in rail_cuts.items()}
        halves["left"] += rail_sheet * rail_length / (12 * rail_width)
        halves["left"] += (bar_sheet * extension / rail_width + bar_sheet * bar_length / bar_height) / 2
        halves["right"] += rail_sheet * gap / (12 * rail_width)
        return (halves["left"] + halves["right"]) / 4

    add("CTL", "rails and end bars", "half the current each side, the left half through the end bars", rails)

    # control side: up to TopMetal1 and across to the top plate
    via5 = require(gds.count(CUTS["via5"], geometry["ctl_top"]), "TopVia1 on CTL")
    add("CTL", LABELS["via5"], f"{via5} cuts", cuts("via5", via5))
    run, span = geometry["tm1_run"]
    add("CTL", "TopMetal1 to the top plate", f"{run / span:.2f} sq", lambda values: values["m6"] * run / span)
    vmim = gds.region(VMIM).count()
    add("CTL", "Vmim", f"{vmim} cuts, no value in the kit's rules, in the cap_cmim model", lambda values: 0.0)

    # return: bottom plate to the strap, strap down to the Metal1 port
    plate = gds.region(MIM).bbox()
    strap = geometry["strap"]
    height = plate.height() * gds.dbu
    reach = plate.width() * gds.dbu - (strap[2] - plate.left * gds.dbu)
    add("VSS", "Metal5 bottom plate", f"{reach:.1f} um to the strap, fed over the plate",
        lambda values: values["m5"] * reach / (3 * height))
    for cut in ("via4", "via3", "via2", "via1"):
        count = require(gds.count(CUTS[cut], strap), f"{LABELS[cut]} in the VSS strap")
        add("VSS", f"{LABELS[cut]} strap", f"{count} cuts", cuts(cut, count))
    return parts


def main():
    if len(sys.argv) < 4:
        fail("usage: fp_varactor_rf_path.py GDS RULES name=value ...")
    gds = Layout(sys.argv[1])
    values = read_rules(sys.argv[2])
    geometry = parse_arguments(sys.argv[3:])
    parts = measure(gds, geometry)
    table = [(side, name, detail, [ohm(values[key]) for key in SETS]) for side, name, detail, ohm in parts]
    totals = {key: sum(row[3][index] for row in table) for index, key in enumerate(SETS)}

    # report the path as the current flows
    print(f"{'path':4} {'part':28} {'typical':>8} {'high':>8} {'low':>8}  counted")
    for side, name, detail, (typical, high, low) in table:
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
