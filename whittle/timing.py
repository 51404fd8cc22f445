# ---------------------------------------------------------------------------
# timing.py
# Static timing of the routed block at each corner
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from whittle import liberty, spice
from whittle.characterise import LIB_FILES

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).with_name("timing.tcl")
BLOCK = ROOT / "build" / "block"
TOP = "mux64"
KIT = "ihp-sg13g2"
STDCELL = "sg13g2_stdcell"
TOOL = "sta"

PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
PASS_LIMIT    = 0.3                    # pF, an output limited below this is a pass output
ROUNDING      = 2e-6                   # ns or pF, three figures printed to six places

SLACKS = ("setup", "hold", "recovery", "removal")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")
SECTIONS = SLACKS + LIMITS


class TimingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Select-arc margin
# ---------------------------------------------------------------------------

CELL    = re.compile(r'\bcell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{')
COMMENT = re.compile(r"/\*.*?\*/", re.S)
MARGIN  = re.compile(r"/\*\s*select-arc margin with (\S+) driving the data pins:\s*(\S+) ns\s*\*/")


@dataclass(frozen=True)
class Margin:
    value:  float                      # ns
    driver: str


def margins(text):
    """The margin line of each cell of a Liberty text, None where there is none."""
    found = {}
    heads = list(CELL.finditer(text))
    for k, head in enumerate(heads):
        name = head.group(1)
        end = heads[k + 1].start() if k + 1 < len(heads) else len(text)
        body = text[head.end():end]
        lines = [c for c in COMMENT.finditer(body) if "margin" in c.group().lower()]
        if not lines:
            found[name] = None
            continue
        if len(lines) > 1:
            raise TimingError(f"cell {name} has {len(lines)} margin lines")
        comment = lines[0]
        if body[:comment.start()].strip():
            raise TimingError(f"the margin line of cell {name} is not at the head of the cell")
        match = MARGIN.fullmatch(comment.group())
        if match is None:
            raise TimingError(f"the margin line of cell {name} does not read: {comment.group()}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise TimingError(f"the margin of cell {name} is no delay: {match.group(2)!r}")
        found[name] = Margin(value, match.group(1))
    return found


# ---------------------------------------------------------------------------
# Library cells
# ---------------------------------------------------------------------------

@dataclass
class LibraryCell:
    name:    str
    selects: list                      # select pins, each PIN with its PIN_N
    passes:  dict                      # pass output: max_capacitance in pF
    margin:  Margin = None


def limit_of(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TimingError(f"{where} has a max_capacitance that is no number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise TimingError(f"{where} has a max_capacitance of {value!r}")
    return number


def library_cells(path):
    """Margin, select pins and pass outputs of each cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no Liberty {path}")
    text = path.read_text()
    try:
        library = liberty.parse(text)
        found = margins(text)
    except (liberty.LibertyError, TimingError) as error:
        raise TimingError(f"{path}: {error}") from None
    default = library.attributes.get("default_max_capacitance")

    cells = []
    for group in library.find("cell"):
        name = group.args[0]
        if name not in found:
            raise TimingError(f"{path}: cell {name} is not where the margin reader found cells")
        pins = {pin: g for g in group.find("pin") for pin in g.args}
        inputs = [p for p, g in pins.items() if g.attributes.get("direction") == "input"]
        outputs = [p for p, g in pins.items() if g.attributes.get("direction") == "output"]
        selects = []
        for pin in inputs:
            if f"{pin}_N" in inputs:
                selects += [pin, f"{pin}_N"]

        passes = {}
        for pin in outputs:
            value = pins[pin].attributes.get("max_capacitance", default)
            if value is not None:
                limit = limit_of(value, f"{path}: {name} {pin}")
                if limit < PASS_LIMIT:
                    passes[pin] = limit

        margin = found[name]
        if passes and margin is None:
            raise TimingError(f"{path}: {name} has the pass output {' '.join(passes)} "
                              f"(max_capacitance {min(passes.values()):g} pF) and no margin line")
        if margin is not None and not (passes and selects):
            raise TimingError(f"{path}: {name} carries a select-arc margin without a select "
                              f"pair and a pass output")
        cells.append(LibraryCell(name, selects, passes, margin))
    if len(cells) != len(found):
        raise TimingError(f"{path}: {len(found)} cell heads and {len(cells)} cell groups")
    return cells


# ---------------------------------------------------------------------------
# Corners and files
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    rc:      str                       # res and cap corner of the specification


def corners(limits=spice.LIMITS):
    try:
        found = spice.corners(limits)
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["corner"]}
    out = {}
    for name, corner in found.items():
        res, cap = rows[name].get("res", "typical"), rows[name].get("cap", "typical")
        rc = res if res == cap else f"res {res}, cap {cap}"
        out[name] = Corner(name, corner.process, corner.vdd, corner.temp, rc)
    return out


def stdcell_liberty(corner, pdk_root):
    """The kit's stdcell Liberty of a corner, for example sg13g2_stdcell_typ_1p20V_25C.lib."""
    if corner.process not in PROCESS_NAMES:
        raise TimingError(f"corner {corner.name}: no kit Liberty for process {corner.process}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    degrees = f"{corner.temp:g}".replace("-", "m")
    return (Path(pdk_root) / KIT / "libs.ref" / STDCELL / "lib"
            / f"{STDCELL}_{PROCESS_NAMES[corner.process]}_{volts}V_{degrees}C.lib")


def rc_rules(flow_home):
    """The distinct OpenRCX rule files of the platform."""
    platform = Path(flow_home) / "platforms" / KIT
    return sorted({p.resolve() for p in platform.glob("*.rules") if p.is_file()})


def tcl_word(value):
    text = str(value)
    if not text or re.search(r"[\s{}\\]", text):
        raise TimingError(f"{text!r} cannot be handed to OpenSTA")
    return "{" + text + "}"


def tcl_list(values):
    return "{" + " ".join(tcl_word(v) for v in values) + "}"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?)"
STATUS = r" \((MET|VIOLATED)\)"

SLACK_HEADER  = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
SLACK_COLUMNS = (re.compile(r"\s*Required\s+Actual"), re.compile(r"Endpoint\s+Delay\s+Delay\s+Slack"))
SLACK_ROW     = re.compile(rf"(\S+)(?: \(([^()]*)\))?\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}{STATUS}")
LIMIT_HEADER  = {"max_slew": "max slew", "max_capacitance": "max capacitance",
                 "max_fanout": "max fanout"}
LIMIT_COLUMNS = {"max_slew": "Slew", "max_capacitance": "Cap", "max_fanout": "Fanout"}
LIMIT_ROW     = re.compile(rf"(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}{STATUS}")
RULE          = re.compile(r"-+")
ANNOTATION    = re.compile(r"Found (\d+) (partially )?unannotated drivers\.")

# The max sections report a setup-type check, the min sections a hold-type one
CHECK_TYPE = {"setup": "max_delay/setup", "recovery": "max_delay/setup",
              "hold": "min_delay/hold", "removal": "min_delay/hold",
              "max": "max_delay/setup", "min": "min_delay/hold"}


@dataclass
class Row:
    name:   str                        # endpoint or pin
    limit:  float                      # required time or limit
    value:  float                      # arrival, slew, capacitance or fanout
    slack:  float
    met:    bool
    group:  str = ""

    @property
    def failed(self):
        return self.slack < 0 or not self.met


@dataclass
class Section:
    name:    str
    kind:    str                       # setup, hold, ..., max_slew, ..., max or min of a probe
    rows:    list = field(default_factory=list)
    group:   str = None
    columns: int = 0                   # column lines read since the last header

    def read(self, line):
        if self.kind in LIMIT_HEADER:
            self.read_limit(line)
        else:
            self.read_slack(line)

    def read_slack(self, line):
        header = SLACK_HEADER.fullmatch(line)
        if header:
            if header.group(1) != CHECK_TYPE[self.kind]:
                raise TimingError(f"{self.name} holds a {header.group(1)} report")
            self.group, self.columns = header.group(2), 0
            return
        if self.group is None:
            raise TimingError(f"{self.name}: a line before the first group: {line!r}")
        if self.columns < 2:
            if not SLACK_COLUMNS[self.columns].fullmatch(line):
                raise TimingError(f"{self.name}: not the column heads: {line!r}")
            self.columns += 1
            return
        if RULE.fullmatch(line):
            return
        row = SLACK_ROW.fullmatch(line)
        if row is None:
            raise TimingError(f"{self.name}: unparsed line {line!r}")
        required, arrival, slack = (float(row.group(k)) for k in (3, 4, 5))
        expected = required - arrival if CHECK_TYPE[self.kind].startswith("max") else arrival - required
        if abs(expected - slack) > ROUNDING:
            raise TimingError(f"{self.name}: slack {slack} of {row.group(1)} is not the "
                              f"difference of {required} and {arrival}")
        self.rows.append(Row(row.group(1), required, arrival, slack, row.group(6) == "MET",
                             self.group))

    def read_limit(self, line):
        if line == LIMIT_HEADER[self.kind]:
            self.group, self.columns = self.kind, 0
            return
        if self.group is None:
            raise TimingError(f"{self.name}: a line before the report head: {line!r}")
        if self.columns < 1:
            if not re.fullmatch(rf"Pin\s+Limit\s+{LIMIT_COLUMNS[self.kind]}\s+Slack", line):
                raise TimingError(f"{self.name}: not the column heads: {line!r}")
            self.columns = 1
            return
        if RULE.fullmatch(line):
            return
        row = LIMIT_ROW.fullmatch(line)
        if row is None:
            raise TimingError(f"{self.name}: unparsed line {line!r}")
        limit, value, slack = (float(row.group(k)) for k in (2, 3, 4))
        if abs(limit - value - slack) > ROUNDING:
            raise TimingError(f"{self.name}: slack {slack} of {row.group(1)} is not "
                              f"{limit} less {value}")
        self.rows.append(Row(row.group(1), limit, value, slack, row.group(5) == "MET"))


@dataclass
class Arc:
    cell:     str
    instance: str
    start:    str                      # select pin
    end:      str                      # output pin
    edges:    str                      # for example "rise fall"
    before:   float                    # ns
    after:    float


@dataclass
class Report:
    sections:    dict = field(default_factory=dict)    # name: Section
    probes:      dict = field(default_factory=dict)    # (from, to, edge, max or min): Section
    margins:     dict = field(default_factory=dict)    # cell: (margin, instances, arcs)
    arcs:        list = field(default_factory=list)
    passes:      dict = field(default_factory=dict)    # pin: cell
    unannotated: dict = field(default_factory=dict)    # driver pin: open or connected
    drivers:     dict = field(default_factory=dict)    # wholly or partially unannotated: count
    ended:       bool = False

    def rows(self, name):
        return self.sections[name].rows


def read_tag(report, words, line):
    """One line that timing.tcl writes for this reader, or the new section it opens."""
    kind = words[0] if words else ""
    try:
        if kind == "section" and len(words) == 2 and words[1] in SECTIONS:
            if words[1] in report.sections:
                raise TimingError(f"section {words[1]} is reported twice")
            report.sections[words[1]] = Section(words[1], words[1])
            return report.sections[words[1]]
        if kind == "probe" and len(words) == 5 and words[3] in ("rise", "fall") \
                and words[4] in ("max", "min"):
            key = tuple(words[1:])
            report.probes[key] = Section(f"probe {' '.join(key)}", words[4])
            return report.probes[key]
        if kind == "annotation":
            text = " ".join(words[1:])
            found = ANNOTATION.fullmatch(text)
            if found:
                report.drivers["partially" if found.group(2) else "wholly"] = int(found.group(1))
            elif len(words) != 2:
                raise ValueError
        elif kind == "unannotated" and len(words) == 3 and words[2] in ("open", "connected"):
            report.unannotated[words[1]] = words[2]
        elif kind == "margin" and len(words) == 5:
            report.margins[words[1]] = (float(words[2]), int(words[3]), int(words[4]))
        elif kind == "arc" and len(words) == 9:
            report.arcs.append(Arc(words[1], words[2], words[3], words[4],
                                   f"{words[5]} {words[6]}", float(words[7]), float(words[8])))
        elif kind == "pass" and len(words) == 4:
            report.passes[words[1]] = words[2]
        elif kind == "end" and len(words) == 1:
            report.ended = True
        else:
            raise ValueError
    except ValueError:
        raise TimingError(f"unparsed line {line!r}") from None
    return None


def parse(text):
    """The sections and records of one run of timing.tcl."""
    report = Report()
    section = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip():
            continue
        if line.startswith("timing: "):
            if report.ended:
                raise TimingError(f"a line after the end: {line!r}")
            section = read_tag(report, line.split()[1:], line)
            continue
        if re.match(r"(Error|Warning)\b", line):
            raise TimingError(f"OpenSTA: {line}")
        if section is None:
            raise TimingError(f"unparsed line {line!r}")
        section.read(line)

    if not report.ended:
        raise TimingError("the report stops before its end")
    if set(report.drivers) != {"wholly", "partially"}:
        raise TimingError("the report does not count the drivers without parasitics")
    missing = [name for name in SECTIONS if name not in report.sections]
    if missing:
        raise TimingError(f"the report has no section {' '.join(missing)}")
    for name in ("setup", "hold") + LIMITS:
        if not report.rows(name):
            raise TimingError(f"section {name} reports nothing")
    for key, probe in report.probes.items():
        if len(probe.rows) != 1:
            raise TimingError(f"probe {' '.join(key)} reports {len(probe.rows)} paths, not one")
    return report


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def worst(rows):
    """The row of least slack, the first of equals, None for no rows."""
    return min(rows, key=lambda row: row.slack) if rows else None


@dataclass
class Result:
    corner:  str
    report:  Report
    rc_note: str = ""

    def worst(self, name):
        return worst(self.report.rows(name))

    @property
    def slack_failures(self):
        return [(name, row) for name in SLACKS for row in self.report.rows(name) if row.failed]

    @property
    def violations(self):
        return [(name, row) for name in LIMITS for row in self.report.rows(name) if row.failed]

    @property
    def passed(self):
        return not self.slack_failures and not self.violations

    def pass_rows(self):
        """The max_capacitance row of each pass output, with its cell."""
        rows = {row.name: row for row in self.report.rows("max_capacitance")}
        return [(pin, cell, rows[pin]) for pin, cell in self.report.passes.items()]


def check(report, cells, apply_margin=True):
    """Failures that mean the run did not time the block as meant."""
    if report.drivers["partially"]:
        raise TimingError(f"the SPEF leaves out part of the nets of "
                          f"{report.drivers['partially']} drivers")
    if report.drivers["wholly"] != len(report.unannotated):
        raise TimingError(f"{report.drivers['wholly']} drivers without parasitics "
                          f"and {len(report.unannotated)} listed")
    for pin, state in report.unannotated.items():
        if state != "open":
            raise TimingError(f"the SPEF gives no parasitics for the net of {pin}")

    for name, cell in cells.items():
        if cell.margin is None:
            continue
        if name not in report.margins:
            raise TimingError(f"OpenSTA did not take up the margin of {name}")
        value, instances, arcs = report.margins[name]
        if abs(value - cell.margin.value) > 1e-9:
            raise TimingError(f"OpenSTA took {value} ns as the margin of {name}, "
                              f"the Liberty gives {cell.margin.value}")
        if not apply_margin:
            continue
        listed = [arc for arc in report.arcs if arc.cell == name]
        if len(listed) != arcs:
            raise TimingError(f"{name}: {arcs} arcs counted and {len(listed)} listed")
        starts = {}
        for arc in listed:
            starts.setdefault(arc.instance, set()).add(arc.start)
            if abs(arc.after - arc.before - cell.margin.value) > ROUNDING:
                raise TimingError(f"{arc.instance} {arc.start} to {arc.end} went from "
                                  f"{arc.before} to {arc.after} ns")
        if len(starts) != instances:
            raise TimingError(f"the margin reached {len(starts)} of the {instances} "
                              f"instances of {name}")
        for instance, found in starts.items():
            if found != set(cell.selects):
                raise TimingError(f"{instance}: the margin reached the arcs from "
                                  f"{' '.join(sorted(found))}, not from every select pin")
    rows = {row.name: row for row in report.rows("max_capacitance")}
    for pin, name in report.passes.items():
        output = pin.rsplit("/", 1)[-1]
        if pin not in rows:
            raise TimingError(f"no max_capacitance check of the pass output {pin}")
        limit = cells[name].passes[output]
        if abs(rows[pin].limit - limit) > ROUNDING:
            raise TimingError(f"OpenSTA holds {pin} to {rows[pin].limit} pF, "
                              f"the Liberty of {name} to {limit} pF")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

@dataclass
class Inputs:
    netlist:     Path
    spef:        Path
    sdc:         Path
    lib_dir:     Path                  # the library's Liberty folder
    pdk_root:    str
    flow_home:   str


def settings(libraries, inputs, cells, annotation, apply_margin, probes):
    margin_cells = [c for c in cells.values() if c.margin is not None]
    margins = " ".join(f"{c.name} {{{c.margin.value:.9g} {tcl_list(c.selects)} "
                       f"{tcl_list(c.passes)}}}" for c in margin_cells)
    passes = " ".join(f"{c.name} {tcl_list(c.passes)}" for c in cells.values() if c.passes)
    lines = [f"set liberty_files     {tcl_list(libraries)}",
             f"set netlist           {tcl_word(inputs.netlist)}",
             f"set top               {TOP}",
             f"set spef              {tcl_word(inputs.spef)}",
             f"set sdc               {tcl_word(inputs.sdc)}",
             f"set annotation_report {tcl_word(annotation)}",
             f"set margins           {{{margins}}}",
             f"set pass_outputs      {{{passes}}}",
             f"set apply_margin      {1 if apply_margin else 0}",
             f"set probes            {{{' '.join(tcl_list(p) for p in probes)}}}",
             f"source {tcl_word(SCRIPT)}",
             ""]
    return "\n".join(lines)


def run_corner(corner, inputs, folder, apply_margin=True, probes=()):
    """OpenSTA on the routed block at one corner, read and checked."""
    if shutil.which(TOOL) is None:
        raise TimingError(f"{TOOL} (OpenSTA) is not on PATH")
    if corner.name not in LIB_FILES:
        raise TimingError(f"corner {corner.name} has no library Liberty")
    own = Path(inputs.lib_dir) / Path(LIB_FILES[corner.name]).name
    kit = stdcell_liberty(corner, inputs.pdk_root)
    for label, path in (("netlist", inputs.netlist), ("SPEF", inputs.spef), ("SDC", inputs.sdc),
                        ("kit Liberty", kit), ("Liberty", own)):
        if not Path(path).is_file():
            raise TimingError(f"no {label} {path}")
    cells = {cell.name: cell for cell in library_cells(own)}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    annotation = folder / "annotation.txt"
    script = folder / "run.tcl"
    script.write_text(settings([kit, own], inputs, cells, annotation, apply_margin, probes))
    run = subprocess.run([TOOL, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, cwd=folder)
    (folder / "sta.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        errors = [line for line in run.stdout.splitlines() if line.startswith("Error")]
        raise TimingError(f"{TOOL} exited {run.returncode}: "
                          f"{errors[-1] if errors else run.stderr.strip()[-300:]}")
    if run.stderr.strip():
        raise TimingError(f"{TOOL} wrote to its error stream: {run.stderr.strip()[:300]}")

    report = parse(run.stdout)
    check(report, cells, apply_margin)
    return Result(corner.name, report, rc_note(corner, inputs.flow_home))


def rc_note(corner, flow_home):
    if corner.rc == "typical":
        return ""
    rules = rc_rules(flow_home)
    if len(rules) == 1:
        return (f"the {corner.name} run uses the flow's SPEF, which OpenRCX extracted with the "
                f"platform's one set of rules ({rules[0].name}), not the {corner.rc} RC of "
                f"the specification")
    if not rules:
        return (f"the {corner.name} run uses the flow's SPEF, and the platform under "
                f"{flow_home} shows no OpenRCX rules; the specification asks {corner.rc} RC")
    return (f"the {corner.name} run uses the flow's SPEF, while the platform holds the rule "
            f"files {' '.join(r.name for r in rules)}; the specification asks {corner.rc} RC")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def margin_text(result):
    parts = []
    for name, (value, instances, arcs) in result.report.margins.items():
        parts.append(f"{value:.6f} ns on {arcs} arcs of {instances} {name}")
    return ", ".join(parts) or "none"


def slack_text(row):
    return f"{row.slack:10.6f}" if row else f"{'none':>10}"


def show(results):
    print("The worst slack of each check and the count of limit violations at each corner "
          "are listed below, in ns.")
    print(f"{'corner':8}{'setup':>11}{'hold':>11}{'recovery':>11}{'removal':>11}"
          f"{'violations':>12}  margin")
    for result in results:
        print(f"{result.corner:8}" + "".join(f" {slack_text(result.worst(n))}" for n in SLACKS)
              + f"{len(result.violations):12d}  {margin_text(result)}")

    for result in results:
        for name in SLACKS:
            row = result.worst(name)
            if row:
                print(f"{result.corner:4} {name:16} {row.slack:10.6f} ns  {row.name}, "
                      f"group {row.group}  {'FAIL' if row.failed else 'pass'}")
        for pin, cell, row in result.pass_rows():
            print(f"{result.corner:4} {'max_capacitance':16} {row.value:10.6f} pF  {pin} "
                  f"({cell}), limit {row.limit:g} pF  {'FAIL' if row.failed else 'pass'}")
        for name, row in result.violations:
            if name == "max_capacitance" and row.name in result.report.passes:
                continue
            unit = {"max_slew": " ns", "max_capacitance": " pF", "max_fanout": ""}[name]
            print(f"{result.corner:4} {name:16} {row.value:10.6g}{unit}  {row.name}, "
                  f"limit {row.limit:g}{unit}  FAIL")
        if result.rc_note:
            print(f"{result.corner:4} note: {result.rc_note}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.timing")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="corner name, repeated; default every locked corner")
    parser.add_argument("--netlist", default=str(BLOCK / f"{TOP}.v"))
    parser.add_argument("--spef", default=str(BLOCK / f"{TOP}.spef"))
    parser.add_argument("--sdc", default=str(BLOCK / f"{TOP}.sdc"))
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of the library's Liberty")
    parser.add_argument("--out", default=str(ROOT / "build" / "timing"))
    args = parser.parse_args(argv)

    started = time.monotonic()
    results, status = [], 0
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise TimingError("PDK_ROOT is not set")
        inputs = Inputs(Path(args.netlist), Path(args.spef), Path(args.sdc), Path(args.lib),
                        pdk_root, os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        found = corners()
        names = args.corners or list(found)
        unknown = [name for name in names if name not in found]
        if unknown:
            raise TimingError(f"no locked corner {' '.join(unknown)}")
    except TimingError as error:
        print(f"timing: error: {error}", file=sys.stderr)
        return 2

    for name in names:
        try:
            results.append(run_corner(found[name], inputs, Path(args.out) / name))
        except TimingError as error:
            print(f"timing: error: {name}: {error}", file=sys.stderr)
            status = 2

    if results:
        show(results)
    failed = [r.corner for r in results if not r.passed]
    if failed and status == 0:
        status = 1
    verdict = {0: "pass", 1: f"FAIL at {' '.join(failed)}", 2: "cannot run"}[status]
    print(f"timing: {verdict}, {time.monotonic() - started:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
