"""Model sweeps in Icarus and Verilator"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "fencephase_model.sv")

# Both simulators evaluate the model in IEEE doubles, but their libm calls and order of
# operations can differ in the last bits (about 1e-16 relative). That can move a printed %.9f
# number by a unit of its last digit, so 1e-6 in the printed units (V, deg, dB,
# S terms) leaves a wide margin and is still far below any real change of the model.
TOLERANCE = 1e-6

# table lines, where <name> words name the line and {quantity} words are compared
LAYOUTS = {
    "code": "code <code> vctl {vctl} phase {phase} loss {loss} s11 {s11} {s11} s22 {s22} {s22}",
    "band": "band <hz> code <code> phase {phase} loss {loss}",
    "vgb": "vgb <vgb> code <code> phase {phase} loss {loss}",
    "ripple": "ripple <hz> phase {ripple}",
    "stages": "stages <code> a {s11} {s11} {s21} {s21} {s22} {s22} b {s11} {s11} {s21} {s21} {s22} {s22}",
    "state": "state <word> vgb <vgb> vctl {vctl} {vctl} phase {phase} loss {loss}",
}
PRODUCTS = {"code": "fencephase", "band": "fencephase", "vgb": "fencephase", "ripple": "fencephase",
            "stages": "fencephase2", "state": "fencephase2"}
NUMBER = re.compile(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?")
LOADED = re.compile(r"fencephase2?_model \S+: loaded (\S+)")
# the simulators' own lines after $finish
FINISH = re.compile(r"\S+:\d+: \$finish called at |- ")

SWEEPS = {
    "fencephase": ("fencephase_model_sweep_tb", {"fencephase_params": "typical.params"}),
    "fencephase2": ("fencephase2_model_sweep_tb", {"fencephase2_params_a": "typical_stage_a.params",
                                                   "fencephase2_params_b": "typical_stage_b.params",
                                                   "fencephase2_wire": "typical_interstage.params"}),
}
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2"]


def parse_line(line):
    """The name and the (quantity, value) pairs of one table line, or None."""
    words = line.split()
    layout = LAYOUTS.get(words[0], "").split() if words else []
    if len(words) != len(layout):
        return None
    values = []
    for word, slot in zip(words, layout):
        if slot[0] in "<{":
            if not NUMBER.fullmatch(word):
                return None
            if slot[0] == "{":
                values.append((slot[1:-1], float(word)))
        elif word != slot:
            return None

    # name the line by its words up to the last <name>
    last = max(index for index, slot in enumerate(layout) if slot[0] == "<")
    return " ".join(words[:last + 1]), values


def read_log(path):
    """Table lines of one sweep log by name, the files it loaded, and its faults."""
    rows, loaded, faults = {}, [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        return rows, loaded, [f"cannot read {path}: {error.strerror}"]

    done = False
    for number, line in enumerate(lines, 1):
        if done:
            if not FINISH.match(line):
                faults.append(f"{path}:{number}: line after done: {line}")
            continue
        if line == "done":
            done = True
            continue
        match = LOADED.fullmatch(line)
        if match:
            loaded.append(match.group(1))
            continue
        row = parse_line(line)
        if row is None:
            faults.append(f"{path}:{number}: unparsed line: {line}")
        elif row[0] in rows:
            faults.append(f"{path}:{number}: repeated line: {line}")
        else:
            rows[row[0]] = row[1]

    if not done:
        faults.append(f"{path}: no done line")
    elif not rows:
        faults.append(f"{path}: no table lines")
    return rows, loaded, faults


def compare(first_path, second_path):
    """Largest difference of each quantity between two logs of one sweep, and every fault."""
    first, first_loaded, faults = read_log(first_path)
    second, second_loaded, second_faults = read_log(second_path)
    faults += second_faults
    if sorted(first_loaded) != sorted(second_loaded):
        faults.append(f"{first_path} loaded {first_loaded}, {second_path} loaded {second_loaded}")

    largest = {}
    for name in list(first) + [name for name in second if name not in first]:
        if name not in second or name not in first:
            faults.append(f"'{name}' only in {first_path if name in first else second_path}")
            continue
        product = PRODUCTS[name.split()[0]]
        for (quantity, a), (_, b) in zip(first[name], second[name]):
            # Compare phases on the circle, because a phase near 180 deg can print on either side.
            difference = abs((a - b + 180.0) % 360.0 - 180.0) if quantity == "phase" else abs(a - b)
            label = f"{product} {quantity}"
            largest[label] = max(largest.get(label, 0.0), difference)
            if difference > TOLERANCE:
                faults.append(f"'{name}' {quantity} differs by {difference:.3g}: {a!r} against {b!r}")
    print(f"  {len(first.keys() & second.keys())} lines in both logs", flush=True)
    return largest, faults


def report(largest, faults):
    """Print the largest differences and the faults; return the exit status."""
    print(f"largest absolute difference (tolerance {TOLERANCE:g})")
    for label, difference in largest.items():
        print(f"  {label:24s} {difference:.1e}")
    for fault in faults[:20]:
        print(f"FAIL {fault}")
    if len(faults) > 20:
        print(f"FAIL and {len(faults) - 20} more")
    return 1 if faults else 0


def fail(message):
    print(f"FAIL {message}", flush=True)
    sys.exit(1)


def timed(command, log, folder, env=None):
    """Run a command into its log, stop on a failure, and return its wall time."""
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=env).returncode
    except OSError as error:
        fail(f"{command[0]}: {error.strerror}")
    seconds = time.monotonic() - start
    if status != 0:
        with open(log) as handle:
            print("".join(handle.readlines()[-20:]), end="")
        fail(f"{' '.join(command[:2])} ... exited with {status}; see {log}")
    return seconds


def version(command):
    try:
        lines = subprocess.run(command, capture_output=True, text=True).stdout.splitlines()
    except OSError as error:
        fail(f"{command[0]}: {error.strerror}")
    if not lines:
        fail(f"{' '.join(command)} printed nothing")
    return lines[0]


def build_and_run(simulator, product, params, out):
    """Build and run one sweep in its own folder; return the log and the two wall times."""
    top, files = SWEEPS[product]
    folder = os.path.join(out, f"{simulator}_{product}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    sources = [MODEL, os.path.join(ROOT, "tb", f"{top}.sv")]
    plusargs = [f"+{plusarg}={os.path.join(params, name)}" for plusarg, name in files.items()]
    build_log = os.path.join(folder, "build.log")
    log = os.path.join(folder, "sweep.log")

    print(f"building {product} in {simulator}", flush=True)
    if simulator == "icarus":
        build = timed(["iverilog", "-g2012", "-s", top, "-o", "sweep.vvp", *sources], build_log, folder)
        run = ["vvp", "-n", "sweep.vvp", *plusargs]
    else:
        # Drop the outer make's flags, so that the C++ build keeps to its own -j 2.
        env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
        build = timed(["verilator", *VERILATOR_FLAGS, "--top-module", top, "--Mdir", "obj_dir", "-o", "sweep",
                       *sources], build_log, folder, env)
        run = [os.path.join(folder, "obj_dir", "sweep"), *plusargs]
    print(f"  built in {build:.2f} s, running", flush=True)
    seconds = timed(run, log, folder)
    print(f"  ran in {seconds:.2f} s", flush=True)
    return log, build, seconds


def run_all(params, out):
    params = os.path.abspath(params)
    out = os.path.abspath(out)
    for _, files in SWEEPS.values():
        for name in files.values():
            if not os.path.isfile(os.path.join(params, name)):
                fail(f"no {name} in {params}")
    versions = [version(["iverilog", "-V"]), version(["verilator", "--version"])]

    largest, faults, times = {}, [], []
    for product in SWEEPS:
        logs = []
        for simulator in ("icarus", "verilator"):
            log, build, seconds = build_and_run(simulator, product, params, out)
            logs.append(log)
            times.append((product, simulator, build, seconds))
        print(f"comparing {product}", flush=True)
        product_largest, product_faults = compare(*logs)
        largest.update(product_largest)
        faults += product_faults

    print(f"\nparameter files from {params}")
    print("tools")
    for line in versions:
        print(f"  {line}")
    print("wall time (s)              build      run")
    for product, simulator, build, seconds in times:
        print(f"  {product:12s} {simulator:10s} {build:7.2f} {seconds:8.2f}")
    return report(largest, faults)


def main(argv):
    parser = argparse.ArgumentParser(description="Run the model sweeps in Icarus and Verilator and compare them.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="build, run and compare both sweeps")
    run.add_argument("--params", default=os.path.join(ROOT, "model"), help="folder of the four parameter files")
    run.add_argument("--out", default=os.path.join(ROOT, "build", "model_simulators"))
    pair = commands.add_parser("compare", help="compare two logs of one sweep")
    pair.add_argument("first")
    pair.add_argument("second")
    args = parser.parse_args(argv)

    if args.command == "run":
        return run_all(args.params, args.out)
    print(f"comparing {args.first} with {args.second}", flush=True)
    return report(*compare(args.first, args.second))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
