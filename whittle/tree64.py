# ---------------------------------------------------------------------------
# tree64.py
# The 64:1 reference bench of five trees
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from whittle import spice

LEVELS         = 6                     # select levels of a 64:1 tree
INPUTS         = 2 ** LEVELS
WN, WP, L      = 0.74, 1.12, 0.13      # standard width, sg13g2_inv_1 (um)
LOAD_GATES     = 4                     # standard inverters on Y
EDGE_NS        = 0.05                  # ideal source ramp, 0 to 100%
DELAY_STEP_NS  = 0.01                  # maximum step of the delay runs
DELAY_FIRST    = 0.2                   # first S1 edge (ns)
PERIOD_NS      = 10.0                  # 100 MHz select vectors
LAUNCH_NS      = 0.1                   # select edge after a period starts
ENERGY_STEP_NS = 2.0                   # maximum step of the energy runs
METER_FARADS   = 1e-12                 # charge meter, 1 V a pC
ENERGY_CHUNKS  = 4                     # runs a sequence is split into
VECTORS        = 1000
SELECT_SEED    = 64                    # select vectors
DATA_SEED      = 65                    # data pattern
SETTLED        = 0.1                   # share of VDD that counts as a rail


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Trees
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Tree:
    name:   str
    cell:   str
    ports:  tuple                      # the cell's signal ports, for the check
    build:  object                     # function returning instance connections


def _pairs(level):
    return f"s{level}", f"s{level}_n"


def _tree_of_twos(cell, output):
    """Six levels of 2:1 cells, level 1 at the data side."""
    def build():
        rows, inputs = [], [f"d{k}" for k in range(INPUTS)]
        for level in range(1, LEVELS + 1):
            outputs = []
            for index in range(len(inputs) // 2):
                out = "y" if level == LEVELS else f"n{level}_{index}"
                select, select_n = _pairs(level)
                pins = {"A0": inputs[2 * index], "A1": inputs[2 * index + 1], "S": select,
                        output: out, "VDD": "vdd", "VSS": "0"}
                if cell.startswith("wt_"):
                    pins["S_N"] = select_n
                rows.append((f"xl{level}_{index}", pins))
                outputs.append(out)
            inputs = outputs
        return rows
    return build


def _mixed():
    rows, segments = [], []
    for index in range(INPUTS // 8):
        pins = {f"A{m}": f"d{8 * index + m}" for m in range(8)}
        rows.append((f"xg1_{index}", _segment(pins, 1, f"m{index}")))
        segments.append(f"m{index}")
    pins = {f"A{m}": segments[m] for m in range(8)}
    rows.append(("xg2_0", _segment(pins, 4, "y")))
    return rows


def _segment(pins, first, out):
    for offset in range(3):
        select, select_n = _pairs(first + offset)
        pins[f"S{offset}"], pins[f"S{offset}_N"] = select, select_n
    return pins | {"Y": out, "VDD": "vdd", "VSS": "0"}


def _kitmux4():
    rows, inputs = [], [f"d{k}" for k in range(INPUTS)]
    for rank, first in enumerate((1, 3, 5), 1):
        outputs = []
        for index in range(len(inputs) // 4):
            out = "y" if rank == 3 else f"q{rank}_{index}"
            pins = {f"A{m}": inputs[4 * index + m] for m in range(4)}
            pins |= {"S0": f"s{first}", "S1": f"s{first + 1}", "X": out, "VDD": "vdd", "VSS": "0"}
            rows.append((f"xq{rank}_{index}", pins))
            outputs.append(out)
        inputs = outputs
    return rows


TREES = {
    "tg":      Tree("tg", "wt_tgmux2_1", ("Y", "A0", "A1", "S", "S_N", "VDD", "VSS"),
                    _tree_of_twos("wt_tgmux2_1", "Y")),
    "tri":     Tree("tri", "wt_tmux2i_1", ("Y", "A0", "A1", "S", "S_N", "VDD", "VSS"),
                    _tree_of_twos("wt_tmux2i_1", "Y")),
    "mixed":   Tree("mixed", "wt_tgseg8i_1",
                    ("Y", *(f"A{m}" for m in range(8)), "S0", "S0_N", "S1", "S1_N", "S2", "S2_N",
                     "VDD", "VSS"), _mixed),
    "kitmux2": Tree("kitmux2", "sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"),
                    _tree_of_twos("sg13g2_mux2_1", "X")),
    "kitmux4": Tree("kitmux4", "sg13g2_mux4_1", ("X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"),
                    _kitmux4),
}
RATIOS = ("kitmux2", "kitmux4", "tg", "tri")


def select_index(bits):
    """Data input that a select vector picks, level 1 the least bit."""
    return sum(bit << level for level, bit in enumerate(bits))


def tree_output(data, bits):
    """Logic value of Y; every tree passes its data uninverted."""
    return data[select_index(bits)]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuit_ports(text):
    """Ports of every .subckt in a netlist text, by cell name."""
    found = {}
    for number, line in spice.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                raise BenchError(f"netlist line {number} is a .subckt without ports: {line!r}")
            found.setdefault(words[1], words[2:])
    return found


def instances(tree, ports):
    """Instance lines of a tree, in the port order of its extracted cell."""
    if tree.cell not in ports:
        raise BenchError(f"the netlist has no .subckt {tree.cell} for the {tree.name} tree")
    order = ports[tree.cell]
    if sorted(order) != sorted(tree.ports):
        raise BenchError(f"{tree.cell} has ports {' '.join(order)}, "
                         f"not the {' '.join(tree.ports)} that the {tree.name} tree wires")
    lines = []
    for name, pins in tree.build():
        lines.append(f"{name} {' '.join(pins[port] for port in order)} {tree.cell}")
    return lines


def inverter(name, out, gate, supply, ground, width):
    """A fixture inverter of width times the standard width."""
    return [f"xmn_{name} {out} {gate} {ground} {ground} sg13_lv_nmos w={WN}u l={L}u m={width}",
            f"xmp_{name} {out} {gate} {supply} {supply} sg13_lv_pmos w={WP}u l={L}u m={width}"]


def fixtures():
    """Data drivers, select drivers and the Y load, the same for every tree.

    The measured supply vdd feeds the select drivers and the second data
    inverter, and vdda feeds the rest."""
    lines = ["* data drivers"]
    for k in range(INPUTS):
        lines += inverter(f"da{k}", f"d{k}_n", f"din{k}", "vdda", "0", 1)
        lines += inverter(f"db{k}", f"d{k}", f"d{k}_n", "vdd", "0", 1)
    lines.append("* select drivers")
    for level in range(1, LEVELS + 1):
        width = max(2 ** (LEVELS - level), 1)
        select, select_n = _pairs(level)
        lines += inverter(f"sa{level}", select_n, f"sin{level}", "vdd", "0", width)
        lines += inverter(f"sb{level}", select, select_n, "vdd", "0", width)
    lines.append("* load on y")
    lines += inverter("load", "y_load", "y", "vdda", "0", LOAD_GATES)
    return lines


def supplies(vdd):
    return [f"vmeas vdd 0 {vdd:g}", f"vaux vdda 0 {vdd:g}"]


def ns(time):
    """A time in ns written in fixed point, so that 10 us runs keep 1 ps."""
    return f"{time:.4f}n"


def pwl(points):
    return "pwl(" + " ".join(f"{ns(time)} {value:.6g}" for time, value in points) + ")"


def stepped(levels, start, vdd):
    """PWL points of a source that takes a new level at each start time."""
    points, value = [(0.0, levels[0] * vdd)], levels[0]
    for time, level in zip(start, levels[1:]):
        if level != value:
            points += [(time, value * vdd), (time + EDGE_NS, level * vdd)]
            value = level
    return points


# ---------------------------------------------------------------------------
# Delay deck
# ---------------------------------------------------------------------------

PATTERNS = ((0, 1), (1, 0))             # d0, d1 that make Y toggle with S1
EDGES    = ("rise", "fall")
SOURCE   = "sin1"                       # select input ahead of the two drivers
PIN      = "s1"                         # the trees' select pin S1


def delay_window(corner):
    """Length of one S1 edge's window; Y settles well inside it."""
    return 1.5 if corner.process == "tt" else 2.5


def delay_deck(tree, ports, corner, header, step_ns=DELAY_STEP_NS):
    window = delay_window(corner)
    rise, fall = DELAY_FIRST, DELAY_FIRST + window
    stop = fall + window
    half = corner.vdd / 2
    lines = [f"* tree64 delay of the {tree.name} tree at {corner.name}", *header, ".param pattern=0"]
    lines += supplies(corner.vdd)
    lines.append(f"vdin0 din0 0 {{pattern*{corner.vdd:g}}}")
    lines.append(f"vdin1 din1 0 {{(1-pattern)*{corner.vdd:g}}}")
    lines += [f"vdin{k} din{k} 0 0" for k in range(2, INPUTS)]
    lines.append(f"vsin1 {SOURCE} 0 {pwl([(0, 0), (rise, 0), (rise + EDGE_NS, corner.vdd), (fall, corner.vdd), (fall + EDGE_NS, 0)])}")
    lines += [f"vsin{level} sin{level} 0 0" for level in range(2, LEVELS + 1)]
    lines += fixtures()
    lines.append(f"* {tree.name} tree")
    lines += instances(tree, ports)
    lines += [".control", "set num_threads=1"]
    for pattern, _ in enumerate(PATTERNS):
        if pattern:
            lines += [f"alterparam pattern={pattern}", "reset"]
        lines.append(f"tran {ns(step_ns / 5)} {ns(stop)} 0 {ns(step_ns)}")
        for edge, (start, end) in zip(EDGES, ((rise, fall), (fall, stop))):
            tag = f"p{pattern}_{edge}"
            lines.append(f"meas tran delay_{tag} trig v({SOURCE}) val={half:g} {edge}=1 "
                         f"targ v(y) val={half:g} td={ns(start)} cross=1")
            lines.append(f"meas tran pin_{tag} trig v({PIN}) val={half:g} {edge}=1 "
                         f"targ v(y) val={half:g} td={ns(start)} cross=1")
            lines.append(f"meas tran driver_{tag} trig v({SOURCE}) val={half:g} {edge}=1 "
                         f"targ v({PIN}) val={half:g} {edge}=1")
            lines.append(f"meas tran before_{tag} find v(y) at={ns(start)}")
            lines.append(f"meas tran after_{tag} find v(y) at={ns(end - 0.01)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Edge:
    pattern: int
    edge:    str
    delay:   float                     # s from the select input, nan when not measured
    pin:     float                     # s from the select pin
    driver:  float                     # s from the select input to the select pin
    before:  float                     # V
    after:   float                     # V


@dataclass
class Delay:
    """Worst delays of one tree over its edges, each picked on its own."""
    delay:  float                      # s from the select input
    pin:    float                      # s from the select pin
    driver: tuple                      # least and greatest s from input to pin


def expected_levels(pattern, edge):
    """Y before and after an S1 edge, as 0 or 1."""
    d0, d1 = PATTERNS[pattern]
    return (d0, d1) if edge == "rise" else (d1, d0)


def read_measures(text):
    """name: value of the meas lines of an ngspice log; a failed one is nan."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
        failed = re.match(r"\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+).*failed", line, re.I)
        if failed:
            found[failed[1].lower()] = math.nan
    return found


def delay_edges(measures):
    edges = []
    for pattern, _ in enumerate(PATTERNS):
        for edge in EDGES:
            tag = f"p{pattern}_{edge}"
            names = [f"{kind}_{tag}" for kind in ("delay", "pin", "driver", "before", "after")]
            if any(name not in measures for name in names):
                raise BenchError(f"the log has no measurement {' or '.join(n for n in names if n not in measures)}")
            edges.append(Edge(pattern, edge, *(measures[name] for name in names)))
    return edges


def worst_delay(edges, vdd):
    """Worst delays of the edges, each of which must toggle Y rail to rail."""
    if not edges:
        raise BenchError("no S1 edge was measured")
    for edge in edges:
        old, new = expected_levels(edge.pattern, edge.edge)
        where = f"S1 {edge.edge} with d0, d1 = {PATTERNS[edge.pattern]}"
        for name, level, volts in (("before", old, edge.before), ("after", new, edge.after)):
            if not math.isfinite(volts) or abs(volts - level * vdd) > SETTLED * vdd:
                raise BenchError(f"Y does not toggle on {where}: {name} the edge it is "
                                 f"{volts:.3g} V, not {level * vdd:.3g} V")
        for name, value in (("delay", edge.delay), ("delay from the select pin", edge.pin),
                            ("select driver time", edge.driver)):
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"no {name} was measured on {where}")
    drivers = [edge.driver for edge in edges]
    return Delay(max(edge.delay for edge in edges), max(edge.pin for edge in edges),
                 (min(drivers), max(drivers)))


def check_delay_deck(deck):
    """The delay measures start at the select source and the pin measures at S1."""
    sources = [line.split() for line in deck.splitlines() if line.lower().startswith("vsin1 ")]
    if len(sources) != 1 or len(sources[0]) < 4 or sources[0][2] != "0":
        raise BenchError("the delay deck has no single select source vsin1 to ground")
    source = sources[0][1]
    starts = {"delay": source, "pin": PIN, "driver": source}
    found = set()
    for line in deck.splitlines():
        match = re.match(r"meas\s+tran\s+(delay|pin|driver)_(\w+)\s", line, re.I)
        if not match:
            continue
        trigger = re.search(r"\btrig\s+v\((\w+)\)", line, re.I)
        if trigger is None or trigger[1].lower() != starts[match[1]].lower():
            node = trigger[1] if trigger else "no node"
            raise BenchError(f"the delay deck's measure {match[1]}_{match[2]} starts at {node}, "
                             f"not at {starts[match[1]]}")
        found.add(match[1])
    if found != set(starts):
        raise BenchError(f"the delay deck has no {' or '.join(sorted(set(starts) - found))} measure")


# ---------------------------------------------------------------------------
# Energy deck
# ---------------------------------------------------------------------------

def select_vectors(count, seed=SELECT_SEED):
    """count + 1 select vectors, the first being the starting state."""
    draw = random.Random(seed)
    return [tuple(draw.randrange(2) for _ in range(LEVELS)) for _ in range(count + 1)]


def data_pattern(seed=DATA_SEED):
    draw = random.Random(seed)
    return tuple(draw.randrange(2) for _ in range(INPUTS))


def charge_meter():
    """Elements that integrate the current of vmeas into the node qmeter.

    The simulator integrates the meter's capacitor by the same rule as every
    charge of the circuit, so the meter sums the supply's charge exactly at any
    step. A trapezoid over the current samples does not, wherever a breakpoint
    drops the order to backward Euler after a step that rang."""
    return ["* charge meter",
            "fmeter 0 qmeter vmeas 1",
            f"cmeter qmeter 0 {METER_FARADS:g}",
            ".ic v(qmeter)=0"]


def charge_readout():
    """Control lines that print the meter's last value in C as charge."""
    return [f"let charge = v(qmeter)[length(v(qmeter)) - 1] * {METER_FARADS:g}", "print charge"]


def energy_deck(tree, ports, corner, header, vectors, data, step_ns=ENERGY_STEP_NS, trtol=None):
    """Energy of the measured supply over vectors[1:], starting from vectors[0]."""
    count = len(vectors) - 1
    stop = count * PERIOD_NS
    starts = [k * PERIOD_NS + LAUNCH_NS for k in range(count)]
    lines = [f"* tree64 energy of the {tree.name} tree at {corner.name}, {count} vectors", *header]
    lines += supplies(corner.vdd)
    lines += charge_meter()
    lines += [f"vdin{k} din{k} 0 {data[k] * corner.vdd:g}" for k in range(INPUTS)]
    for level in range(1, LEVELS + 1):
        levels = [vector[level - 1] for vector in vectors]
        lines.append(f"vsin{level} sin{level} 0 {pwl(stepped(levels, starts, corner.vdd))}")
    lines += fixtures()
    lines.append(f"* {tree.name} tree")
    lines += instances(tree, ports)
    if trtol is not None:
        lines.append(f".option trtol={trtol:g}")
    lines += [".control", "set num_threads=1", "save v(y) v(qmeter)"]
    lines.append(f"tran {ns(step_ns / 10)} {ns(stop)} 0 {ns(step_ns)}")
    lines += charge_readout()
    for k in range(count):
        lines.append(f"meas tran settled_{k + 1} find v(y) at={ns((k + 1) * PERIOD_NS - 0.05)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def energy_per_vector(measures, vectors, data, vdd):
    """Energy per vector in J, after checking that Y settles in every period."""
    count = len(vectors) - 1
    if "charge" not in measures or not math.isfinite(measures["charge"]):
        raise BenchError("the log has no supply charge")
    for k in range(1, count + 1):
        name = f"settled_{k}"
        if name not in measures:
            raise BenchError(f"the log has no measurement {name}")
        level = tree_output(data, vectors[k])
        if not abs(measures[name] - level * vdd) <= SETTLED * vdd:
            raise BenchError(f"Y has not settled at the end of vector {k}: {measures[name]:.3g} V, "
                             f"not {level * vdd:.3g} V")
    # The source's current flows into its positive node, so a supply that
    # delivers charge integrates negative
    return -measures["charge"] * vdd / count


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|unknown subckt|could not find", re.I)


@dataclass
class Run:
    name:    str
    folder:  Path
    deck:    str
    process: object = None
    log:     str = ""
    error:   str = ""


def environment():
    """ngspice's environment; signoff's start-up file where it gives one."""
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environ:
        pdk_root, _, _ = spice.kit(environ)
        environ |= {"PDK_ROOT": pdk_root, "PDK": spice.KIT}
    return environ


def run_all(runs, jobs):
    """Run every deck, jobs at a time, one single-thread ngspice each."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    environ = environment()
    waiting, active = list(runs), []

    def stop(signum, frame):
        raise SystemExit(f"tree64: stopped by signal {signum}")

    previous = signal.signal(signal.SIGTERM, stop)
    try:
        while waiting or active:
            while waiting and len(active) < jobs:
                one = waiting.pop(0)
                one.folder.mkdir(parents=True, exist_ok=True)
                if "SPICE_USERINIT_DIR" not in environ:
                    shutil.copy(spice.kit(environ)[2], one.folder / ".spiceinit")
                (one.folder / f"{one.name}.sp").write_text(one.deck)

                # SIGTERM waits until the process is listed, so that none is left behind
                signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGTERM})
                try:
                    with (one.folder / f"{one.name}.log").open("w") as stream:
                        one.process = subprocess.Popen(["ngspice", "-b", f"{one.name}.sp"], cwd=one.folder,
                                                       env=environ, stdin=subprocess.DEVNULL,
                                                       stdout=stream, stderr=subprocess.STDOUT)
                    active.append(one)
                finally:
                    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGTERM})

            finished = os.wait()
            for one in list(active):
                if one.process.pid == finished[0]:
                    active.remove(one)
                    _judge(one, os.waitstatus_to_exitcode(finished[1]))
    except BaseException:
        for one in active:
            one.process.kill()
        raise
    finally:
        signal.signal(signal.SIGTERM, previous)
    return runs


def _judge(one, status):
    log = one.folder / f"{one.name}.log"
    one.log = log.read_text(errors="replace")
    errors = [line.strip() for line in one.log.splitlines() if ERRORS.search(line)]
    if status < 0:
        one.error = f"ngspice was killed by signal {-status} ({log})"
    elif status != 0 or errors:
        one.error = f"ngspice exited {status}: {errors[0] if errors else 'see the log'} ({log})"


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

@dataclass
class Setting:
    corner:  spice.Corner
    header:  list
    netlist: Path
    folder:  Path


def corner_setting(name, netlist, folder, environ=None):
    """Corner, model lines and netlist, from signoff's variables or the kit."""
    environ = os.environ if environ is None else environ
    known = spice.corners()
    if name not in known:
        raise BenchError(f"no corner {name!r} in the specification; it has {', '.join(known)}")
    corner = known[name]
    if "SIGNOFF_VDD" in environ:
        corner = spice.Corner(name, environ.get("SIGNOFF_PROCESS", corner.process),
                              float(environ["SIGNOFF_VDD"]), float(environ.get("SIGNOFF_TEMP", corner.temp)))
    if environ.get("SIGNOFF_HEADER"):
        header = [f".include {environ['SIGNOFF_HEADER']}"]
    else:
        _, models, _ = spice.kit(environ)
        header = spice.header(corner, models) + [f".param vdd={corner.vdd:g}"]
    return Setting(corner, header, Path(netlist) if netlist else None, Path(folder) / "tree64" / name)


def netlist_ports(setting, trees):
    """Ports of the trees' cells, from one netlist or from build/extracted."""
    header = list(setting.header)
    if setting.netlist is not None:
        if not setting.netlist.is_file():
            raise BenchError(f"no netlist {setting.netlist}")
        header.append(f".include {setting.netlist.resolve()}")
        return header, subcircuit_ports(setting.netlist.read_text(errors="replace"))
    found = {}
    for cell in dict.fromkeys(tree.cell for tree in trees):
        path = spice.ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no extracted netlist {path}; make tree64-netlists writes it")
        header.append(f".include {path}")
        found |= subcircuit_ports(path.read_text(errors="replace"))
    return header, found


@dataclass
class Plan:
    """Runs of one bench at one corner, and how to read them."""
    setting: Setting
    kind:    str                       # delay, energy
    runs:    list
    parts:   list                      # tree name and vectors of each run


def plan_delays(setting, names, step_ns=None):
    trees = [TREES[name] for name in names]
    header, ports = netlist_ports(setting, trees)
    step = DELAY_STEP_NS if step_ns is None else step_ns
    tag = "" if step_ns is None else f"_step{step_ns:g}"
    runs = [Run(f"delay_{tree.name}{tag}", setting.folder / f"delay_{tree.name}{tag}",
                delay_deck(tree, ports, setting.corner, header, step)) for tree in trees]
    return Plan(setting, "delay", runs, [(tree.name, None) for tree in trees])


def plan_energies(setting, names, vectors, data, chunks=1, step_ns=ENERGY_STEP_NS, trtol=None):
    """Runs of each tree's energy, each vector sequence split into chunks."""
    trees = [TREES[name] for name in names]
    header, ports = netlist_ports(setting, trees)
    count = len(vectors) - 1
    if not 1 <= chunks <= count:
        raise BenchError(f"{chunks} chunks do not split {count} vectors")
    bounds = [round(count * part / chunks) for part in range(chunks + 1)]
    runs, parts = [], []
    for tree in trees:
        for part in range(chunks):
            piece = vectors[bounds[part]:bounds[part + 1] + 1]
            tolerance = "" if trtol is None else f"_trtol{trtol:g}"
            tag = f"energy_{tree.name}_{count}v_step{step_ns:g}{tolerance}_{part}"
            runs.append(Run(tag, setting.folder / tag,
                            energy_deck(tree, ports, setting.corner, header, piece, data, step_ns, trtol)))
            parts.append((tree.name, piece))
    return Plan(setting, "energy", runs, parts)


def finish(plan, data=None):
    """Worst delay or energy per vector of each tree, in s or J."""
    failed = [one.error or f"{one.name} did not run" for one in plan.runs if one.error or not one.log]
    if failed:
        raise BenchError("; ".join(failed))
    vdd = plan.setting.corner.vdd
    if plan.kind == "delay":
        for one in plan.runs:
            check_delay_deck(one.deck)
        return {name: worst_delay(delay_edges(read_measures(one.log)), vdd)
                for (name, _), one in zip(plan.parts, plan.runs)}
    total, count = {}, {}
    for (name, piece), one in zip(plan.parts, plan.runs):
        vectors = len(piece) - 1
        total[name] = total.get(name, 0.0) + energy_per_vector(read_measures(one.log), piece, data, vdd) * vectors
        count[name] = count.get(name, 0) + vectors
    return {name: total[name] / count[name] for name in total}


def ratios(figures, kind):
    """mixed over each other tree that was run."""
    return {f"mixed_over_{other}_{kind}": figures["mixed"] / figures[other]
            for other in RATIOS if other in figures and "mixed" in figures}


def execute(plans, jobs):
    run_all([one for plan in plans for one in plan.runs], jobs)


# ---------------------------------------------------------------------------
# Full table
# ---------------------------------------------------------------------------

STEP_CHECK_VECTORS = 100
STEP_CHECK_LIMIT   = 0.01              # architecture section 7
STEP_CHECK_TRTOL   = 1                 # reference's truncation tolerance, ngspice's default 7


def full(out, jobs, chunks, vectors_count, report, from_logs=False):
    """Delays and energies of all five trees at both corners, and the step checks.

    With from_logs the report is written again from the logs and the record
    of an earlier full run in the same folder, without simulating."""
    vectors, data = select_vectors(vectors_count), data_pattern()
    short = select_vectors(STEP_CHECK_VECTORS)
    names = list(TREES)
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    plans = {}
    for corner in spice.corners():
        where = corner_setting(corner, None, out, environ=environ)
        plans[corner, "delay"] = plan_delays(where, names)
        plans[corner, "energy"] = plan_energies(where, names, vectors, data, chunks)
    typical = corner_setting("tt", None, out, environ=environ)
    plans["step", "delay"] = plan_delays(typical, names, DELAY_STEP_NS / 4)
    plans["step", "energy"] = plan_energies(typical, ["mixed", "kitmux4"], short, data, 1, ENERGY_STEP_NS)
    plans["quarter", "energy"] = plan_energies(typical, ["mixed", "kitmux4"], short, data, 1,
                                               ENERGY_STEP_NS / 4, STEP_CHECK_TRTOL)
    runs = [one for plan in plans.values() for one in plan.runs]

    record_path = Path(out) / "tree64" / "run.json"
    if from_logs:
        record = read_record(record_path, chunks, vectors_count)
        for one in runs:
            log, deck = one.folder / f"{one.name}.log", one.folder / f"{one.name}.sp"
            if not log.is_file() or not deck.is_file():
                raise BenchError(f"the full run in {out} has no log {log} or deck {deck}")
            one.deck = deck.read_text()
            _judge(one, 0)
    else:
        record = {"commit": _run_name(), "date": time.strftime("%Y-%m-%d"), "jobs": jobs,
                  "chunks": chunks, "vectors": vectors_count}
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(record, indent=1) + "\n")
        started = time.time()
        execute(plans.values(), jobs)
        record["minutes"] = round((time.time() - started) / 60)
        if not any(one.error for one in runs):
            record_path.write_text(json.dumps(record, indent=1) + "\n")

    results = {key: finish(plan, data) for key, plan in plans.items()}
    report.write_text(report_text(results, record))
    checks = step_checks(results)
    failed = [line for line, good in checks if not good]
    if failed:
        raise BenchError("step check failed: " + "; ".join(failed))
    return results


def read_record(path, chunks, vectors_count):
    """Commit, date, processes and minutes of a finished full run."""
    try:
        record = json.loads(Path(path).read_text())
        for key, kind in (("commit", str), ("date", str), ("jobs", int), ("minutes", int),
                          ("chunks", int), ("vectors", int)):
            if not isinstance(record[key], kind):
                raise TypeError(f"{key} is not {kind.__name__}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no record of a finished full run in {path}: {error}") from None
    if (record["chunks"], record["vectors"]) != (chunks, vectors_count):
        raise BenchError(f"the full run in {path} had {record['vectors']} vectors in {record['chunks']} chunks")
    return record


def step_checks(results):
    """(text, passed) of the energy step check against a quarter step and a tight trtol."""
    checks = []
    for name in ("mixed", "kitmux4"):
        coarse, fine = results["step", "energy"][name], results["quarter", "energy"][name]
        change = abs(coarse - fine) / fine
        checks.append((f"{name} energy moves {100 * change:.2f}% at a quarter step and trtol {STEP_CHECK_TRTOL:g}",
                       change <= STEP_CHECK_LIMIT))
    return checks


def _run_name():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " with changes not committed" if git("status", "--porcelain", "--untracked-files=no") else ""
    return commit + dirty


def report_text(results, record):
    chunks, vectors_count = record["chunks"], record["vectors"]
    corners = list(spice.corners())
    lines = [".. generated by python3 -m whittle.tree64 full (make tree64-full); do not edit",
             "",
             "64:1 reference bench, full table",
             "================================",
             "",
             f"This report comes from ``make tree64-full`` at commit {record['commit']} on "
             f"{record['date']}, which ran {record['jobs']} ngspice processes at a time and took "
             f"{record['minutes']} minutes. The trees and fixtures are "
             "those of architecture section 7, built from the netlists in build/extracted that "
             "``signoff extract`` wrote, without wiring between the cells.",
             "",
             "1. Delay",
             "--------",
             "",
             "The first table gives the worst 50% delay from the select input S1, ahead of its two "
             "driver inverters, to Y over both S1 edges and both data patterns that make Y toggle, "
             f"with S2 to S6 held low, at a maximum step of {DELAY_STEP_NS * 1000:g} ps. The "
             "specification's delay ratios are taken from it.",
             "",
             *_corner_table(results, corners, "delay", "ps", 1e12, lambda value: value.delay),
             "",
             "The second table gives the worst delay of the same edges from the trees' select pin S1, "
             "the output of the second driver inverter, which does not charge a tree for the load "
             "on its select lines.",
             "",
             *_corner_table(results, corners, "delay", "ps", 1e12, lambda value: value.pin),
             "",
             "The third table gives the least and greatest time of the two driver inverters of S1, "
             "from the select input to the select pin, over the same edges.",
             "",
             *_table(["tree", *[f"{corner} (ps)" for corner in corners]],
                     [[name, *[_span(results[corner, "delay"][name].driver) for corner in corners]]
                      for name in TREES]),
             "",
             "2. Energy",
             "---------",
             "",
             f"The table gives the energy per vector of the measured supply over {vectors_count} "
             f"select vectors at 100 MHz (seed {SELECT_SEED}), with the data inputs holding the pattern "
             f"of seed {DATA_SEED}, each sequence run in {chunks} chunks at a maximum step of "
             f"{ENERGY_STEP_NS * 1000:g} ps.",
             "",
             *_corner_table(results, corners, "energy", "fJ", 1e15),
             "",
             "3. Time step",
             "------------",
             "",
             f"The energy of the mixed and kitmux4 trees over the first {STEP_CHECK_VECTORS} vectors at tt "
             f"was run again at a quarter of the maximum step and with ngspice's truncation tolerance "
             f"trtol at {STEP_CHECK_TRTOL:g} in place of its default 7, and must agree within "
             f"{STEP_CHECK_LIMIT:.0%}. The delays at tt were run again at a quarter of their step.",
             "",
             *_table(["figure", "at the step", f"at a quarter step, trtol {STEP_CHECK_TRTOL:g} for energy",
                      "change (%)"],
                     [[f"energy, {name} (fJ)", f"{results['step', 'energy'][name] * 1e15:.2f}",
                       f"{results['quarter', 'energy'][name] * 1e15:.2f}",
                       f"{100 * (results['step', 'energy'][name] / results['quarter', 'energy'][name] - 1):+.2f}"]
                      for name in ("mixed", "kitmux4")]
                     + [[f"delay, {name} (ps)", f"{results['tt', 'delay'][name].delay * 1e12:.2f}",
                         f"{results['step', 'delay'][name].delay * 1e12:.2f}",
                         f"{100 * (results['tt', 'delay'][name].delay / results['step', 'delay'][name].delay - 1):+.2f}"]
                        for name in TREES]),
             ""]
    return "\n".join(lines)


def _corner_table(results, corners, kind, unit, scale, figure=lambda value: value):
    """Each tree's figure at every corner, and mixed over it."""
    def value(corner, name):
        return figure(results[corner, kind][name])

    header = ["tree", *[f"{corner} ({unit})" for corner in corners],
              *[f"mixed over tree, {corner}" for corner in corners]]
    rows = [[name, *[f"{value(corner, name) * scale:.1f}" for corner in corners],
             *[f"{value(corner, 'mixed') / value(corner, name):.3f}" for corner in corners]]
            for name in TREES]
    return _table(header, rows)


def _span(driver):
    least, greatest = driver
    return f"{least * 1e12:.1f} to {greatest * 1e12:.1f}"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whittle.tree64")
    parser.add_argument("bench", choices=("delay", "energy", "full"))
    parser.add_argument("--trees", default=None, help="comma-separated trees (default: the bench's)")
    parser.add_argument("--corner", default="tt", help="corner outside signoff")
    parser.add_argument("--netlist", default=None, help="netlist of every tree cell (default: build/extracted)")
    parser.add_argument("--out", default="build/tree64", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--vectors", type=int, default=VECTORS)
    parser.add_argument("--chunks", type=int, default=ENERGY_CHUNKS)
    parser.add_argument("--report", default="doc/tree64.rst")
    parser.add_argument("--from-logs", action="store_true", help="full: write the report from an earlier run")
    arguments = parser.parse_args(argv)

    default = list(TREES) if arguments.bench != "energy" else ["mixed", "kitmux4"]
    names = arguments.trees.split(",") if arguments.trees else default
    try:
        unknown = [name for name in names if name not in TREES]
        if unknown:
            raise BenchError(f"no tree {', '.join(unknown)}; the trees are {', '.join(TREES)}")
        if arguments.vectors < 1 or arguments.jobs < 1:
            raise BenchError("vectors and jobs must be at least 1")
        if arguments.bench == "full":
            full(Path(arguments.out), arguments.jobs, arguments.chunks, arguments.vectors, Path(arguments.report),
                 arguments.from_logs)
            print(f"tree64: wrote {arguments.report}")
            return 0
        where = corner_setting(os.environ.get("SIGNOFF_CORNER") or arguments.corner,
                               os.environ.get("SIGNOFF_NETLIST") or arguments.netlist,
                               os.environ.get("SIGNOFF_DIR") or arguments.out)
        if arguments.bench == "delay":
            plan = plan_delays(where, names)
            execute([plan], arguments.jobs)
            found = finish(plan)
            for name, value in found.items():
                print(f"delay_{name}_ps = {value.delay * 1e12:.2f}")
            for name, value in found.items():
                print(f"pin_delay_{name}_ps = {value.pin * 1e12:.2f}")
            figures = {name: value.delay for name, value in found.items()}
            for name, value in ratios(figures, "delay").items():
                print(f"{name} = {value:.4f}")
        else:
            data = data_pattern()
            plan = plan_energies(where, names, select_vectors(arguments.vectors), data, arguments.chunks)
            execute([plan], arguments.jobs)
            figures = finish(plan, data)
            for name, value in figures.items():
                print(f"energy_{name}_fj = {value * 1e15:.3f}")
            if "kitmux4" in figures and "mixed" in figures:
                print(f"mixed_over_kitmux4_energy = {figures['mixed'] / figures['kitmux4']:.4f}")
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"tree64: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
