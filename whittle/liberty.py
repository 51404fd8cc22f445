# ---------------------------------------------------------------------------
# liberty.py
# Liberty tables, writer and reader
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Library content
# ---------------------------------------------------------------------------

@dataclass
class Table:
    slews:  list                       # ns, index_1
    loads:  list                       # pF, index_2, empty for an input's table
    values: list                       # rows by slew


@dataclass
class Timing:
    related: str
    sense:   str                       # positive_unate, negative_unate
    when:    str = ""
    tables:  dict = field(default_factory=dict)        # cell_rise, rise_transition, ...


@dataclass
class Power:
    related: str                       # empty for an input pin's own energy
    when:    str = ""
    tables:  dict = field(default_factory=dict)        # rise_power, fall_power


@dataclass
class Pin:
    name:             str
    direction:        str
    function:         str = ""
    capacitance:      float = 0.0      # pF
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_capacitance:  float = 0.0
    min_capacitance:  float = 0.0
    timings:          list = field(default_factory=list)
    powers:           list = field(default_factory=list)


@dataclass
class Cell:
    name:    str
    area:    float                     # um2
    leakage: list = field(default_factory=list)        # (when, pW)
    pins:    list = field(default_factory=list)
    margin:  float = None              # ns, select arcs driven through a pass output


@dataclass
class Library:
    name:        str
    process:     str
    voltage:     float                 # V
    temperature: float                 # C
    comment:     str = ""
    cells:       list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(kind, table):
    if table.loads:
        return f"{kind}_{len(table.slews)}x{len(table.loads)}"
    return f"passive_{kind}_{len(table.slews)}"


def templates(library):
    """Every table shape the library uses, with the first table of that shape."""
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            for group, kind, owners in (("lu_table_template", "delay", pin.timings),
                                        ("power_lut_template", "power", pin.powers)):
                for owner in owners:
                    for table in owner.tables.values():
                        name = template_name(kind, table)
                        found[name] = (group, name, len(table.slews), len(table.loads), table)
    return [found[name] for name in sorted(found)]


def table_lines(kind, table, indent):
    pad = " " * indent
    template = template_name("power" if kind.endswith("power") else "delay", table)
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({index(table.slews)});"]
    if table.loads:
        lines.append(f"{pad}  index_2 ({index(table.loads)});")
        rows = [index(row) for row in table.values]
    else:
        rows = [index(table.values)]
    separator = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({separator.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(cell):
    out = [f"  cell ({cell.name}) {{"]
    if cell.margin is not None:
        out.append(f"    /* select-arc margin with sg13g2_inv_1 driving the data pins: "
                   f"{number(cell.margin)} ns */")
    out.append(f"    area : {number(cell.area)};")
    if cell.leakage:
        mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
        out.append(f"    cell_leakage_power : {number(mean)};")
    for when, value in cell.leakage:
        out += ["    leakage_power () {",
                f"      value : {number(value)};",
                f'      when : "{when}";',
                "    }"]

    for pin in cell.pins:
        out += [f"    pin ({pin.name}) {{",
                f'      direction : "{pin.direction}";']
        if pin.direction == "input":
            out += [f"      capacitance : {number(pin.capacitance)};",
                    f"      rise_capacitance : {number(pin.rise_capacitance)};",
                    f"      fall_capacitance : {number(pin.fall_capacitance)};"]
        else:
            out.append(f'      function : "{pin.function}";')
            out.append(f"      min_capacitance : {number(pin.min_capacitance)};")
            out.append(f"      max_capacitance : {number(pin.max_capacitance)};")
        for timing in pin.timings:
            out += ["      timing () {",
                    f'        related_pin : "{timing.related}";',
                    f"        timing_sense : {timing.sense};",
                    "        timing_type : combinational;"]
            if timing.when:
                out.append(f'        when : "{timing.when}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += table_lines(kind, timing.tables[kind], 8)
            out.append("      }")
        for power in pin.powers:
            out.append("      internal_power () {")
            if power.related:
                out.append(f'        related_pin : "{power.related}";')
            if power.when:
                out.append(f'        when : "{power.when}";')
            for kind in ("rise_power", "fall_power"):
                out += table_lines(kind, power.tables[kind], 8)
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def write(library, generator):
    """Liberty text of the library, headed by the generator's name."""
    lines = [f"/* Generated by {generator}. Do not edit. */",
             f"/* {library.comment} */" if library.comment else None,
             f"library ({library.name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(library.temperature)};",
             f"  nom_voltage : {number(library.voltage)};",
             f"  operating_conditions ({library.name}) {{",
             "    process : 1;",
             f"    temperature : {number(library.temperature)};",
             f"    voltage : {number(library.voltage)};",
             "  }",
             f"  default_operating_conditions : {library.name};"]
    lines = [line for line in lines if line is not None]

    for group, name, _, loads, table in templates(library):
        lines.append(f"  {group} ({name}) {{")
        lines.append("    variable_1 : input_transition_time;" if group == "power_lut_template"
                     else "    variable_1 : input_net_transition;")
        if loads:
            lines.append("    variable_2 : total_output_net_capacitance;")
        lines.append(f"    index_1 ({index(table.slews)});")
        if loads:
            lines.append(f"    index_2 ({index(table.loads)});")
        lines.append("  }")

    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    args:       list
    attributes: dict = field(default_factory=dict)     # name: value or list of args
    groups:     list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} "
                               f"{label} groups, not one")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            yield line, word
        line += word.count("\n")
        position = match.end()


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"text ends where {expected or 'more'} was expected")
        line, word = stream[position]
        if expected is not None and word != expected:
            raise LibertyError(f"line {line}: {expected!r} expected, {word!r} found")
        position += 1
        return line, word

    def arguments():
        take("(")
        args = []
        while stream[position][1] != ")" if position < len(stream) else False:
            args.append(unquote(take()[1]))
            if position < len(stream) and stream[position][1] == ",":
                take(",")
        take(")")
        return args

    def body(group):
        while True:
            line, word = take()
            if word == "}":
                return group
            if position < len(stream) and stream[position][1] == ":":
                take(":")
                value = unquote(take()[1])
                take(";")
                group.attributes[word] = value
                continue
            args = arguments()
            if position < len(stream) and stream[position][1] == "{":
                take("{")
                group.groups.append(body(Group(word, args)))
            else:
                take(";")
                group.attributes[word] = args

    line, word = take()
    if word != "library":
        raise LibertyError(f"line {line}: the text does not start with a library group")
    library = Group("library", arguments())
    take("{")
    body(library)
    if position != len(stream):
        raise LibertyError(f"line {stream[position][0]}: text follows the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def values(group):
    """The rows of a table group's values as lists of floats."""
    rows = group.attributes.get("values")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"table {group.kind} has no values")
    try:
        return [[float(v) for v in row.split(",")] for row in rows]
    except ValueError:
        raise LibertyError(f"table {group.kind} has a value that is no number") from None


def axis(group, name):
    found = group.attributes.get(name)
    if not isinstance(found, list) or len(found) != 1:
        raise LibertyError(f"table {group.kind} has no {name}")
    try:
        return [float(v) for v in found[0].split(",")]
    except ValueError:
        raise LibertyError(f"table {group.kind} has an {name} that is no number") from None
