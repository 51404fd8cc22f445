# ---------------------------------------------------------------------------
# netsim.py
# Routed block netlist simulated with X-driving models
# ---------------------------------------------------------------------------

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from whittle.spice import KIT

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = "python -m whittle.netsim"
TOP       = "mux64"
BENCH     = "netsim_bench"

# Sequence
VECTORS = 512                          # 128 one-hot and one-cold, the rest random
SEED    = 64
RESET   = 2                            # cycles with rst_n asserted, each checked
LATENCY = 2                            # cycles, input register then output register
WORD    = (1 << 64) - 1

# Specify paths are on, because the library's models carry their delays only
# there. No path of either library has min:typ:max values, so -Ttyp only
# says which one would be taken.
COMPILE = ["-gspecify", "-Ttyp"]

# Select nets of block/mux64
PAIRS = ([(f"sel[{i}]", f"sel_n[{i}]") for i in range(1, 7)]
         + [(f"tsel[{i}]", f"tsel_n[{i}]") for i in (1, 2)])

# Icarus refuses ifnone on edge paths and ignores timing checks in the kit's
# models, which carry zero delays and limits, so these messages are expected
KIT_MESSAGES = re.compile(r"(sorry: ifnone with an edge-sensitive path is not supported\."
                          r"|warning: Timing checks are not supported\..*)")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
INSTANCE   = re.compile(r"([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)",
                        re.S)
CONNECTION = re.compile(r"\.\s*(\w+)\s*\(([^()]*)\)")
DECLARED   = ("input", "output", "inout", "wire", "reg")
KEYWORDS   = ("module", "task", "function", "assign")


class NetsimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    d: int                             # d[63:0]
    s: int                             # {s6, s5, s4, s3, s2, s1}
    e: int                             # e[3:0]
    t: int                             # {t2, t1}


ZERO = Vector(0, 0, 0, 0)


def function(vector):
    """y and z of the block for one vector once it is registered."""
    return (vector.d >> vector.s) & 1, 1 - ((vector.e >> vector.t) & 1)


def sequence(count=VECTORS, seed=SEED):
    """A one-hot and a one-cold word at every select value, random vectors, shuffled."""
    vectors = []
    for select in range(64):
        quad = select % 4
        for cold in (False, True):
            vectors.append(Vector(d=(1 << select) ^ (WORD if cold else 0), s=select,
                                  e=(1 << quad) ^ (0xF if cold else 0), t=quad))
    if count < len(vectors):
        raise NetsimError(f"{count} vectors do not hold the {len(vectors)} one-hot and one-cold ones")

    generator = random.Random(seed)
    while len(vectors) < count:
        vectors.append(Vector(generator.getrandbits(64), generator.getrandbits(6),
                              generator.getrandbits(4), generator.getrandbits(2)))
    generator.shuffle(vectors)
    return vectors


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    cycle:   int
    release: int                       # rst_n after the check
    vector:  Vector                    # driven after the check
    y:       int                       # expected at the check
    z:       int
    source:  int | None                # index of the vector whose result is expected

    def word(self):
        v = self.vector
        return (self.release << 78 | v.d << 14 | v.s << 8 | v.e << 4 | v.t << 2
                | self.y << 1 | self.z)


def schedule(vectors, latency=LATENCY):
    """Inputs driven and outputs expected at each falling clock edge.

    The check at edge k comes before the inputs of edge k are driven. Reset is
    let go at edge RESET - 1, where the first vector is driven as well, and the
    output registers give the result of the inputs driven latency edges before.
    """
    def driven(cycle):
        index = cycle - (RESET - 1)
        return (index, vectors[index]) if 0 <= index < len(vectors) else (None, ZERO)

    rows = []
    for cycle in range(RESET + len(vectors) + latency - 1):
        if cycle < RESET:
            source, (y, z) = None, (0, 0)
        else:
            source, vector = driven(cycle - latency)
            y, z = function(vector)
        rows.append(Row(cycle, int(cycle >= RESET - 1), driven(cycle)[1], y, z, source))
    return rows


# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------

def strip_comments(text):
    return re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)


def names(declaration):
    """Identifiers of one declaration, without keywords and range."""
    words = re.sub(r"^\s*(input|output|inout|wire|reg)\b", "", declaration)
    words = re.sub(r"^\s*(wire|reg)\b", "", words)
    span = re.match(r"\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]", words)
    if span:
        words = words[span.end():]
    found = []
    for word in words.split(","):
        word = word.split("=")[0].strip()
        if word.startswith("\\"):
            word = word[1:]
        if not word or any(c.isspace() for c in word):
            return None, []
        found.append(word)
    return (int(span.group(1)), int(span.group(2))) if span else None, found


@dataclass
class Model:
    cell:    str
    path:    Path
    inputs:  list
    outputs: list

    @property
    def pairs(self):
        """Input pins PIN that come with PIN_N."""
        return [(pin, f"{pin}_N") for pin in self.inputs if f"{pin}_N" in self.inputs]


def library_models(folder):
    """The library's functional models CELL/CELL.v under folder, by cell."""
    folder = Path(folder)
    models = {}
    for path in sorted(folder.glob("*/*.v")):
        cell = path.stem
        if cell != path.parent.name:
            continue
        text = strip_comments(path.read_text(errors="replace"))
        header = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;", text)
        if not header:
            raise NetsimError(f"{path} has no module {cell}")
        ports = [port.strip() for port in header.group(1).split(",")]
        pins = {kind: [name for found in re.findall(rf"\b{kind}\s+([^;]*);", text)
                       for name in names(found)[1]] for kind in ("input", "output")}
        if sorted(pins["input"] + pins["output"]) != sorted(ports):
            raise NetsimError(f"{path}: the inputs and outputs of {cell} are not its ports")
        models[cell] = Model(cell, path, pins["input"], pins["output"])
    if not models:
        raise NetsimError(f"no library model CELL/CELL.v under {folder}")
    return models


def kit_models(environ=None):
    """The kit's Verilog files and the cells they define."""
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise NetsimError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise NetsimError(f"kit {KIT} under PDK_ROOT {pdk_root} has no {path.name}")
    cells = set(re.findall(r"^\s*module\s+(\w+)", files[0].read_text(errors="replace"), re.M))
    if not cells:
        raise NetsimError(f"{files[0]} defines no module")
    return files, cells


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict                         # pin: connection as written


@dataclass
class Netlist:
    path:      Path
    scalars:   set = field(default_factory=set)
    vectors:   dict = field(default_factory=dict)      # name: (left, right)
    instances: list = field(default_factory=list)


def read_netlist(path, top=TOP):
    """Declared nets and instances of the top module.

    Statements that are neither declarations nor instances are left to
    iverilog, which judges the whole text.
    """
    path = Path(path)
    if not path.is_file():
        raise NetsimError(f"no routed netlist {path}")
    text = strip_comments(path.read_text(errors="replace"))
    module = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetsimError(f"{path} has no module {top} closed by endmodule")

    netlist = Netlist(path)
    for statement in module.group(1).split(";"):
        statement = re.sub(r"^(\s*\b(begin|end|else)\b)*", "", statement).strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in DECLARED:
            span, found = names(statement)
            if not found:
                raise NetsimError(f"{path}: declaration {statement[:60]!r} is not understood")
            for name in found:
                if span:
                    netlist.vectors[name] = span
                else:
                    netlist.scalars.add(name)
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance and keyword not in KEYWORDS:
            cell, name, ports = instance.groups()
            pins = {pin: net.strip() for pin, net in CONNECTION.findall(ports)}
            netlist.instances.append(Instance(cell, name.lstrip("\\"), pins))
    if not netlist.instances:
        raise NetsimError(f"{path}: module {top} has no instance")
    return netlist


def escape(name):
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def net_reference(netlist, net):
    """Hierarchical name of a declared net or vector bit of the block."""
    if net in netlist.scalars:
        return f"dut.{escape(net)}"
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit and bit.group(1) in netlist.vectors:
        left, right = netlist.vectors[bit.group(1)]
        if min(left, right) <= int(bit.group(2)) <= max(left, right):
            return f"dut.{bit.group(1)}[{bit.group(2)}]"
    raise NetsimError(f"{netlist.path} declares no net {net}")


# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

def clock_period(path):
    """Period of clk in the block's SDC, ns."""
    path = Path(path)
    if not path.is_file():
        raise NetsimError(f"no constraints {path}")
    for line in path.read_text(errors="replace").splitlines():
        if not re.match(r"\s*create_clock\b", line) or not re.search(r"get_ports\s+\{?clk\b", line):
            continue
        value = re.search(r"-period\s+(\S+)", line)
        try:
            period = float(value.group(1)) if value else 0.0
        except ValueError:
            period = 0.0
        picoseconds = round(period * 1000)
        if period <= 0 or abs(period * 1000 - picoseconds) > 1e-6 or picoseconds % 2:
            raise NetsimError(f"{path}: clk period {value.group(1) if value else 'missing'} "
                              f"is not an even number of ps")
        return period
    raise NetsimError(f"{path} has no create_clock on port clk")


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

@dataclass
class Probes:
    nets:    list                      # (net, net_n, reference, reference_n)
    pins:    list                      # (instance, pin, pin_n)
    outputs: list                      # references of every library output


def probes(netlist, library):
    nets = [(net, net_n, net_reference(netlist, net), net_reference(netlist, net_n))
            for net, net_n in PAIRS]
    pins, outputs = [], []
    for instance in netlist.instances:
        model = library.get(instance.cell)
        if model is None:
            continue
        pins += [(instance, pin, pin_n) for pin, pin_n in model.pairs]
        outputs += [f"dut.{escape(instance.name)}.{pin}" for pin in model.outputs]
    return Probes(nets, pins, outputs)


def verilog_string(text):
    return text.replace("\\", "\\\\").replace('"', '\\"').replace("%", "%%")


def testbench(probe, period, rows, memory):
    half = period / 2
    pair_checks = []
    for net, net_n, reference, reference_n in probe.nets:
        pair_checks.append((reference, reference_n, f"pair {net} {net_n}"))
    for instance, pin, pin_n in probe.pins:
        path = f"dut.{escape(instance.name)}"
        pair_checks.append((f"{path}.{pin}", f"{path}.{pin_n}",
                            f"pins {instance.name} {pin} {pin_n}"))

    checks = []
    for a, b, label in pair_checks:
        checks += [f"            if (({a} ^ {b}) !== 1'b1) begin",
                   f"                failures = failures + 1;",
                   f"                $display(\"fail %0d {verilog_string(label)} %b %b\", cycle, {a}, {b});",
                   f"            end"]
    watched = " or\n             ".join(probe.outputs)

    return f"""// Generated by {GENERATOR}. Do not edit.

`timescale 1ns/1ps
module {BENCH};

    // -----------------------------------------------------------------------
    // Block and clock
    // -----------------------------------------------------------------------

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    reg  [63:0] d     = 64'd0;
    reg  [6:1]  s     = 6'd0;
    reg  [3:0]  e     = 4'd0;
    reg  [2:1]  t     = 2'd0;
    wire        y, z;

    {TOP} dut (.clk(clk), .rst_n(rst_n), .d(d),
          .s1(s[1]), .s2(s[2]), .s3(s[3]), .s4(s[4]), .s5(s[5]), .s6(s[6]),
          .e(e), .t1(t[1]), .t2(t[2]), .y(y), .z(z));

    // Period of the block's SDC
    always #{half:.3f} clk = !clk;

    // -----------------------------------------------------------------------
    // Last change of the library outputs after each rising edge
    // -----------------------------------------------------------------------

    realtime clocked = 0.0;
    realtime latest  = 0.0;

    always @({watched})
        latest = $realtime - clocked;

    // Each rising edge prints the window that it closes
    always @(posedge clk) begin
        $display("settle %0d", $rtoi(latest * 1000.0 + 0.5));
        clocked = $realtime;
        latest  = 0.0;
    end

    // -----------------------------------------------------------------------
    // Checks of y, z and every select pair
    // -----------------------------------------------------------------------

    integer failures = 0;

    task check(input integer cycle, input expect_y, input expect_z);
        begin
            if (y !== expect_y) begin
                failures = failures + 1;
                $display("fail %0d y %b %b", cycle, y, expect_y);
            end
            if (z !== expect_z) begin
                failures = failures + 1;
                $display("fail %0d z %b %b", cycle, z, expect_z);
            end
{chr(10).join(checks)}
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // Each row holds rst_n, d, s, e and t to drive and y and z to expect
    reg [78:0] rows [0:{len(rows) - 1}];
    reg [78:0] row;
    integer    cycle;

    initial begin
        $readmemh("{verilog_string(str(memory))}", rows);
        for (cycle = 0; cycle < {len(rows)}; cycle = cycle + 1) begin
            @(negedge clk);
            row = rows[cycle];
            check(cycle, row[1], row[0]);
            rst_n = row[78];
            {{d, s, e, t}} = row[77:2];
        end

        // One more rising edge closes the window of the last check
        @(negedge clk);
        $display("summary checks %0d failures %0d", cycle, failures);
        $finish(0);
    end

endmodule
"""


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Failure:
    cycle:  int
    signal: str                        # y, z, pair NET NET_N, pins INSTANCE PIN PIN_N
    got:    str
    wanted: str = ""                   # expected level of y and z


@dataclass
class Result:
    checks:   int
    windows:  list                     # ps from each rising edge to the last library change
    failures: list

    @property
    def slowest(self):
        """Window of the latest change, the first of equals.

        Window 0 runs from time 0 to the first rising edge, and window k from
        the rising edge before check k - 1 to the one after it.
        """
        return max(range(len(self.windows)), key=lambda k: (self.windows[k], -k))

    @property
    def settle(self):
        return self.windows[self.slowest] / 1000

    @property
    def first(self):
        """The failure of the earliest cycle, the first printed of equals."""
        return min(self.failures, key=lambda failure: failure.cycle) if self.failures else None

    def signals(self):
        """First failure and count of each failing signal, in order of first cycle."""
        found = {}
        for failure in self.failures:
            first, count = found.get(failure.signal, (failure, 0))
            if failure.cycle < first.cycle:
                first = failure
            found[failure.signal] = (first, count + 1)
        return sorted(found.values(), key=lambda entry: entry[0].cycle)


LINES = [
    (re.compile(r"fail (\d+) ([yz]) ([01xz]) ([01])"),
     lambda m: Failure(int(m[1]), m[2], m[3], m[4])),
    (re.compile(r"fail (\d+) (pair \S+ \S+) ([01xz]) ([01xz])"),
     lambda m: Failure(int(m[1]), m[2], f"{m[3]} {m[4]}")),
    (re.compile(r"fail (\d+) (pins \S+ \S+ \S+) ([01xz]) ([01xz])"),
     lambda m: Failure(int(m[1]), m[2], f"{m[3]} {m[4]}")),
]
SETTLE  = re.compile(r"settle (\d+)")
SUMMARY = re.compile(r"summary checks (\d+) failures (\d+)")


def read_output(lines, rows):
    """Failures and summary of the testbench, every line accounted for."""
    failures, windows, summary = [], [], None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if summary is not None:
            raise NetsimError(f"output line {number} follows the summary: {line!r}")
        match = SUMMARY.fullmatch(line)
        if match:
            summary = match
            continue
        match = SETTLE.fullmatch(line)
        if match:
            windows.append(int(match.group(1)))
            continue
        for pattern, make in LINES:
            found = pattern.fullmatch(line)
            if found:
                failures.append(make(found))
                break
        else:
            raise NetsimError(f"output line {number} is not understood: {line!r}")

    if summary is None:
        raise NetsimError("the testbench ended without its summary line")
    checks, count = (int(value) for value in summary.groups())
    if checks != rows:
        raise NetsimError(f"the testbench made {checks} checks, not {rows}")
    if count != len(failures):
        raise NetsimError(f"the summary counts {count} failures against {len(failures)} printed")
    if len(windows) != rows + 1:
        raise NetsimError(f"the testbench timed {len(windows)} clock windows, not {rows + 1}")
    return Result(checks, windows, failures)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

@dataclass
class Run:
    netlist: Netlist
    probes:  Probes
    period:  float                     # ns
    vectors: int
    rows:    list
    result:  Result
    library: int                       # instances of library cells
    kit:     int

    @property
    def settled(self):
        return self.result.settle < self.period / 2

    @property
    def passed(self):
        return not self.result.failures and self.settled

    @property
    def comparisons(self):
        return self.result.checks * (2 + len(self.probes.nets) + len(self.probes.pins))


def compile_messages(text, kit_files):
    """Messages of iverilog other than the expected ones on the kit's models."""
    prefixes = tuple(f"{path}:" for path in kit_files)
    others = []
    for line in text.splitlines():
        if not line.strip():
            continue
        head, _, message = line.partition(": ")
        if line.startswith(prefixes) and re.fullmatch(r"\S+:\d+", head) \
                and KIT_MESSAGES.fullmatch(message):
            continue
        others.append(line.strip())
    return others


def simulate(netlist_path, sdc, cells, out, environ=None, latency=None):
    """Compile and run the testbench on the netlist, and read its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise NetsimError(f"{tool} is not on PATH")
    library = library_models(cells)
    kit_files, kit_cells = kit_models(environ)
    netlist = read_netlist(netlist_path)
    for instance in netlist.instances:
        if instance.cell not in library and instance.cell not in kit_cells:
            raise NetsimError(f"no model for {instance.cell}, instance {instance.name}")
    probe = probes(netlist, library)
    period = clock_period(sdc)

    vectors = sequence()
    rows = schedule(vectors, LATENCY if latency is None else latency)

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in (f"{BENCH}.v", f"{BENCH}.vvp", "rows.hex"):
        (out / stale).unlink(missing_ok=True)
    memory = out / "rows.hex"
    memory.write_text("".join(f"{row.word():020x}\n" for row in rows))
    bench = out / f"{BENCH}.v"
    bench.write_text(testbench(probe, period, rows, memory))

    binary = out / f"{BENCH}.vvp"
    models = [str(model.path.resolve()) for model in library.values()]
    build = subprocess.run(["iverilog", *COMPILE, "-s", BENCH, "-o", str(binary), str(bench),
                            str(Path(netlist_path).resolve()), *models, *map(str, kit_files)],
                           capture_output=True, text=True)
    messages = compile_messages(build.stdout + build.stderr, kit_files)
    if build.returncode != 0 or messages or not binary.is_file():
        reason = messages[0] if messages else "no message"
        raise NetsimError(f"iverilog exited {build.returncode}: {reason}")

    # vvp's own messages, $readmemh warnings among them, land on stdout as unparsed lines
    simulation = subprocess.run(["vvp", "-n", str(binary)], cwd=out, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    (out / "netsim.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or simulation.stderr.strip():
        reason = (simulation.stderr.strip().splitlines() or ["no message"])[0]
        raise NetsimError(f"vvp exited {simulation.returncode}: {reason}")
    result = read_output(simulation.stdout.splitlines(), len(rows))

    counted = sum(instance.cell in library for instance in netlist.instances)
    return Run(netlist, probe, period, len(vectors), rows, result, counted,
               len(netlist.instances) - counted)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def pin_nets(probe):
    """Nets of each probed pin pair as the netlist connects them, by signal."""
    def net(instance, pin):
        return instance.pins.get(pin, "nothing").lstrip("\\")
    return {f"pins {instance.name} {pin} {pin_n}": f"{net(instance, pin)} {net(instance, pin_n)}"
            for instance, pin, pin_n in probe.pins}


def describe(failure, run):
    if failure.signal in ("y", "z"):
        row = run.rows[failure.cycle] if failure.cycle < len(run.rows) else None
        source = (f" (vector {row.source})" if row and row.source is not None
                  else " (reset)" if row and row.cycle < RESET else "")
        return f"{failure.signal} is {failure.got}, expected {failure.wanted}{source}"
    nets = pin_nets(run.probes).get(failure.signal)
    on = f" on {nets}" if nets else ""
    return f"{failure.signal}{on} are {failure.got}, not complementary"


def report(run, netlist, sdc, seconds):
    result = run.result
    window = result.slowest
    where = f"in cycle {window - 1}" if window else "at the start"
    print(f"netsim: {netlist}, {run.library} library and {run.kit} kit instances")
    print(f"netsim: iverilog {' '.join(COMPILE)}, clock {run.period:g} ns from {sdc}")
    print(f"netsim: {run.vectors} vectors from seed {SEED}, {result.checks} checks at the "
          f"falling edge of y, z, {len(run.probes.nets)} select net pairs and "
          f"{len(run.probes.pins)} select pin pairs")
    print(f"netsim: library outputs settle {result.settle:.3f} ns after the rising edge at "
          f"most, {where}, {'before' if run.settled else 'NOT before'} the checks at "
          f"{run.period / 2:.3f} ns")

    if result.failures:
        print(f"netsim: FAIL at cycle {result.first.cycle}: {describe(result.first, run)}")
        for failure, count in result.signals():
            print(f"  cycle {failure.cycle:<5} {describe(failure, run)}, "
                  f"{count} of {result.checks} checks")
    verdict = "pass" if run.passed else "FAIL"
    print(f"netsim: {verdict}, {len(result.failures)} failures in {run.comparisons} comparisons, "
          f"{seconds:.1f} s")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.netsim")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "block" / f"{TOP}.v"))
    parser.add_argument("--sdc", default=str(ROOT / "build" / "block" / f"{TOP}.sdc"))
    parser.add_argument("--cells", default=str(ROOT / "cells"),
                        help="folder of the library's CELL/CELL.v")
    parser.add_argument("--out", default=str(ROOT / "build" / "netsim"))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        run = simulate(args.netlist, args.sdc, args.cells, args.out)
    except NetsimError as error:
        print(f"netsim: error: {error}", file=sys.stderr)
        return 2
    report(run, args.netlist, args.sdc, time.monotonic() - start)
    return 0 if run.passed else 1


if __name__ == "__main__":
    sys.exit(main())
