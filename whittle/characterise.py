# ---------------------------------------------------------------------------
# characterise.py
# Liberty of the central cells from their extracted netlists
# ---------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from whittle import liberty, spice
from whittle.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m whittle.characterise"
LIB_FILES = {"tt": "lib/whittle_tt_1p20V_25C.lib",
             "ss": "lib/whittle_ss_1p08V_125C.lib"}
KIT_LEF   = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIB   = "sg13g2_{corner}.lib"

# Kit grid, architecture section 5
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]        # ns, 20% to 80%
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]              # pF

PROBE_SLEW    = SLEWS[3]               # side states and pin capacitance
PROBE_LOAD    = LOADS[0]
FAST_SLEW     = SLEWS[0]               # side states, second probe
PASSIVE_SLEWS = [SLEWS[0], SLEWS[6]]
RAMP          = 0.6                    # share of a straight ramp between 20% and 80%
START         = 0.1                    # ns, first edge
SETTLE        = 8                      # time constants after each edge
SETTLED       = 0.02                   # share of VDD from the rail at each window's end
PASS_MAX_LOAD = 0.0234                 # pF, see doc/design_review.rst case 1
COVER_GAP     = 0.02                   # share by which a class's probe may pass the grids'
DRIVER        = "sg13g2_inv_1"         # drives the data pins for the select-arc margin
PASS_STEP     = 20e-12                 # s, greatest time step on the edges of a pass output

# Looser than signoff's own runs, so that both corners fit the time budget
OPTIONS = "noinit klu method={method} reltol=2e-3 chgtol=1e-16 trtol=0.5"


class CharacteriseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    functions: dict                    # output: Liberty expression of the true inputs
    pairs:     dict = field(default_factory=dict)      # true select: its complement
    passes:    tuple = ()              # outputs charged through TGs from the data inputs
    kohm:      float = 6.0             # output resistance for the settling time
    method:    str = "gear"            # ngspice integration
    tree:      tuple = ()              # selects of a mux tree, from the data side
    data:      tuple = ()              # data pins of the tree, in select order


def mux(selects, data, invert):
    terms = []
    for word, pin in enumerate(data):
        levels = [(name if word >> bit & 1 else f"!{name}") for bit, name in enumerate(selects)]
        terms.append(f"({'&'.join(reversed(levels))}&{pin})")
    body = "|".join(terms)
    return f"!({body})" if invert else body


DATA2 = ("A0", "A1")
DATA4 = tuple(f"A{k}" for k in range(4))
DATA8 = tuple(f"A{k}" for k in range(8))

# Trapezoidal integration needs fewer Newton iterations on wt_tgseg8i_1 for
# the same error, and rings at the bare TG output of wt_tgmux2_1.
DESIGNS = {
    "wt_tgmux2_1":  Design({"Y": mux(["S"], DATA2, False)}, tree=("S",), data=DATA2,
                           pairs={"S": "S_N"}, passes=("Y",), kohm=4.0),
    "wt_tmux2i_1":  Design({"Y": mux(["S"], DATA2, True)}, tree=("S",), data=DATA2,
                           pairs={"S": "S_N"}, kohm=6.0),
    "wt_tgseg8i_1": Design({"Y": mux(["S0", "S1", "S2"], DATA8, True)},
                           tree=("S0", "S1", "S2"), data=DATA8,
                           pairs={"S0": "S0_N", "S1": "S1_N", "S2": "S2_N"}, kohm=8.0,
                           method="trap"),
    "wt_selbuf_4":  Design({"S_N": "!A", "S": "A"}, kohm=3.0),
}

# Kit cells of architecture section 5, for comparison only
KIT_DESIGNS = {
    "sg13g2_inv_1":  Design({"Y": "!A"}, kohm=5.0),
    "sg13g2_mux2_1": Design({"X": mux(["S"], DATA2, False)}, tree=("S",), data=DATA2),
    "sg13g2_mux4_1": Design({"X": mux(["S0", "S1"], DATA4, False)}, tree=("S0", "S1"),
                            data=DATA4),
}


# ---------------------------------------------------------------------------
# Boolean functions
# ---------------------------------------------------------------------------

WORD = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|*+^()01])")


def expression(text):
    """A callable of a levels dict for a Liberty function string."""
    words, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = WORD.match(text, position)
        if match is None:
            raise CharacteriseError(f"function {text!r} has an unknown sign at {position}")
        words.append(match.group(1))
        position = match.end()

    def binary(operand, signs, combine):
        def parse(k):
            left, k = operand(k)
            while k < len(words) and words[k] in signs:
                right, k = operand(k + 1)
                left = (lambda a, b: lambda s: combine(a(s), b(s)))(left, right)
            return left, k
        return parse

    def parse_not(k):
        if k >= len(words):
            raise CharacteriseError(f"function {text!r} ends early")
        if words[k] == "!":
            inner, k = parse_not(k + 1)
            return (lambda a: lambda s: not a(s))(inner), k
        if words[k] == "(":
            inner, k = parse_or(k + 1)
            if k >= len(words) or words[k] != ")":
                raise CharacteriseError(f"function {text!r} has an open bracket")
            return inner, k + 1
        if words[k] in "01":
            return (lambda v: lambda s: v)(words[k] == "1"), k + 1
        if not words[k][0].isalpha() and words[k][0] != "_":
            raise CharacteriseError(f"function {text!r} has {words[k]!r} where a name belongs")
        return (lambda name: lambda s: bool(s[name]))(words[k]), k + 1

    parse_and = binary(parse_not, "&*", lambda a, b: a and b)
    parse_xor = binary(parse_and, "^", lambda a, b: a != b)
    parse_or = binary(parse_xor, "|+", lambda a, b: a or b)

    function, end = parse_or(0)
    if end != len(words):
        raise CharacteriseError(f"function {text!r} has {words[end]!r} left over")
    return function


def names(text):
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)))


# ---------------------------------------------------------------------------
# Arcs and side states
# ---------------------------------------------------------------------------

@dataclass
class Arc:
    output:  str
    pin:     str                       # a true input
    sense:   str                       # positive_unate, negative_unate
    when:    str                       # empty where the pin has one sense
    states:  list                      # one side state of each class, the pin low


def cover(minterms, variables):
    """Cubes, as dicts of fixed levels, that cover a set of states exactly."""
    width = len(variables)

    def key(state):
        return sum(state[v] << (width - 1 - k) for k, v in enumerate(variables))

    members = {key(state) for state in minterms}
    known = {}

    def inside(mask, value):
        if (mask, value) not in known:
            free = width - bin(mask).count("1")
            known[(mask, value)] = sum(1 for m in members if m & mask == value) == 1 << free
        return known[(mask, value)]

    # widen each state by every input that the set does not care about
    cubes = []
    for member in sorted(members):
        mask = (1 << width) - 1
        for bit in reversed(range(width)):
            trial = mask & ~(1 << bit)
            if inside(trial, member & trial):
                mask = trial
        cube = (mask, member & mask)
        if cube not in cubes:
            cubes.append(cube)

    # greedy cover, largest cubes first
    chosen, left = [], set(members)
    for mask, value in sorted(cubes, key=lambda cube: bin(cube[0]).count("1")):
        covered = {m for m in left if m & mask == value}
        if covered:
            chosen.append((mask, value))
            left -= covered
    return [{v: value >> (width - 1 - k) & 1 for k, v in enumerate(variables)
             if mask >> (width - 1 - k) & 1} for mask, value in chosen]


def cube_text(cube, variables):
    return "&".join(v if cube[v] else f"!{v}" for v in variables if v in cube)


def when_text(cubes, variables):
    if len(cubes) == 1:
        return cube_text(cubes[0], variables)
    return "|".join(f"({cube_text(cube, variables)})" for cube in cubes)


def representatives(cubes, variables):
    """Each cube with its free inputs low, and a lone cube with them high too."""
    states = []
    for cube in cubes:
        state = {v: cube.get(v, 0) for v in variables}
        if state not in states:
            states.append(state)
    if len(cubes) == 1:
        state = {v: cubes[0].get(v, 1) for v in variables}
        if state not in states:
            states.append(state)
    return states


def arcs(design, inputs):
    found = []
    for output, text in design.functions.items():
        function = expression(text)
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            senses = {"positive_unate": [], "negative_unate": []}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low, high = function(dict(state, **{pin: 0})), function(dict(state, **{pin: 1}))
                if low != high:
                    senses["positive_unate" if high else "negative_unate"].append(state)
            split = all(senses.values())
            for sense, states in senses.items():
                if not states:
                    continue
                cubes = sorted(cover(states, others), key=lambda c: cube_text(c, others))
                found.append(Arc(output, pin, sense, when_text(cubes, others) if split else "",
                                 classes(design, inputs, output, pin, sense)))
    return found


def near(design, pin, state):
    """Data inputs on an arc's path through the tree or next to it.

    The siblings of each level the arc passes are taken before and after a
    select edge, because the select moves the nodes above it as well."""
    tree, data = design.tree, design.data
    if pin in data:
        starts, levels = [data.index(pin)], range(len(tree))
    else:
        level = tree.index(pin)
        route = sum(state[name] << k for k, name in enumerate(tree) if name != pin)
        starts, levels = [route, route | 1 << level], range(level + 1, len(tree))
    found = {data[start] for start in starts}
    for start in starts:
        for level in levels:
            below = start & ((1 << level) - 1)
            found.add(data[((start >> level) ^ 1) << level | below])
    return found - {pin}


def classes(design, inputs, output, pin, sense):
    """One side state, the pin low, for each class of states that moves the output
    with the sense. States that differ only in inputs away from the path form one
    class, and in a cell without a tree every state is a class of its own."""
    function = expression(design.functions[output])
    others = [name for name in inputs if name != pin]
    rising = sense == "positive_unate"

    def moves(state):
        low, high = function(dict(state, **{pin: 0})), function(dict(state, **{pin: 1}))
        return low != high and high == rising

    if design.tree:
        selects = [name for name in design.tree if name != pin]
        candidates = []
        for levels in itertools.product((0, 1), repeat=len(selects)):
            routing = dict(zip(selects, levels))
            free = [name for name in others if name in near(design, pin, routing)]
            for values in itertools.product((0, 1), repeat=len(free)):
                candidates.append(dict({name: 0 for name in others}, **routing,
                                       **dict(zip(free, values))))
    else:
        candidates = [dict(zip(others, levels))
                      for levels in itertools.product((0, 1), repeat=len(others))]

    found = []
    for state in candidates:
        state = {name: state[name] if name != pin else 0 for name in inputs}
        if moves(state) and state not in found:
            found.append(state)
    return found


def quiet_states(design, inputs, pin):
    """Side states in which the pin moves no output, the pin low."""
    others = [name for name in inputs if name != pin]
    functions = [expression(text) for text in design.functions.values()]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if all(f(dict(state, **{pin: 0})) == f(dict(state, **{pin: 1})) for f in functions):
            states.append(state)
    if not states:
        return []
    cubes = sorted(cover(states, others), key=lambda c: cube_text(c, others))
    return [dict(state, **{pin: 0}) for state in representatives(cubes, others)]


def slowest(delays):
    """Index of the side state of the greatest rise plus fall delay, the first of equals."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    best = 0
    for index, (rise, fall) in enumerate(delays):
        if rise + fall > sum(delays[best]):
            best = index
    return best


def widen(figures, chosen):
    """The chosen classes, then on each edge the class of the greatest figure where it
    passes the chosen ones' by more than COVER_GAP, the first of equals."""
    if not figures:
        raise CharacteriseError("no side state to choose from")
    chosen = list(chosen)
    for edge in (0, 1):
        covered = max(figures[index][edge] for index in chosen)
        worst = max(range(len(figures)), key=lambda index: (figures[index][edge], -index))
        if figures[worst][edge] > covered * (1 + COVER_GAP):
            chosen.append(worst)
    return chosen


def cover_classes(points):
    """Classes to run a grid for, from the delays and slews of every class at each probe
    point: the class of the greatest delay sum at the first point, whose grid gives the
    energy, and at each point those that the delays and then the slews of either edge add."""
    if not points:
        raise CharacteriseError("no probe point to choose from")
    chosen = None
    for delays, slews in points:
        if len(delays) != len(slews) or len(delays) != len(points[0][0]):
            raise CharacteriseError("the probes give figures of different classes")
        chosen = widen(slews, widen(delays, chosen or [slowest(delays)]))
    return chosen


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

class Session:
    """One ngspice process driven through a pipe, one command batch at a time."""

    def __init__(self, deck, folder, name):
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not on PATH")
        pdk_root, _, spiceinit = spice.kit()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        environ = dict(os.environ, PDK_ROOT=pdk_root, PDK=spice.KIT, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        env=environ, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.count = 0
        self.closed = False
        self.send(["set num_threads=1"])

    def send(self, commands):
        """Output lines of a batch, which fails on any error line."""
        self.count += 1
        token = f"@@batch{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {token}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharacteriseError(f"ngspice stopped ({self.log.name})") from None

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == token:
                break
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise CharacteriseError(f"ngspice stopped ({self.log.name})")

        errors = [line.strip() for line in lines if re.search(r"\berror\b", line, re.I)]
        if errors:
            self.log.flush()
            raise CharacteriseError(f"ngspice: {errors[0]} ({self.log.name})")
        return lines

    def close(self):
        if self.closed:
            return
        self.closed = True
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


class Runner:
    """Runs of several decks shared out over a fixed number of workers.

    Each worker keeps one ngspice session of each deck it has run, so a
    cell's grid spreads over as many processes as there are workers, and
    each process loads the models once."""

    def __init__(self, workers):
        self.pool = ThreadPoolExecutor(max_workers=max(1, workers))
        self.local = threading.local()
        self.lock = threading.Lock()
        self.numbers = itertools.count()
        self.open = {}                 # deck key: its sessions
        self.seconds = {}              # (deck key, kind): seconds of runs
        self.failed = None

    def session(self, key, deck_text, folder, name):
        if not hasattr(self.local, "sessions"):
            self.local.sessions, self.local.number = {}, next(self.numbers)
        found = self.local.sessions.get(key)
        if found is None or found.closed:
            found = Session(deck_text, Path(folder) / f"worker{self.local.number}", name)
            self.local.sessions[key] = found
            with self.lock:
                self.open.setdefault(key, []).append(found)
        return found

    def task(self, key, deck_text, folder, name, kind, call):
        if self.failed is not None:
            raise CharacteriseError(f"stopped, because another run failed: {self.failed}")
        started = time.monotonic()
        try:
            result = call(self.session(key, deck_text, folder, name))
        except Exception as error:
            self.failed = self.failed or error
            raise
        with self.lock:
            self.seconds[(key, kind)] = (self.seconds.get((key, kind), 0.0)
                                         + time.monotonic() - started)
        return result

    def map(self, tasks):
        """Results of (key, deck, folder, name, kind, call) tasks in order; the first
        failure cancels the runs not started."""
        futures = [self.pool.submit(self.task, *task) for task in tasks]
        try:
            return [future.result() for future in futures]
        finally:
            for future in futures:
                future.cancel()

    def close(self, key):
        with self.lock:
            sessions = self.open.pop(key, [])
        for session in sessions:
            session.close()

    def shutdown(self):
        self.pool.shutdown(wait=True, cancel_futures=True)
        for key in list(self.open):
            self.close(key)


def values(lines, tag, count):
    """The numbers of the one output line that starts with tag."""
    found = [line.split()[1:] for line in lines if line.split()[:1] == [tag]]
    if len(found) != 1 or len(found[0]) != count:
        raise CharacteriseError(f"no line {tag} of {count} numbers in the ngspice output")
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        raise CharacteriseError(f"line {tag} holds a word that is no number: "
                                f"{' '.join(found[0])}") from None


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def node(pin):
    return pin.lower()


def deck(cell, netlist, ports, inputs, outputs, corner, models, method="gear"):
    lines = [f"characterisation of {cell} at {corner.name}",
             *spice.header(corner, models),
             f".option {OPTIONS.format(method=method)}",
             f".include {Path(netlist).resolve()}",
             f"x{cell} {' '.join(node(p) for p in ports)} {cell}",
             f"vvdd {node('VDD')} 0 {corner.vdd:g}",
             f"vvss {node('VSS')} 0 0"]
    for pin in inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    for pin in outputs:
        lines.append(f"c{node(pin)} {node(pin)} 0 {PROBE_LOAD}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def margin_deck(cell, netlist, ports, inputs, outputs, data, corner, models, driver):
    """The cell with the driver inverter between each data source and its pin."""
    try:
        driver_ports = spice.read_ports(driver, DRIVER)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    if sorted(driver_ports) != ["A", "VDD", "VSS", "Y"]:
        raise CharacteriseError(f"{driver} has ports {' '.join(driver_ports)}, not A Y VDD VSS")
    lines = deck(cell, netlist, ports, inputs, outputs, corner, models).splitlines()[:-1]
    lines[0] = f"select-arc margin of {cell} at {corner.name}"
    lines.insert(4, f".include {Path(driver).resolve()}")
    for pin in data:
        source = next(k for k, line in enumerate(lines) if line.startswith(f"v{node(pin)} "))
        lines[source] = f"v{node(pin)} {node(pin)}_driver 0 pwl(0 0 1 0)"
        connect = {"A": f"{node(pin)}_driver", "Y": node(pin), "VDD": node("VDD"), "VSS": node("VSS")}
        lines.append(f"x{DRIVER}_{node(pin)} {' '.join(connect[p] for p in driver_ports)} {DRIVER}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def level_wave(level, vdd):
    return f"[ 0 {level * vdd:g} 1 {level * vdd:g} ]"


def edge_wave(rising, start, ramp, back, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return (f"[ 0 {low:g} {start:.6g} {low:g} {start + ramp:.6g} {high:g} "
            f"{back:.6g} {high:g} {back + ramp:.6g} {low:g} ]")


@dataclass
class Edge:
    """One transient: the pin rises and falls once, its complement the other way."""
    pin:    str
    state:  dict                       # every true input, the pin low
    slew:   float                      # ns
    loads:  dict                       # output: pF
    output: str = ""                   # measured output, empty for a quiet edge
    sense:  str = ""


def edge_commands(edge, design, inputs, corner, kohm, tag, inverted=()):
    vdd = corner.vdd
    ramp = edge.slew / RAMP * 1e-9
    load = max(edge.loads.values()) * 1e-12
    settle = SETTLE * kohm * 1e3 * (load + 10e-15) + 0.3e-9
    start = START * 1e-9
    back = start + ramp + settle
    stop = back + ramp + settle

    complements = {design.pairs[pin]: pin for pin in design.pairs}
    commands = []
    for pin in inputs:
        if pin == edge.pin:
            commands.append(f"alter @v{node(pin)}[pwl] = {edge_wave(True, start, ramp, back, vdd)}")
        elif complements.get(pin) == edge.pin:
            commands.append(f"alter @v{node(pin)}[pwl] = {edge_wave(False, start, ramp, back, vdd)}")
        else:
            true = complements.get(pin, pin)
            level = edge.state[true] if pin == true else 1 - edge.state[true]
            if pin in inverted:
                level = 1 - level
            commands.append(f"alter @v{node(pin)}[pwl] = {level_wave(level, vdd)}")
    for pin, value in edge.loads.items():
        commands.append(f"alter c{node(pin)} = {value * 1e-12:.6g}")

    # Edges of a pass output step at most PASS_STEP. A bare TG output follows
    # a slow ramp so smoothly that the truncation control takes steps of a
    # tenth of the run, and a delay measured between them fell up to 9% short.
    limit = stop / 10
    if edge.output in design.passes:
        limit = min(limit, PASS_STEP)
    commands.append(f"tran {stop / 500:.6g} {stop:.6g} 0 {limit:.6g}")

    p = node(edge.pin)
    names = []

    def measure(name, text):
        commands.append(f"meas tran {name} {text}")
        names.append(name)

    if edge.output:
        y = node(edge.output)
        first = "rise" if edge.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
        for k, (edge_in, edge_out, at) in enumerate([("rise", first, start), ("fall", second, back)], 1):
            begin, end = (low, high) if edge_out == "rise" else (high, low)
            measure(f"d{k}", f"trig v({p}) val={mid:g} td={at:.6g} {edge_in}=1 "
                             f"targ v({y}) val={mid:g} td={at:.6g} {edge_out}=1")
            measure(f"t{k}", f"trig v({y}) val={begin:g} td={at:.6g} {edge_out}=1 "
                             f"targ v({y}) val={end:g} td={at:.6g} {edge_out}=1")
        measure("y1", f"find v({y}) at={back - 1e-12:.6g}")
        measure("y2", f"find v({y}) at={stop - 1e-12:.6g}")
    windows = [(start, back), (back, stop)]
    for k, (a, b) in enumerate(windows, 1):
        measure(f"e{k}", f"integ i(vvdd) from={a:.6g} to={b:.6g}")
        measure(f"k{k}", f"find i(vvdd) at={b - 1e-12:.6g}")
        measure(f"q{k}", f"integ i(v{p}) from={a:.6g} to={b:.6g}")
        if edge.pin in design.pairs:
            measure(f"c{k}", f"integ i(v{node(design.pairs[edge.pin])}) from={a:.6g} to={b:.6g}")
    commands.append(f"echo {tag} " + " ".join(f"$&{name}" for name in names))
    commands.append("destroy all")
    return commands, names, [b - a for a, b in windows]


@dataclass
class EdgeResult:
    delay:    list = field(default_factory=list)       # ns, first and second edge
    slew:     list = field(default_factory=list)       # ns
    energy:   list = field(default_factory=list)       # pJ from the supplies, less leakage
    pin:      list = field(default_factory=list)       # pF, rise and fall charge over swing
    partner:  list = field(default_factory=list)       # pF, the complement's rise and fall


def edge_result(edge, numbers, names, windows, design, corner, passes):
    vdd = corner.vdd
    got = dict(zip(names, numbers))
    result = EdgeResult()
    if edge.output:
        first_rises = edge.sense == "positive_unate"
        rails = [vdd if first_rises else 0.0, 0.0 if first_rises else vdd]
        for k, rail in enumerate(rails, 1):
            if abs(got[f"y{k}"] - rail) > SETTLED * vdd:
                raise CharacteriseError(f"{edge.output} is at {got[f'y{k}']:.4g} V, not settled "
                                        f"to {rail:g} V, after edge {k} of {edge.pin}")
        result.delay = [got["d1"] * 1e9, got["d2"] * 1e9]
        result.slew = [got["t1"] * 1e9, got["t2"] * 1e9]
        if min(result.delay + result.slew) <= 0:
            raise CharacteriseError(f"{edge.pin} to {edge.output} measures a delay or slew "
                                    f"that is not positive")

    for k in (1, 2):
        energy = -vdd * got[f"e{k}"] + vdd * got[f"k{k}"] * windows[k - 1]
        # the supply's charge into the load is no internal energy
        if edge.output and edge.output not in passes:
            rises = (k == 1) == (edge.sense == "positive_unate")
            if rises:
                energy -= edge.loads[edge.output] * 1e-12 * vdd ** 2
        result.energy.append(energy * 1e12)
    result.pin = [-got["q1"] / vdd * 1e12, got["q2"] / vdd * 1e12]
    if edge.pin in design.pairs:
        result.partner = [-got["c2"] / vdd * 1e12, got["c1"] / vdd * 1e12]
    return result


# ---------------------------------------------------------------------------
# Characterisation of one cell at one corner
# ---------------------------------------------------------------------------

def lef_area(path, cell):
    """Area of a cell's SIZE in a LEF of one or of many macros."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no LEF {path}")
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text(), re.M | re.S)
    if block is None:
        raise CharacteriseError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.M)
    if size is None:
        raise CharacteriseError(f"{path} has no SIZE line for {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def characterise(cell, corner, netlist, lef, folder, log=print, driver=None, runner=None,
                 design=None, every=None):
    """Liberty data of one cell at one corner. Given a dict as every, the grid of
    every class is run and the tables take all of them in, and every receives,
    for each arc, the shares by which some class's delay and slew pass the cover's."""
    design = design or DESIGNS.get(cell)
    if design is None:
        raise CharacteriseError(f"no design entry for {cell} in whittle.characterise")
    try:
        ports = spice.read_ports(netlist, cell)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    outputs = list(design.functions)
    complements = list(design.pairs.values())
    inputs = [p for p in ports if p not in outputs and p not in ("VDD", "VSS")]
    true_inputs = [p for p in inputs if p not in complements]
    used = set().union(*(names(text) for text in design.functions.values()))
    if used - set(true_inputs) or set(true_inputs) - used or not set(outputs) <= set(ports):
        raise CharacteriseError(f"the ports of {netlist} ({' '.join(ports)}) do not fit the "
                                f"design entry of {cell}")
    if design.tree and (set(design.tree) | set(design.data) != set(true_inputs)
                        or len(design.data) != 2 ** len(design.tree)):
        raise CharacteriseError(f"the tree of the design entry of {cell} does not hold its "
                                f"inputs {' '.join(true_inputs)}")
    area = lef_area(lef, cell)

    _, models, _ = spice.kit()
    own = runner is None
    runner = runner or Runner(1)
    grid_key = (cell, corner.name, "grid")
    grid_deck = deck(cell, netlist, ports, inputs, outputs, corner, models, design.method)
    tags = itertools.count()

    def transient(edge, inverted=()):
        def call(session):
            tag = f"R{next(tags)}"
            commands, names, windows = edge_commands(edge, design, inputs, corner, design.kohm,
                                                     tag, inverted)
            numbers = values(session.send(commands), tag, len(names))
            try:
                return edge_result(edge, numbers, names, windows, design, corner,
                                   design.passes)
            except CharacteriseError as error:
                raise CharacteriseError(
                    f"{cell} at {corner.name}, state "
                    f"{' '.join(f'{k}={v}' for k, v in edge.state.items())}, "
                    f"slew {edge.slew} ns: {error}") from None
        return call

    def task(edge, kind):
        return (grid_key, grid_deck, folder, cell, kind, transient(edge))

    def loads(output, value):
        return {pin: (value if pin == output else PROBE_LOAD) for pin in outputs}

    try:
        cell_data = liberty.Cell(cell, area)
        pins = {pin: liberty.Pin(pin, "input") for pin in inputs}
        for output in outputs:
            pins[output] = liberty.Pin(output, "output", function=design.functions[output],
                                       min_capacitance=LOADS[0],
                                       max_capacitance=(PASS_MAX_LOAD if output in design.passes
                                                        else LOADS[-1]))
        found_arcs = arcs(design, true_inputs)
        quiet = {pin: states[0] for pin in true_inputs
                 if (states := quiet_states(design, true_inputs, pin))}

        # probes of every class at both slews, quiet input edges and the leakage sweep
        tasks = [task(Edge(arc.pin, state, slew, loads(arc.output, PROBE_LOAD),
                           arc.output, arc.sense), "probe")
                 for arc in found_arcs for slew in (PROBE_SLEW, FAST_SLEW)
                 for state in arc.states]
        tasks += [task(Edge(pin, state, slew, loads("", PROBE_LOAD)), "quiet")
                  for pin, state in quiet.items() for slew in PASSIVE_SLEWS]
        tasks.append(((cell, corner.name, "leakage"),
                      leakage_deck(cell, netlist, ports, inputs, true_inputs, design, corner,
                                   models),
                      folder, f"{cell}_leakage", "leakage",
                      lambda session: leakage(session, inputs, true_inputs)))
        done = iter(runner.map(tasks))

        charges = {pin: [] for pin in inputs}
        covers, counts = [], []
        for arc in found_arcs:
            probes = [next(done) for _ in arc.states]
            fast = [next(done) for _ in arc.states]
            for result in probes:
                charges[arc.pin].append(result.pin)
                if arc.pin in design.pairs:
                    charges[design.pairs[arc.pin]].append(result.partner)
            chosen = cover_classes([([result.delay for result in found],
                                     [result.slew for result in found])
                                    for found in (probes, fast)])
            counts.append(len(chosen))
            if every is not None:
                chosen += [k for k in range(len(arc.states)) if k not in chosen]
            covers.append([arc.states[index] for index in chosen])
        energies = {pin: [next(done).energy for _ in PASSIVE_SLEWS] for pin in quiet}
        cell_data.leakage = next(done)

        # grids of the covering classes and the select-arc margins
        tasks = [task(Edge(arc.pin, state, slew, loads(arc.output, load), arc.output, arc.sense),
                      "grid" if rank == 0 else "cover")
                 for arc, states in zip(found_arcs, covers) for rank, state in enumerate(states)
                 for slew in SLEWS for load in LOADS]
        selected = [k for k, arc in enumerate(found_arcs)
                    if arc.output in design.passes and arc.pin in design.pairs]
        if selected:
            data = [p for p in true_inputs if p not in design.pairs]
            driver = driver or Path(netlist).parent / f"{DRIVER}.spice"
            driven = margin_deck(cell, netlist, ports, inputs, outputs, data, corner, models,
                                 driver)
            for k in selected:
                arc = found_arcs[k]
                edge = Edge(arc.pin, covers[k][0], PROBE_SLEW, loads(arc.output, PASS_MAX_LOAD),
                            arc.output, arc.sense)
                tasks.append(((cell, corner.name, "margin"), driven, folder, f"{cell}_margin",
                              "margin", transient(edge, inverted=data)))
        done = iter(runner.map(tasks))

        grids = []
        for arc, states, covering in zip(found_arcs, covers, counts):
            grids.append([[[next(done) for load in LOADS] for slew in SLEWS] for state in states])
            tables = assemble(arc, grids[-1])
            name = f"{arc.pin} to {arc.output} {arc.sense} {arc.when or '(any state)'}"
            if every is not None:
                found = {kind: shortfall(grids[-1][:covering], grids[-1], kind)
                         for kind in ("delay", "slew")}
                every[(cell, corner.name, name)] = found
                log(f"{cell} {corner.name}: {name}, cover short by "
                    f"{found['delay'] * 100:.2f}% in delay, {found['slew'] * 100:.2f}% in slew")
            timing = liberty.Timing(arc.pin, arc.sense, arc.when, tables["timing"])
            power = liberty.Power(arc.pin, arc.when, tables["power"])
            pins[arc.output].timings.append(timing)
            pins[arc.output].powers.append(power)
            if arc.pin in design.pairs:
                flipped = "negative_unate" if arc.sense == "positive_unate" else "positive_unate"
                partner = design.pairs[arc.pin]
                pins[arc.output].timings.append(liberty.Timing(partner, flipped, arc.when,
                                                               tables["timing"]))
                pins[arc.output].powers.append(liberty.Power(partner, arc.when, tables["power"]))
            log(f"{cell} {corner.name}: {name}, {len(arc.states)} classes, {len(states)} grids")

        if selected:
            found = []
            for k in selected:
                ideal = grids[k][0][SLEWS.index(PROBE_SLEW)][LOADS.index(PASS_MAX_LOAD)]
                found += [a - b for a, b in zip(next(done).delay, ideal.delay)]
            cell_data.margin = margin(found)
            log(f"{cell} {corner.name}: select-arc margin {cell_data.margin * 1e3:.1f} ps")

        # input energy in one state where no output moves
        for pin, found in energies.items():
            rises = [e[0] for e in found]
            falls = [e[1] for e in found]
            tables = {"rise_power": liberty.Table(PASSIVE_SLEWS, [], rises),
                      "fall_power": liberty.Table(PASSIVE_SLEWS, [], falls)}
            pins[pin].powers.append(liberty.Power("", "", tables))
            if pin in design.pairs:
                swapped = {"rise_power": liberty.Table(PASSIVE_SLEWS, [], falls),
                           "fall_power": liberty.Table(PASSIVE_SLEWS, [], rises)}
                pins[design.pairs[pin]].powers.append(liberty.Power("", "", swapped))

        # pin capacitance, the greatest charge over swing of the probes
        for pin, found in charges.items():
            if not found:
                raise CharacteriseError(f"{cell}: input {pin} moves no output")
            (pins[pin].rise_capacitance, pins[pin].fall_capacitance,
             pins[pin].capacitance) = capacitance(found)

        cell_data.pins = [pins[p] for p in ports if p in pins]
    finally:
        for kind in ("grid", "leakage", "margin"):
            runner.close((cell, corner.name, kind))
        if own:
            runner.shutdown()
    return cell_data


def capacitance(charges):
    """Greatest rising, falling and mean charge over swing of a pin's runs."""
    if not charges:
        raise CharacteriseError("no run to take a pin capacitance from")
    return (max(rise for rise, _ in charges), max(fall for _, fall in charges),
            max((rise + fall) / 2 for rise, fall in charges))


def margin(differences):
    """The greatest delay that the driver adds to a select arc, in ns."""
    if not differences:
        raise CharacteriseError("no select arc of a pass output to take a margin from")
    return max(differences)


def assemble(arc, grids):
    """Timing and energy tables of an arc. Each delay and slew is the greatest of all
    the grids, and energy comes from the first, the class of the greatest delay sum."""
    first = "rise" if arc.sense == "positive_unate" else "fall"
    out = {"timing": {}, "power": {}}
    for edge in ("rise", "fall"):
        k = 0 if edge == first else 1
        delay = [[max(grid[i][j].delay[k] for grid in grids) for j in range(len(LOADS))]
                 for i in range(len(SLEWS))]
        slew = [[max(grid[i][j].slew[k] for grid in grids) for j in range(len(LOADS))]
                for i in range(len(SLEWS))]
        energy = [[point.energy[k] for point in row] for row in grids[0]]
        out["timing"][f"cell_{edge}"] = liberty.Table(SLEWS, LOADS, delay)
        out["timing"][f"{edge}_transition"] = liberty.Table(SLEWS, LOADS, slew)
        out["power"][f"{edge}_power"] = liberty.Table(SLEWS, LOADS, energy)
    return out


def shortfall(cover, grids, kind):
    """The greatest share by which the delay or slew (kind) of any grid passes the
    cover's greatest, over every point and both edges."""
    if not cover or not grids:
        raise CharacteriseError("no grid to compare")
    if kind not in ("delay", "slew"):
        raise CharacteriseError(f"no figure {kind!r} to compare")
    worst = 0.0
    for i, j, edge in itertools.product(range(len(SLEWS)), range(len(LOADS)), (0, 1)):
        covered = max(getattr(grid[i][j], kind)[edge] for grid in cover)
        highest = max(getattr(grid[i][j], kind)[edge] for grid in grids)
        worst = max(worst, highest / covered - 1)
    return worst


def gray(count):
    """Every state of count inputs, one input changing at each step."""
    return [[(k ^ (k >> 1)) >> bit & 1 for bit in reversed(range(count))]
            for k in range(2 ** count)]


def gray_bit(bit):
    """Bit of the Gray code of the swept index v(index), as a B-source term."""
    def binary(k):
        return f"(floor((v(index)+0.5)/{2 ** k}) - 2*floor((v(index)+0.5)/{2 ** (k + 1)}))"
    return f"abs({binary(bit)} - {binary(bit + 1)})"


def leakage_deck(cell, netlist, ports, inputs, true_inputs, design, corner, models):
    """A second circuit whose inputs follow a swept state index in Gray code."""
    vdd = corner.vdd
    lines = [f"leakage of {cell} at {corner.name}",
             *spice.header(corner, models),
             f".option {OPTIONS.format(method='gear')}",
             f".include {Path(netlist).resolve()}",
             f"x{cell} {' '.join(node(p) for p in ports)} {cell}",
             f"vvdd {node('VDD')} 0 {vdd:g}",
             f"vvss {node('VSS')} 0 0",
             "vindex index 0 0"]
    complements = {design.pairs[pin]: pin for pin in design.pairs}
    for pin in inputs:
        if pin in complements:
            lines.append(f"b{node(pin)} {node(pin)} 0 v={vdd:g}-v({node(complements[pin])})")
        else:
            bit = len(true_inputs) - 1 - true_inputs.index(pin)
            lines.append(f"b{node(pin)} {node(pin)} 0 v={vdd:g}*{gray_bit(bit)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage(session, inputs, true_inputs):
    """Power from all sources in every legal state, in pW, from one DC sweep of a
    session of the leakage deck.

    Each point of the sweep starts from the solution of the state before it,
    which differs in one input, so the sweep needs fewer Newton iterations
    than a fresh operating point for every state."""
    data = session.folder / "leakage.txt"
    if data.exists():
        data.unlink()
    count = 2 ** len(true_inputs)
    terms = [f"v({node('VDD')})*i(vvdd)"] + [f"v({node(p)})*i(b{node(p)})" for p in inputs]
    session.send([f"dc vindex 0 {count - 1} 1",
                  f"let leak = -({' + '.join(terms)})",
                  "set wr_singlescale", "set wr_vecnames", "wrdata leakage.txt leak"])

    if not data.is_file():
        raise CharacteriseError(f"ngspice wrote no {data}")
    rows = data.read_text().split("\n")
    rows = [row.split() for row in rows if row.strip()]
    if not rows or len(rows) != count + 1 or rows[0][-1].lower() != "leak":
        raise CharacteriseError(f"{data} does not hold a header and {count} states")
    found = []
    for n, (index, row) in enumerate(zip(gray(len(true_inputs)), rows[1:])):
        try:
            sweep, power = (float(word) for word in row)
        except ValueError:
            raise CharacteriseError(f"{data} line {n + 2} is not two numbers") from None
        if abs(sweep - n) > 1e-6:
            raise CharacteriseError(f"{data} line {n + 2} is state {sweep}, not {n}")
        state = dict(zip(true_inputs, index))
        when = "&".join(p if state[p] else f"!{p}" for p in true_inputs)
        found.append((tuple(index), when, power * 1e12))
    return [(when, power) for _, when, power in sorted(found)]


# ---------------------------------------------------------------------------
# Library files
# ---------------------------------------------------------------------------

def library(corner, cells, kit=None):
    source = f"{corner.vdd:g} V, {corner.temp:g} C, from the netlists of signoff extract"
    if kit:
        return liberty.Library(Path(KIT_LIB.format(corner=corner.name)).stem, corner.process,
                               corner.vdd, corner.temp,
                               comment=(f"Cells of kit {kit} at corner {corner.name}: process "
                                        f"{corner.process}, {source}. For comparison with the "
                                        f"whittle cells only, never part of their library"),
                               cells=cells)
    return liberty.Library(Path(LIB_FILES[corner.name]).stem, corner.process, corner.vdd,
                           corner.temp,
                           comment=f"Corner {corner.name}: process {corner.process}, {source}",
                           cells=cells)


def kit_lef(kit, cells, environ=None):
    """The kit's LEF, once each cell is known to it and to the characteriser."""
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    if not (Path(pdk_root) / kit).is_dir():
        raise CharacteriseError(f"kit {kit} is not under PDK_ROOT {pdk_root}")
    if kit != spice.KIT:
        raise CharacteriseError(f"kit {kit}: the characteriser runs the models of {spice.KIT} only")
    path = Path(pdk_root) / kit / KIT_LEF
    if not path.is_file():
        raise CharacteriseError(f"kit {kit} has no {KIT_LEF}")
    macros = set(re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(), re.M))
    for cell in cells:
        if cell not in macros:
            raise CharacteriseError(f"kit {kit} has no cell {cell}")
        if cell not in KIT_DESIGNS:
            raise CharacteriseError(f"no design entry for kit cell {cell} in whittle.characterise")
    return path


def run_all(cells, corner_names, extracted, out, work, workers, log=print, kit=None,
            every=None):
    corners = spice.corners()
    unknown = [name for name in corner_names if name not in corners or name not in LIB_FILES]
    if unknown:
        raise CharacteriseError(f"no corner {' '.join(unknown)}")
    if kit:
        lef = kit_lef(kit, cells)
        designs, lefs = KIT_DESIGNS, {cell: lef for cell in cells}
    else:
        designs = DESIGNS
        lefs = {cell: ROOT / "cells" / cell / f"{cell}.lef" for cell in cells}
    unknown = [cell for cell in cells if cell not in designs]
    if unknown:
        raise CharacteriseError(f"no design entry for {' '.join(unknown)} in whittle.characterise")

    # the cell of most inputs first, because its runs set the wall time
    jobs = [(cell, corners[name]) for name in corner_names for cell in cells]
    jobs.sort(key=lambda job: -len(names(" ".join(designs[job[0]].functions.values()))))
    runner = Runner(workers)

    def job(item):
        cell, corner = item
        started = time.monotonic()
        data = characterise(cell, corner, Path(extracted) / f"{cell}.spice", lefs[cell],
                            Path(work) / corner.name / cell, log, runner=runner,
                            design=designs[cell], every=every)
        busy = {kind: seconds for (key, kind), seconds in runner.seconds.items()
                if key[:2] == (cell, corner.name)}
        log(f"{cell} {corner.name}: {time.monotonic() - started:.0f} s, ngspice "
            + ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in sorted(busy.items())))
        return item, data

    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            done = dict(pool.map(job, jobs))
    finally:
        runner.shutdown()

    written = []
    for name in corner_names:
        corner = corners[name]
        text = liberty.write(library(corner, [done[(cell, corner)] for cell in cells], kit),
                             GENERATOR)
        path = Path(out) / (KIT_LIB.format(corner=name) if kit else Path(LIB_FILES[name]).name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*",
                        help="cells; default every library cell, or every kit cell with --kit")
    parser.add_argument("--kit", help="characterise cells of this kit, for comparison only")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="corner name, repeated; default every corner of lib/")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--every-class", action="store_true",
                        help="run the grid of every class and report how far the cover "
                             "falls short in delay and in slew")
    args = parser.parse_args(argv)
    cells = args.cells or list(KIT_DESIGNS if args.kit else DESIGNS)
    every = {} if args.every_class else None

    started = time.monotonic()
    try:
        written = run_all(cells, args.corners or list(LIB_FILES), args.extracted, args.out,
                          args.work, max(1, args.workers), kit=args.kit, every=every)
    except (CharacteriseError, SpiceError, liberty.LibertyError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    if every:
        for kind in ("delay", "slew"):
            (cell, corner, name), found = max(every.items(),
                                              key=lambda item: (item[1][kind], item[0]))
            print(f"characterise: the cover falls short of every class by at most "
                  f"{found[kind] * 100:.2f}% in {kind}, {cell} at {corner}, {name}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: {time.monotonic() - started:.0f} s, ngspice CPU "
          f"{used.ru_utime + used.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
