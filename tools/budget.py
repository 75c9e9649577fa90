# Run-time budget of the cascode stack

import argparse
import datetime
import math
import os
import re
import resource
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CELL = "cascode_full"
SCHEMATIC = ROOT / "design" / f"{CELL}.spice"
TEMPLATE = ROOT / "benches" / "budget" / "tran.sp"
RUN = ROOT / "build" / "budget" / "run"

PERIOD = 555.6e-12
PERIODS = 10
MAX_STEP = 2e-12
STEADY_PERIODS, STEADY_SECONDS = 24, 90.0
GATE_PERIODS, GATE_SECONDS = 16, 20.0
REPEAT_BELOW = 60.0
MAGIC_MINUTES = 20
NGSPICE_MINUTES = 30
MOST_CPU_PER_WALL = 1.1
MIN_SWING = 0.5

BENCH_NODES = {"d": "d", "g_cg": "g_cg", "x": "x", "g_cs": "g_cs", "s": "0", "vss": "0"}

# name: (script in the signoff folder, Tcl added after "ext2spice cthresh 0")
EXTRACTIONS = {
    "rc": ("rc/extract.tcl", None),
    "c": ("extract.tcl", None),
    "c_merged": ("extract.tcl", "ext2spice merge conservative"),
}
TRANSIENTS = [("schematic", "sparse"), ("c_merged", "sparse"), ("c", "sparse"), ("c", "klu"),
              ("rc_signoff", "klu"), ("rc", "klu"), ("rc_signoff", "sparse"), ("rc", "sparse")]

NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such command|"
                            r"could not find|unknown (model|subckt|parameter)|too (few|many) parameters", re.I | re.M)

# The kit's .spiceinit finds the PSP OSDI through $PDK_ROOT/$PDK, so PDK is set here whatever the shell holds.
ENVIRONMENT = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def fail(message):
    sys.exit(f"budget: FAIL: {message}")


def say(message):
    print(message, flush=True)


def runs(times):
    return f"{len(times)} run{'s' if len(times) > 1 else ''}"


def timed(label, once):
    times = [once()]
    say(f"  {label} run 1: {times[0]:.2f} s")
    if times[0] < REPEAT_BELOW:
        for number in (2, 3):
            times.append(once())
            say(f"  {label} run {number}: {times[-1]:.2f} s")
    return statistics.median(times), times


def machine():
    model = next((line.split(":", 1)[1].strip() for line in Path("/proc/cpuinfo").read_text().splitlines()
                  if line.startswith("model name")), "unknown")
    return len(os.sched_getaffinity(0)), model


def tool_version(command, pattern):
    done = subprocess.run(command, capture_output=True, text=True, timeout=60, env=ENVIRONMENT)
    found = re.search(pattern, done.stdout + done.stderr)
    if not found:
        fail(f"cannot tell the version of {command[0]}")
    return found[0]


def copy_sources(signoff, layout):
    folder = RUN / "source"
    names = [f"cells/{CELL}/{name}" for name in ("extract.tcl", "extract.log.cmd", "flat.gds", "rc/extract.tcl",
                                                 "rc/extract.log.cmd", "rc/flat.gds")]
    for name in names + [f"netlists/{CELL}.spice"]:
        if not (signoff / name).is_file():
            fail(f"{signoff / name} is missing; run 'python3 -m gwatta.build {CELL} && "
                 f"signoff run signoff/primitives.toml --only pex' first")
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(signoff / name, folder / name)
    if not layout.is_file():
        fail(f"{layout} is missing; run 'python3 -m gwatta.build {CELL}' first")
    shutil.copy2(layout, folder / f"{CELL}.gds")
    return folder


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for index in layout.layer_indexes():
        shapes = layout.top_cell().begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().dtext.transformed(shapes.dtrans())
            found.append((text.string, round(text.x, 3), round(text.y, 3)))
            shapes.next()
    return found


def label_ports(flat_gds, layout_gds, ports):
    # Signoff numbers the labels in the layout's text order, which need not be the schematic's port order.
    names = {(x, y): name for name, x, y in texts(layout_gds)}
    mapping = {}
    for label, x, y in texts(flat_gds):
        if re.fullmatch(r"label\d+x", label):
            if (x, y) not in names:
                fail(f"{label} at ({x}, {y}) has no text in {layout_gds}; the layout changed after the extraction")
            mapping[label] = names[(x, y)]
    if sorted(mapping.values()) != sorted(ports):
        fail(f"labels {mapping} do not name exactly the ports {ports}")
    return mapping


def magic_command(command_file):
    _, _, command = command_file.read_text().partition("&&")
    words = shlex.split(command)
    if not words or words[0] != "magic" or not words[-1].endswith(".tcl"):
        fail(f"{command_file} does not hold a Magic command line")
    return words[:-1] + ["extract.tcl"]


def extract(name, cell_folder):
    script, extra = EXTRACTIONS[name]
    folder = RUN / f"magic_{name}"
    folder.mkdir(parents=True)
    shutil.copy2(cell_folder / Path(script).parent / "flat.gds", folder / "flat.gds")

    # point the script at the copied layout
    text, count = re.subn(r"^gds read .*$", 'gds read "flat.gds"', (cell_folder / script).read_text(), flags=re.M)
    if count != 1:
        fail(f"{cell_folder / script} does not read exactly one GDS")
    if extra:
        if "ext2spice cthresh 0\n" not in text:
            fail(f"{cell_folder / script} has no 'ext2spice cthresh 0' line to add '{extra}' after")
        text = text.replace("ext2spice cthresh 0\n", f"ext2spice cthresh 0\n{extra}\n")
    (folder / "extract.tcl").write_text(text)
    command = magic_command(cell_folder / Path(script).parent / "extract.log.cmd")
    (folder / "extract.log.cmd").write_text(f"cd {folder} && {shlex.join(command)}\n")

    def once():
        (folder / "flat.spice").unlink(missing_ok=True)
        start = time.perf_counter()
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MAGIC_MINUTES * 60,
                                  env=ENVIRONMENT)
        except subprocess.TimeoutExpired:
            fail(f"Magic ({name}) did not finish within {MAGIC_MINUTES} min; see {folder}")
        seconds = time.perf_counter() - start
        (folder / "extract.log").write_text(done.stdout + done.stderr)
        if done.returncode or not re.search(r"^SCRIPT FINISHED$", done.stdout, re.M) or re.search(r"^Error", done.stdout, re.M):
            fail(f"Magic ({name}) failed with exit code {done.returncode}; see {folder / 'extract.log'}")
        if not (folder / "flat.spice").is_file():
            fail(f"Magic ({name}) wrote no {folder / 'flat.spice'}")
        return seconds

    say(f"extract {name}: {shlex.join(command)} (in {folder})")
    median, times = timed(f"magic {name}", once)
    say(f"  magic {name}: median {median:.2f} s of {runs(times)}")
    return folder / "flat.spice", median, times


def finger_limit(seconds, fingers, periods, budget):
    """Most fingers whose run of the given periods fits the budget, from one measured 10-period run."""
    if seconds <= 0 or fingers <= 0 or periods <= 0 or budget <= 0:
        fail(f"no finger limit from {seconds} s, {fingers} fingers, {periods} periods and {budget} s")
    per_finger = seconds / (fingers * PERIODS)
    return math.floor(budget / (periods * per_finger) + 1e-9)


def cards(path):
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(" $", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line)
    return joined


def parse(path):
    header, ports, mos, fingers, resistors, capacitors, nodes = None, [], 0, 0, 0, 0, set()
    for card in cards(path):
        words = card.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            header, ports = words[1], words[2:]
            nodes.update(ports)
        elif kind == "X":
            plain = [word for word in words if "=" not in word]
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if not re.fullmatch(r"sg13_(lv|hv)_[np]mos", plain[-1]):
                fail(f"{path}: unexpected subcircuit in '{card[:80]}'")
            mos += 1
            fingers += int(float(values.get("m", 1))) * int(float(values.get("ng", 1)))
            nodes.update(plain[1:-1])
        elif kind == "R":
            resistors += 1
            nodes.update(words[1:3])
        elif kind == "C":
            capacitors += 1
            nodes.update(words[1:3])
        elif kind not in "*.":
            fail(f"{path}: unexpected card '{card[:80]}'")
    if header is None or mos == 0:
        fail(f"{path} holds no subcircuit with MOS devices")
    return {"cell": header, "ports": ports, "mos": mos, "fingers": fingers, "resistors": resistors,
            "capacitors": capacitors, "nodes": len(nodes)}


def bench_netlist(name, netlist, labels):
    text = netlist.read_text()

    # give the plain extraction its ports, which Magic leaves off without 'port makeall'
    ports = sorted(labels, key=lambda label: int(label[5:-1]))
    text = re.sub(r"^\.subckt flat *$", f".subckt flat {' '.join(ports)}", text, flags=re.M)
    path = RUN / "tran" / f"{name}.spice"
    path.write_text(text)

    figures = parse(path)
    names = [labels.get(port, port) for port in figures["ports"]]
    if sorted(names) != sorted(BENCH_NODES):
        fail(f"{netlist} has ports {figures['ports']}, which do not name exactly {', '.join(BENCH_NODES)}")
    return path, [BENCH_NODES[name] for name in names], figures["cell"]


def transient(name, solver, netlist, nodes, cell, models):
    folder = RUN / "tran"
    deck = folder / f"{name}_{solver}.sp"
    text = TEMPLATE.read_text()
    for field, value in {"MODELS": models, "NETLIST": netlist, "SOLVER": solver, "NODES": " ".join(nodes), "CELL": cell}.items():
        text = text.replace(f"@{field}@", str(value))
    if re.search(r"@\w+@", text):
        fail(f"{TEMPLATE} has a field that the script does not fill")
    deck.write_text(text)
    log = deck.with_suffix(".log")
    figures = {}

    def once():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=NGSPICE_MINUTES * 60, env=ENVIRONMENT)
        except subprocess.TimeoutExpired:
            fail(f"ngspice ({name}, {solver}) did not finish within {NGSPICE_MINUTES} min; see {deck}")
        seconds = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = done.stdout + done.stderr
        log.write_text(output)

        # check that the run is whole, on the solver asked for, on one thread
        if done.returncode or NGSPICE_ERRORS.search(output):
            fail(f"ngspice ({name}, {solver}) failed with exit code {done.returncode}; see {log}")
        if not re.search(rf"Using {'KLU' if solver == 'klu' else 'SPARSE'}", output):
            fail(f"ngspice ({name}) did not use the {solver} solver; see {log}")
        found = re.search(r"^budget (.*)$", output, re.M)
        if not found:
            fail(f"ngspice ({name}, {solver}) printed no results; see {log}")
        try:
            values = {key: float(value) for key, value in (word.split("=") for word in found[1].split())}
            ended, points, swing = values["tend"], values["points"], values["vd_max"] - values["vd_min"]
        except (KeyError, ValueError):
            fail(f"ngspice ({name}, {solver}) printed unreadable results '{found[1]}'; see {log}")
        if abs(ended - PERIODS * PERIOD) > 1e-3 * PERIOD or points < PERIODS * PERIOD / MAX_STEP:
            fail(f"ngspice ({name}, {solver}) stopped at {ended:.4g} s after {points:.0f} points; see {log}")
        if swing < MIN_SWING:
            fail(f"ngspice ({name}, {solver}) shows a drain swing of {swing:.3f} V, so the stack did not switch; see {log}")
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if cpu > MOST_CPU_PER_WALL * seconds:
            fail(f"ngspice ({name}, {solver}) used {cpu:.1f} s of CPU in {seconds:.1f} s, so more than one thread")
        figures.update(values, cpu=cpu)
        say(f"    ended at {ended * 1e9:.3f} ns after {points:.0f} points, v(d) in the last period: "
            f"mean {values['vd_avg']:.3f} V, {values['vd_min']:.3f} to {values['vd_max']:.3f} V, CPU {cpu / seconds:.2f} of wall")
        return seconds

    say(f"transient {name} ({solver}): ngspice -b {deck.name} (in {folder})")
    median, times = timed(f"ngspice {name} {solver}", once)
    say(f"  ngspice {name} {solver}: median {median:.2f} s of {runs(times)}")
    return median, times, figures


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/budget.py")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "primitives",
                        help="the folder of a finished 'signoff run signoff/primitives.toml --only pex'")
    parser.add_argument("--layout", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds",
                        help="the layout that signoff extracted, for the label names")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    for tool in ("magic", "ngspice"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the PATH")

    # copy signoff's files before its next run empties the folder
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    sources = copy_sources(args.signoff.resolve(), args.layout.resolve())
    cell_folder = sources / "cells" / CELL
    say(f"copied {args.signoff}/cells/{CELL}, {args.signoff}/netlists/{CELL}.spice and {args.layout} to {sources}")

    # record the machine
    cores, model = machine()
    say(f"date {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, nproc {cores}, {model}")
    magic = tool_version(["magic", "--version"], r"[0-9]+\.[0-9]+\.[0-9]+")
    ngspice = tool_version(["ngspice", "-v"], r"ngspice-[0-9]+")
    say(f"Magic {magic}, {ngspice}, load average {os.getloadavg()[0]:.2f}")
    schematic = parse(SCHEMATIC)
    labels = label_ports(cell_folder / "flat.gds", sources / f"{CELL}.gds", schematic["ports"])
    say(f"labels: {', '.join(f'{label} = {port}' for label, port in sorted(labels.items()))}")

    # extract
    extractions = {name: extract(name, cell_folder) for name in EXTRACTIONS}

    # count the elements
    (RUN / "tran").mkdir()
    shutil.copy2(kit / "ngspice" / ".spiceinit", RUN / "tran" / ".spiceinit")
    netlists = {"schematic": (SCHEMATIC, [BENCH_NODES[port] for port in schematic["ports"]], schematic["cell"])}
    sizes = {"schematic": schematic}
    extracted = {name: netlist for name, (netlist, _, _) in extractions.items()}

    # The benches simulate signoff's own netlist, which it reduces from its rc extraction.
    extracted["rc_signoff"] = sources / "netlists" / f"{CELL}.spice"
    for name, netlist in extracted.items():
        netlists[name] = bench_netlist(name, netlist, labels)
        sizes[name] = parse(netlists[name][0])
        if sizes[name]["fingers"] != schematic["fingers"]:
            fail(f"{name} holds {sizes[name]['fingers']} fingers, the schematic {schematic['fingers']}")
    for name, size in sizes.items():
        say(f"netlist {name}: {size['mos']} MOS ({size['fingers']} fingers), {size['resistors']} R, "
            f"{size['capacitors']} C, {size['nodes']} nodes")

    # simulate
    results = {}
    for name, solver in TRANSIENTS:
        results[name, solver] = transient(name, solver, *netlists[name], kit / "ngspice" / "models")

    # summarise
    say("\nsummary (median wall time)")
    for name, (_, seconds, times) in extractions.items():
        say(f"  magic   {name:10}        {seconds:8.2f} s  ({runs(times)})")
    for (name, solver), (seconds, times, figures) in results.items():
        say(f"  ngspice {name:10} {solver:6} {seconds:8.2f} s  ({runs(times)}), v(d) {figures['vd_min']:.3f} to {figures['vd_max']:.3f} V")
    say(f"\nfinger limits, taking run time as linear in the finger count "
        f"(steady {STEADY_PERIODS} periods in {STEADY_SECONDS:.0f} s, gate {GATE_PERIODS} periods in {GATE_SECONDS:.0f} s)")
    for (name, solver), (seconds, _, _) in results.items():
        fingers = sizes[name]["fingers"]
        per_finger = seconds / (fingers * PERIODS)
        if sizes[name]["mos"] == fingers:
            steady = finger_limit(seconds, fingers, STEADY_PERIODS, STEADY_SECONDS)
            gate = finger_limit(seconds, fingers, GATE_PERIODS, GATE_SECONDS)
            say(f"  {name:10} {solver:6} {per_finger * 1e3:7.2f} ms per finger and period, steady {steady} fingers, gate {gate} fingers")
        else:
            # Merged fingers share one instance, so the finger count no longer sets the run time.
            say(f"  {name:10} {solver:6} {sizes[name]['mos']} instances for {fingers} fingers, "
                f"{seconds * STEADY_PERIODS / PERIODS:.2f} s for a steady run, {seconds * GATE_PERIODS / PERIODS:.2f} s for a gate run")
    say(f"load average {os.getloadavg()[0]:.2f}")
    say("budget: done")


if __name__ == "__main__":
    main()
