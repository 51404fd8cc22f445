# ---------------------------------------------------------------------------
# crosscheck.py
# OpenSTA against ngspice on the mixed tree's S1 path
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from whittle import spice

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().with_suffix(".tcl")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBERTY = (PDK_ROOT / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
LIBRARY_LIBERTY = ROOT / "lib" / "whittle_tt_1p20V_25C.lib"
BLOCK = ROOT / "build" / "block"

# Nets of block/mux64, library nets kept by name through the flow
TOP        = "mux64"
SELECT     = "sel[1]"
COMPLEMENT = "sel_n[1]"
OUTPUT     = "tree_y"
CORNER     = "tt"
SEGMENT    = "wt_tgseg8i_1"

# Transient schedule
WINDOW  = 2.5e-9                       # s, one select or data change each
EDGE    = 50e-12                       # s, full ramp of a held net's change
STEP    = 5e-12                        # s, largest time step
SETTLED = 0.02                         # share of VDD from the rail at each change
OPTIONS = "method=gear"

# The register's clock is held low, so its master latch is open and D
# sees the load it has while it is sampled
HELD_PINS = {"CLK": 0, "RESET_B": 1}

# Both data patterns on the routed segment's A0 and A1
PATTERNS = ((0, 1), (1, 0))
EDGES = ("rise", "fall")


class CrosscheckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Liberty thresholds
# ---------------------------------------------------------------------------

def thresholds(path):
    """Slew thresholds of a Liberty file as a share of VDD, by edge."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"no Liberty {path}")
    head = path.read_text(errors="replace")[:20000]
    found = {}
    for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library"):
        match = re.search(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", head, re.M)
        if match is None:
            raise CrosscheckError(f"{path} gives no {name}")
        found[name] = float(match.group(1))
    # A derate other than 1 puts the table slews on other thresholds
    if found["slew_derate_from_library"] != 1:
        raise CrosscheckError(f"{path} has slew_derate_from_library "
                              f"{found['slew_derate_from_library']:g}, the ramp assumes 1")
    result = {}
    for edge in EDGES:
        low = found[f"slew_lower_threshold_pct_{edge}"] / 100
        high = found[f"slew_upper_threshold_pct_{edge}"] / 100
        if not 0 <= low < high <= 1:
            raise CrosscheckError(f"{path} has {edge} slew thresholds {low:g} and {high:g}")
        result[edge] = (low, high)
    return result


def ramp(slew, threshold):
    """Full ramp time of an ideal source with the slew between the thresholds."""
    low, high = threshold
    return slew / (high - low)


# ---------------------------------------------------------------------------
# STA records
# ---------------------------------------------------------------------------

@dataclass
class Point:
    edge:    str                       # rise, fall
    arrival: float                     # s
    pin:     str                       # instance/pin
    net:     str


@dataclass
class TimingPath:
    edge:   str                        # at the register's D
    points: list

    def index(self, pin):
        for k, point in enumerate(self.points):
            if point.pin == pin:
                return k
        raise CrosscheckError(f"the STA path to a {self.edge} at D does not pass {pin}")


@dataclass
class Timing:
    through:  str = ""                 # buffer's A pin
    start:    str = ""                 # its net
    data:     str = ""                 # register's D pin
    slews:    dict = field(default_factory=dict)       # edge at A: s
    cells:    dict = field(default_factory=dict)       # instance: cell
    pins:     dict = field(default_factory=dict)       # instance: {pin: (direction, net)}
    paths:    dict = field(default_factory=dict)       # edge at D: TimingPath
    loads:    dict = field(default_factory=dict)       # net: (pin F, wire F)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CrosscheckError(f"{what} {text!r} is no number") from None
    if not math.isfinite(value):
        raise CrosscheckError(f"{what} is {text}")
    return value


def read_records(text):
    """The records that crosscheck.tcl writes, every line understood."""
    timing = Timing()
    points = {edge: [] for edge in EDGES}
    ended = False
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if ended:
            raise CrosscheckError(f"STA record {count} follows the end: {line!r}")
        if not words:
            raise CrosscheckError(f"STA record {count} is empty")
        kind, size = words[0], len(words)
        if kind == "through" and size == 3:
            timing.through, timing.start = words[1:]
        elif kind == "data" and size == 3:
            timing.data = words[1]
        elif kind == "slew" and size == 3 and words[1] in EDGES:
            timing.slews[words[1]] = number(words[2], f"slew at A, {words[1]}")
        elif kind == "pin" and size == 6 and words[4] in ("input", "output"):
            instance, cell, pin, direction, net = words[1:]
            if timing.cells.setdefault(instance, cell) != cell:
                raise CrosscheckError(f"STA record {count} gives {instance} a second cell")
            timing.pins.setdefault(instance, {})[pin] = (direction, net)
        elif kind == "point" and size == 6 and words[1] in EDGES and words[2] in EDGES:
            points[words[1]].append(Point(words[2], number(words[3], f"arrival at {words[4]}"),
                                          words[4], words[5]))
        elif kind == "load" and size == 4:
            timing.loads[words[1]] = (number(words[2], f"pin load of {words[1]}"),
                                      number(words[3], f"wire load of {words[1]}"))
        elif kind == "end" and size == 1:
            ended = True
        else:
            raise CrosscheckError(f"STA record {count} is not understood: {line!r}")

    if not ended:
        raise CrosscheckError("the STA records stop before their end")
    missing = [name for name, value in (("through", timing.through), ("data", timing.data))
               if not value]
    missing += [f"slew {edge}" for edge in EDGES if edge not in timing.slews]
    missing += [f"path {edge}" for edge in EDGES if not points[edge]]
    if missing:
        raise CrosscheckError(f"the STA records have no {', '.join(missing)}")
    for edge in EDGES:
        timing.paths[edge] = TimingPath(edge, points[edge])
    return timing


def run_sta(liberty, netlist, spef, sdc, folder):
    """OpenSTA on the routed block, its records and log in folder."""
    if shutil.which("sta") is None:
        raise CrosscheckError("sta (OpenSTA) is not on PATH")
    for path in [*liberty, netlist, spef, sdc]:
        if not Path(path).is_file():
            raise CrosscheckError(f"no {Path(path).name} at {path}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "sta.txt"
    records.unlink(missing_ok=True)
    environ = dict(os.environ,
                   CROSSCHECK_LIBERTY=" ".join(str(Path(p).resolve()) for p in liberty),
                   CROSSCHECK_NETLIST=str(Path(netlist).resolve()),
                   CROSSCHECK_TOP=TOP,
                   CROSSCHECK_SPEF=str(Path(spef).resolve()),
                   CROSSCHECK_SDC=str(Path(sdc).resolve()),
                   CROSSCHECK_SELECT=SELECT,
                   CROSSCHECK_COMPLEMENT=COMPLEMENT,
                   CROSSCHECK_OUTPUT=OUTPUT,
                   CROSSCHECK_RECORDS=str(records))
    log = folder / "sta.log"
    with log.open("w") as stream:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                cwd=folder, env=environ, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT).returncode

    # OpenSTA prints nothing on a clean run, so any line is a warning or error
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if status != 0 or lines:
        reason = lines[0] if lines else "no message"
        raise CrosscheckError(f"sta exited {status}: {reason} ({log})")
    if not records.is_file():
        raise CrosscheckError(f"sta wrote no records ({log})")
    return read_records(records.read_text())


# ---------------------------------------------------------------------------
# Path
# ---------------------------------------------------------------------------

@dataclass
class Route:
    edge:      str                     # at D
    delay:     float                   # s, STA, D less A
    start:     str                     # edge at A
    segment:   str                     # first-group instance on the path
    index:     int                     # its input of the last segment, A0 to A7
    pins:      list                    # path pins from A to D


def route(timing, edge):
    """The STA path to one edge at D, from the buffer's A on."""
    path = timing.paths[edge]
    first, last = path.index(timing.through), path.index(timing.data)
    points = path.points[first:last + 1]

    # A, S or S_N, the segment's S0 or S0_N and Y, the last segment's A and Y, D
    pins = [point.pin.rsplit("/", 1) for point in points]
    nets = [point.net for point in points]
    shape = (len(points) == 7
             and nets[1] == nets[2] and nets[1] in (SELECT, COMPLEMENT)
             and pins[2][0] == pins[3][0] and nets[3] == nets[4]
             and re.fullmatch(r"A[0-7]", pins[4][1]) is not None
             and pins[4][0] == pins[5][0] and nets[5] == nets[6] == OUTPUT)
    if not shape:
        raise CrosscheckError(f"the STA path to a {edge} at D is not A, select net, first "
                              f"segment, last segment, D: {' '.join(p.pin for p in points)}")
    if points[-1].edge != edge:
        raise CrosscheckError(f"the STA path to a {edge} at D ends in a {points[-1].edge}")
    return Route(edge, points[-1].arrival - points[0].arrival, points[0].edge, pins[2][0],
                 int(pins[4][1][1]), [point.pin for point in points])


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT",
          "*L_UNIT", "*NAME_MAP", "*PORTS")
UNITS = {"C": {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9},
         "R": {"OHM": 1.0, "KOHM": 1e3}}


@dataclass
class Parasitics:
    net:       str
    total:     float                   # F, the D_NET figure
    pins:      dict = field(default_factory=dict)      # node: (instance, pin)
    nodes:     set = field(default_factory=set)        # every node of the net
    ground:    dict = field(default_factory=dict)      # node: F, coupling grounded
    resistors: list = field(default_factory=list)      # (node, node, ohm)

    @property
    def capacitance(self):
        return sum(self.ground.values())


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path, nets):
    """RC networks of the named nets, each coupling capacitor to ground."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"no SPEF {path}")
    lines = path.read_text(errors="replace").splitlines()

    header, names, section, k = {}, {}, "", 0
    while k < len(lines) and not lines[k].startswith("*D_NET"):
        words = lines[k].split()
        if not words:
            pass
        elif words[0] in HEADER:
            header[words[0]] = words[1:]
            section = words[0]
        elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = unescape(words[1])
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            pass
        else:
            raise CrosscheckError(f"{path} line {k + 1} is not understood: {lines[k]!r}")
        k += 1
    if header.get("*DIVIDER") != ["/"] or header.get("*DELIMITER") != [":"]:
        raise CrosscheckError(f"{path} has no *DIVIDER / and *DELIMITER : header")
    scale = {}
    for kind in ("C", "R"):
        unit = header.get(f"*{kind}_UNIT", [])
        if len(unit) != 2 or unit[1].upper() not in UNITS[kind]:
            raise CrosscheckError(f"{path} has no {kind} unit that is understood: {unit}")
        scale[kind] = number(unit[0], f"{kind} unit") * UNITS[kind][unit[1].upper()]
    if not names:
        raise CrosscheckError(f"{path} has no name map")
    found = {}
    while k < len(lines):
        words = lines[k].split()
        if not words or words[0] != "*D_NET":
            if words:
                raise CrosscheckError(f"{path} line {k + 1} is outside a net: {lines[k]!r}")
            k += 1
            continue
        end = next((m for m in range(k + 1, len(lines))
                    if lines[m].startswith(("*END", "*D_NET"))), None)
        if end is None or not lines[end].startswith("*END") or len(words) != 3:
            raise CrosscheckError(f"{path} line {k + 1} opens a net that is not closed")
        name = names.get(words[1]) or unescape(words[1])
        if name in nets:
            if name in found:
                raise CrosscheckError(f"{path} line {k + 1} gives {name} a second time")
            found[name] = net_section(path, lines, k, end, name, words[1],
                                      number(words[2], f"total of {name}") * scale["C"],
                                      names, scale)
        k = end + 1

    missing = [net for net in nets if net not in found]
    if missing:
        raise CrosscheckError(f"{path} has no *D_NET of {' '.join(missing)}")
    return found


def net_section(path, lines, start, end, name, index, total, names, scale):
    result = Parasitics(name, total)
    section, coupled = None, []
    for k in range(start + 1, end):
        words = lines[k].split()
        where = f"{path} line {k + 1}"
        if not words:
            continue
        if words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif section == "*CONN" and words[0] in ("*I", "*P") and len(words) >= 3:
            node = words[1]
            if words[0] == "*I":
                instance, _, pin = node.partition(":")
                if not pin or instance not in names:
                    raise CrosscheckError(f"{where} names no instance pin: {lines[k]!r}")
                result.pins[node] = (names[instance], pin)
            result.nodes.add(node)
        elif section == "*CAP" and len(words) == 3:
            node = words[1]
            if not node.startswith(f"{index}:") and node not in result.nodes:
                raise CrosscheckError(f"{where} is a capacitor of another net: {lines[k]!r}")
            farad = number(words[2], where) * scale["C"]
            result.nodes.add(node)
            result.ground[node] = result.ground.get(node, 0.0) + farad
        elif section == "*CAP" and len(words) == 4:
            coupled.append((k, words))
        elif section == "*RES" and len(words) == 4:
            result.resistors.append((words[1], words[2], number(words[3], where) * scale["R"]))
        else:
            raise CrosscheckError(f"{where} is not understood: {lines[k]!r}")

    # A coupling capacitor goes to ground at its end on this net
    for k, words in coupled:
        ours = [node for node in words[1:3]
                if node.startswith(f"{index}:") or node in result.pins]
        if len(ours) != 1:
            raise CrosscheckError(f"{path} line {k + 1} couples {'no' if not ours else 'two'} "
                                  f"nodes of {name}: {lines[k]!r}")
        farad = number(words[3], f"{path} line {k + 1}") * scale["C"]
        result.nodes.add(ours[0])
        result.ground[ours[0]] = result.ground.get(ours[0], 0.0) + farad

    for a, b, ohm in result.resistors:
        for node in (a, b):
            if node.startswith(f"{index}:"):
                result.nodes.add(node)
        if a not in result.nodes or b not in result.nodes or ohm <= 0:
            raise CrosscheckError(f"{path}: a resistor of {name} joins {a} and {b} at {ohm:g} ohm, "
                                  f"not two nodes of the net")
    if not result.pins:
        raise CrosscheckError(f"{path}: {name} connects no pin")
    if abs(result.capacitance - total) > 1e-3 * total + 1e-18:
        raise CrosscheckError(f"{path}: the capacitors of {name} add up to "
                              f"{result.capacitance * 1e15:.4f} fF, its total is "
                              f"{total * 1e15:.4f} fF")
    if result.resistors:
        joined = reach(next(iter(result.pins)), result.resistors)
        apart = sorted(node for node in result.nodes if node not in joined)
        if apart:
            raise CrosscheckError(f"{path}: {name} leaves {' '.join(apart)} without a "
                                  f"resistor path")
    return result


def reach(first, resistors):
    found, frontier = {first}, [first]
    while frontier:
        node = frontier.pop()
        for a, b, _ in resistors:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in found:
                    found.add(there)
                    frontier.append(there)
    return found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def safe(name):
    return re.sub(r"[^A-Za-z0-9]", "_", name).lower()


@dataclass
class Event:
    start:   float                     # s
    index:   int                       # routed input of the last segment
    pattern: tuple                     # A0, A1 of the routed first-group segment
    select:  str                       # edge at A, empty for a data or routing change

    @property
    def output(self):
        """Edge at D, Y = A1 after a rising select and A0 after a falling one."""
        if not self.select:
            return ""
        after = self.pattern[1] if self.select == "rise" else self.pattern[0]
        return "rise" if after else "fall"


def schedule(indices):
    """Both select edges under both patterns, for each routed input in turn."""
    events, start = [], 0.0
    for index in indices:
        for pattern in PATTERNS:
            # The data or routing changes while A is low, and settles first
            events.append(Event(start, index, pattern, ""))
            events.append(Event(start + WINDOW, index, pattern, "rise"))
            events.append(Event(start + 2 * WINDOW, index, pattern, "fall"))
            start += 3 * WINDOW
    return events


def roles(timing, routes):
    """Instances of the deck by their part in the tree."""
    first = sorted(instance for instance, pins in timing.pins.items()
                   if pins.get("S0", ("", ""))[1] == SELECT)
    last = [instance for instance, pins in timing.pins.items()
            if pins.get("Y", ("", ""))[1] == OUTPUT]
    register = [instance for instance, pins in timing.pins.items()
                if ("input", OUTPUT) in pins.values()]
    buffer = timing.through.split("/")[0]
    if len(last) != 1 or len(register) != 1:
        raise CrosscheckError(f"{OUTPUT} has {len(last)} segment drivers and {len(register)} "
                              f"loads in the STA records, not one of each")
    if buffer not in timing.pins:
        raise CrosscheckError(f"the STA records give no pins of {buffer}")
    for name in first + last:
        if timing.cells[name] != SEGMENT:
            raise CrosscheckError(f"{name} is a {timing.cells[name]}, not a {SEGMENT}")
    for name in first:
        if timing.pins[name].get("S0_N", ("", ""))[1] != COMPLEMENT:
            raise CrosscheckError(f"{name} has S0 on {SELECT} and S0_N off {COMPLEMENT}")
    for item in routes.values():
        if routed(timing, first, last[0], item.index) != item.segment:
            raise CrosscheckError(f"the path to a {item.edge} at D passes {item.segment}, which "
                                  f"does not drive A{item.index} of {last[0]}")
    return buffer, first, last[0], register[0]


def routed(timing, first, last, index):
    """The first-group segment that drives one input of the last."""
    net = timing.pins[last].get(f"A{index}", ("", "-"))[1]
    drivers = [name for name in first if timing.pins[name].get("Y", ("", ""))[1] == net]
    return drivers[0] if len(drivers) == 1 else ""


def levels(timing, routes, event):
    """Level of every net that an ideal source drives, after one event."""
    _, first, last, register = roles(timing, routes)
    segment = routed(timing, first, last, event.index)
    wanted = {}

    def want(instance, pin, level):
        direction, net = timing.pins[instance].get(pin, ("", ""))
        if direction != "input" or net == "-":
            raise CrosscheckError(f"{instance} has no connected input {pin}")
        if wanted.setdefault(net, level) != level:
            raise CrosscheckError(f"net {net} is held at both 0 and 1")

    # A0 or A1 of the routed segment, by S0 alone
    for instance in first:
        for pin, level in (("S1", 0), ("S1_N", 1), ("S2", 0), ("S2_N", 1)):
            want(instance, pin, level)
        for k in range(8):
            want(instance, f"A{k}", event.pattern[k] if instance == segment and k < 2 else 0)
    for k, pin in enumerate(("S0", "S1", "S2")):
        bit = event.index >> k & 1
        want(last, pin, bit)
        want(last, f"{pin}_N", 1 - bit)
    for pin, level in HELD_PINS.items():
        want(register, pin, level)
    wanted[timing.start] = 1 if event.select == "rise" else 0
    return wanted


def deck(timing, routes, parasitics, netlists, corner, models, ramps):
    """The routed path at one corner, with its events and the nodes to read."""
    buffer, first, last, register = roles(timing, routes)
    instances = [buffer, *first, last, register]
    vdd = corner.vdd

    # Nodes, one per pin on a net with parasitics
    pin_nodes, used = {}, {}

    def name(node, owner):
        if used.setdefault(node, owner) != owner:
            raise CrosscheckError(f"{owner} and {used[node]} both map to node {node}")
        return node

    for net, network in parasitics.items():
        for instance, pin in network.pins.values():
            pin_nodes[(instance, pin)] = name(f"p_{safe(instance)}_{safe(pin)}",
                                              f"{instance}/{pin}")

    def spef_node(net, node):
        network = parasitics[net]
        if node in network.pins:
            return pin_nodes[network.pins[node]]
        return name(f"w_{safe(net)}_{safe(node.partition(':')[2])}", f"{net} {node}")

    probes = {SELECT: "vprobe_select", COMPLEMENT: "vprobe_complement"}
    lines = [f"crosscheck of {TOP} at {corner.name}",
             *spice.header(corner, models),
             f".option {OPTIONS}"]
    for cell in sorted({timing.cells[i] for i in instances}):
        lines.append(f".include {Path(netlists[cell][0]).resolve()}")
    lines += ["", f"vvdd vdd 0 {vdd:g}"]

    driven = set()
    for instance in instances:
        cell, pins = timing.cells[instance], timing.pins[instance]
        nodes = []
        for port in netlists[cell][1]:
            if port in ("VDD", "VSS"):
                nodes.append("vdd" if port == "VDD" else "0")
                continue
            if port not in pins:
                raise CrosscheckError(f"port {port} of {cell} is not a pin of {instance} "
                                      f"in the routed netlist")
            direction, net = pins[port]
            if direction == "output":
                driven.add(net)
            if net == "-":
                node = name(f"u_{safe(instance)}_{safe(port)}", f"{instance}/{port}")
            elif net in parasitics:
                if (instance, port) not in pin_nodes:
                    raise CrosscheckError(f"{instance}/{port} on {net} has no node in the SPEF")
                node = pin_nodes[(instance, port)]
                if net in probes and direction == "output":
                    lines.append(f"{probes[net]} q_{safe(net)} {node} 0")
                    node = name(f"q_{safe(net)}", f"{net} probe")
            else:
                node = name(f"n_{safe(net)}", net)
            nodes.append(node)
        lines.append(f"x{safe(instance)} {' '.join(nodes)} {cell}")

    # Wiring
    lines.append("")
    for net, network in parasitics.items():
        if network.resistors:
            for k, (a, b, ohm) in enumerate(network.resistors):
                lines.append(f"r{safe(net)}_{k} {spef_node(net, a)} {spef_node(net, b)} {ohm:.6g}")
            grounded = network.ground.items()
        else:
            # Without resistors the net is one node, its pins joined by 1 mohm
            first_pin = next(iter(network.pins))
            for node in network.pins:
                if node != first_pin:
                    lines.append(f"r{safe(net)}_{safe(node)} {spef_node(net, first_pin)} "
                                 f"{spef_node(net, node)} 1m")
            grounded = [(first_pin, network.capacitance)]
        for k, (node, farad) in enumerate(grounded):
            if farad > 0:
                lines.append(f"c{safe(net)}_{k} {spef_node(net, node)} 0 {farad:.6g}")

    # Ideal sources, one PWL each
    events = schedule(sorted({item.index for item in routes.values()}))
    states = [(event, levels(timing, routes, event)) for event in events]
    sourced = set(states[0][1])
    for _, wanted in states:
        if set(wanted) != sourced:
            raise CrosscheckError("the held nets change between events")
    inputs = {net for instance in instances for direction, net in timing.pins[instance].values()
              if direction == "input" and net != "-"}
    floating = sorted(inputs - driven - sourced)
    if floating:
        raise CrosscheckError(f"nets {' '.join(floating)} have neither a driver nor a level")
    clash = sorted(driven & sourced)
    if clash:
        raise CrosscheckError(f"nets {' '.join(clash)} are driven and held at once")

    held = sorted(sourced & set(parasitics))
    if held:
        raise CrosscheckError(f"nets {' '.join(held)} have parasitics and an ideal source")

    lines.append("")
    for net in sorted(sourced):
        level = states[0][1][net]
        points = [(0.0, level * vdd)]
        for event, wanted in states:
            if wanted[net] != level:
                length = ramps[event.select] if net == timing.start else EDGE
                points += [(event.start, level * vdd), (event.start + length, wanted[net] * vdd)]
                level = wanted[net]
        if len(points) == 1:
            lines.append(f"v{safe(net)} n_{safe(net)} 0 {points[0][1]:g}")
        else:
            wave = " ".join(f"{at:.9g} {volts:g}" for at, volts in points)
            lines.append(f"v{safe(net)} n_{safe(net)} 0 pwl({wave})")

    # A, D and the current into each select net
    stop = events[-1].start + WINDOW
    instance, pin = timing.data.rsplit("/", 1)
    columns = [f"v(n_{safe(timing.start)})", f"v({pin_nodes[(instance, pin)]})",
               *(f"i({probes[net]})" for net in (SELECT, COMPLEMENT))]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP / 5:.6g} {stop:.6g} 0 {STEP:.6g}",
              f"wrdata crosscheck.txt {' '.join(columns)}",
              ".endc", ".end", ""]
    return "\n".join(lines), events, columns


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_waves(path, columns):
    """Time and the named vectors that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [w.lower() for w in rows[0][1:]] != [c.lower() for c in columns]:
        raise CrosscheckError(f"{path.name} does not head its columns {' '.join(columns)}")
    data = []
    for count, row in enumerate(rows[1:], 2):
        if len(row) != len(columns) + 1:
            raise CrosscheckError(f"{path.name} line {count} has {len(row)} values, "
                                  f"not {len(columns) + 1}")
        data.append([number(word, f"{path.name} line {count}") for word in row])
    if len(data) < 2 or any(b[0] < a[0] for a, b in zip(data, data[1:])):
        raise CrosscheckError(f"{path.name} has no rising time axis")
    return [row[0] for row in data], {c: [row[k + 1] for row in data]
                                      for k, c in enumerate(columns)}


def value_at(times, values, at):
    """Linear interpolation, at or inside the time axis."""
    if not times[0] <= at <= times[-1]:
        raise CrosscheckError(f"the transient has no value at {at * 1e9:.4g} ns")
    for k in range(1, len(times)):
        if times[k] >= at:
            t0, t1 = times[k - 1], times[k]
            if t1 == t0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (at - t0) / (t1 - t0)
    return values[-1]


def crossing(times, values, level, edge, begin, end):
    """First time in the window that values pass level in the edge's direction."""
    for k in range(1, len(times)):
        if times[k] <= begin or times[k - 1] >= end:
            continue
        a, b = values[k - 1], values[k]
        passed = (a < level <= b) if edge == "rise" else (a > level >= b)
        if passed:
            at = times[k - 1] + (times[k] - times[k - 1]) * (level - a) / (b - a)
            if begin <= at <= end:
                return at
    return None


def integral(times, values, begin, end):
    """Trapezoid rule over the window, the samples cut at its ends."""
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        a, b = max(t0, begin), min(t1, end)
        if b > a:
            slope = (values[k] - values[k - 1]) / (t1 - t0)
            va, vb = values[k - 1] + slope * (a - t0), values[k - 1] + slope * (b - t0)
            total += (b - a) * (va + vb) / 2
    return total


@dataclass
class Delay:
    edge:    str                       # at D
    select:  str                       # at A
    pattern: tuple
    index:   int
    delay:   float                     # s


def delays(times, waves, events, columns, vdd):
    """The 50% delay from A to D of every select event, each toggle checked."""
    a, d = waves[columns[0]], waves[columns[1]]
    half, band = vdd / 2, SETTLED * vdd
    found = []
    for event in events:
        if not event.select:
            continue
        end = event.start + WINDOW - 1e-12
        edge = event.output
        before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        level = value_at(times, d, event.start)
        final = value_at(times, d, end)
        label = (f"select {event.select} at {event.start * 1e9:.4g} ns, A0 A1 = "
                 f"{event.pattern[0]} {event.pattern[1]}, input A{event.index}")
        if abs(level - before) > band or abs(final - after) > band:
            raise CrosscheckError(f"D does not toggle on the {label}: {level:.4g} V before, "
                                  f"{final:.4g} V at the end, where a {edge} from {before:g} "
                                  f"to {after:g} V is due")
        at_a = crossing(times, a, half, event.select, event.start, end)
        at_d = crossing(times, d, half, edge, event.start, end)
        if at_a is None or at_d is None:
            raise CrosscheckError(f"no 50% crossing of {'A' if at_a is None else 'D'} "
                                  f"on the {label}")
        if at_d <= at_a:
            raise CrosscheckError(f"D crosses 50% before A on the {label}")
        found.append(Delay(edge, event.select, event.pattern, event.index, at_d - at_a))
    return found


def worst(found, routes):
    """Greatest delay to each edge at D, on the input that the edge's STA path routes."""
    result = {}
    for edge in EDGES:
        mine = [item for item in found if item.edge == edge and item.index == routes[edge].index]
        if not mine:
            raise CrosscheckError(f"no ngspice delay to a {edge} at D through input "
                                  f"A{routes[edge].index}")
        result[edge] = max(mine, key=lambda item: item.delay)
    return result


def charge(times, waves, events, column, vdd):
    """Charge over swing into a select net on the first rise and fall of A."""
    result = {}
    for event in events:
        if event.select and event.select not in result:
            q = integral(times, waves[column], event.start, event.start + WINDOW)
            result[event.select] = abs(q) / vdd
    return result


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

@dataclass
class Load:
    pins:    float                     # F, STA
    wire:    float                     # F, STA, within 0.5% of the SPEF's total
    charge:  dict                      # edge at A: F, ngspice charge over swing


@dataclass
class Result:
    routes:  dict                      # edge at D: Route
    ngspice: dict                      # edge at D: Delay
    loads:   dict                      # net: Load
    wiring:  list                      # nets with their SPEF RC network


def path_nets(timing, routes):
    """Nets of the paths after A, the select pair first."""
    nets = [SELECT, COMPLEMENT]
    for edge in EDGES:
        for point in timing.paths[edge].points:
            if point.pin in routes[edge].pins and point.net not in nets + [timing.start]:
                nets.append(point.net)
    return nets


def simulate(timing, routes, spef, extracted, threshold, folder, corner_name=CORNER):
    corners = spice.corners()
    if corner_name not in corners:
        raise CrosscheckError(f"the specification has no corner {corner_name}")
    corner = corners[corner_name]
    _, models, _ = spice.kit()

    nets = path_nets(timing, routes)
    parasitics = read_spef(spef, nets)
    for net in nets:
        if net not in timing.loads:
            raise CrosscheckError(f"the STA records give no load of {net}")
        pins, wire = timing.loads[net]
        if not abs(wire - parasitics[net].total) <= 5e-3 * parasitics[net].total + 1e-18:
            raise CrosscheckError(f"STA has {wire * 1e15:.4f} fF of wire on {net}, the SPEF "
                                  f"{parasitics[net].total * 1e15:.4f} fF")

    netlists = {}
    for cell in sorted(set(timing.cells.values())):
        path = Path(extracted) / f"{cell}.spice"
        try:
            netlists[cell] = (path, spice.read_ports(path, cell))
        except spice.SpiceError as error:
            raise CrosscheckError(f"{error}, which signoff extract signoff/whittle.toml "
                                  f"{cell} writes") from None

    ramps = {edge: ramp(timing.slews[edge], threshold[edge]) for edge in EDGES}
    text, events, columns = deck(timing, routes, parasitics, netlists, corner, models, ramps)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crosscheck.txt").unlink(missing_ok=True)
    try:
        spice.run(text, folder, "crosscheck")
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from None
    times, waves = read_waves(folder / "crosscheck.txt", columns)

    found = delays(times, waves, events, columns, corner.vdd)
    loads = {}
    for net, column in zip((SELECT, COMPLEMENT), columns[2:]):
        pins, wire = timing.loads[net]
        loads[net] = Load(pins, wire, charge(times, waves, events, column, corner.vdd))
    return Result(routes, worst(found, routes), loads, nets)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def difference(sta, ngspice):
    """STA less ngspice, in ps and in percent of ngspice."""
    return sta - ngspice, (sta - ngspice) / ngspice * 100


def report(result, slews, out=print):
    out(f"crosscheck: {TOP} at {CORNER}, A of the S1 select buffer to D of the y register")
    for edge in EDGES:
        item = result.routes[edge]
        out(f"  STA path to a {edge} at D: {' '.join(item.pins)}")
    out(f"  STA slew at A: {slews['rise'] * 1e12:.1f} ps rising, {slews['fall'] * 1e12:.1f} ps "
        f"falling, ngspice ramps from ideal sources")
    out(f"  wiring: SPEF RC networks of {', '.join(result.wiring)}, coupling capacitors "
        f"grounded")
    for net, load in result.loads.items():
        out(f"  {net}: STA pins {load.pins * 1e15:.2f} fF and wire {load.wire * 1e15:.2f} fF, "
            f"ngspice charge over swing {load.charge['rise'] * 1e15:.2f} fF with A rising, "
            f"{load.charge['fall'] * 1e15:.2f} fF with A falling")
    out("")
    out(f"{'Y edge':8} {'segment':10} {'STA (ps)':>9} {'ngspice (ps)':>13} "
        f"{'difference (ps)':>16} {'difference (%)':>15}")
    for edge in EDGES:
        sta, simulated = result.routes[edge].delay * 1e12, result.ngspice[edge].delay * 1e12
        ps, percent = difference(sta, simulated)
        out(f"{edge:8} {result.routes[edge].segment:10} {sta:9.1f} {simulated:13.1f} "
            f"{ps:16.1f} {percent:15.1f}")
    out("difference: STA less ngspice, in percent of ngspice")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.crosscheck")
    parser.add_argument("--netlist", default=str(BLOCK / "mux64.v"))
    parser.add_argument("--spef", default=str(BLOCK / "mux64.spef"))
    parser.add_argument("--sdc", default=str(BLOCK / "mux64.sdc"))
    parser.add_argument("--liberty", nargs="+", default=[str(KIT_LIBERTY), str(LIBRARY_LIBERTY)])
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default=str(ROOT / "build" / "crosscheck"))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        levels_found = [thresholds(path) for path in args.liberty]
        if any(found != levels_found[0] for found in levels_found):
            raise CrosscheckError("the Liberty files differ in their slew thresholds")
        timing = run_sta(args.liberty, args.netlist, args.spef, args.sdc, out)
        routes = {edge: route(timing, edge) for edge in EDGES}
        result = simulate(timing, routes, args.spef, args.extracted, levels_found[0], out)
    except CrosscheckError as error:
        print(f"crosscheck: error: {error}", file=sys.stderr)
        return 2
    report(result, timing.slews)
    return 0


if __name__ == "__main__":
    sys.exit(main())
