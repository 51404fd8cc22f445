# ---------------------------------------------------------------------------
# test_driven_path.py
# wt_tgmux2_1 behind kit drivers, OpenSTA against ngspice
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from whittle import characterise, liberty, spice
from whittle.spice import ROOT

CASES     = ROOT / "tests" / "cases" / "driven"
EXTRACTED = ROOT / "build" / "extracted"
KIT_LIB   = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
SLEW      = 0.05                       # ns, 20% to 80%, at din and sin
NETLISTS  = ("wt_tgmux2_1", "wt_selbuf_4", "sg13g2_inv_1", "sg13g2_buf_1")
SHARE     = 0.05                       # tolerance of signoff's arcs check
FLOOR     = 2e-3                       # ns, the same check's floor
MISS      = "listed miss whittle-tree:case:tgmux-driven-path in signoff/pending"

# Start edge, start port, ngspice bench and edge at Y of each case
CASE_PATHS = {
    "data_rise":           ("rise", "din", "data",    "fall"),
    "data_fall":           ("fall", "din", "data",    "rise"),
    "select_a1_high_rise": ("rise", "sin", "a1_high", "rise"),
    "select_a1_high_fall": ("fall", "sin", "a1_high", "fall"),
    "select_a0_high_rise": ("rise", "sin", "a0_high", "fall"),
    "select_a0_high_fall": ("fall", "sin", "a0_high", "rise"),
}
LIGHT = 0.001                          # pF, the light load of the second comparison


class DrivenError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Acceptance and readers
# ---------------------------------------------------------------------------

def short(sta, ngspice):
    """OpenSTA lies more than the arcs tolerance below ngspice."""
    return sta < ngspice * (1 - SHARE) and sta < ngspice - FLOOR


def read_cases(text, scale):
    """Delays in ns of the 'case NAME VALUE' lines, every case once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["case"]:
            continue
        if len(words) != 3 or words[1] not in CASE_PATHS or words[1] in found:
            raise DrivenError(f"line {line!r} does not read")
        try:
            found[words[1]] = float(words[2]) * scale
        except ValueError:
            raise DrivenError(f"line {line!r} holds no number") from None
    missing = sorted(set(CASE_PATHS) - set(found))
    if missing:
        raise DrivenError(f"no delay for {' '.join(missing)}")
    return found


def max_capacitance(corner):
    """The max_capacitance that the committed Liberty gives Y of wt_tgmux2_1."""
    cell = liberty.read(ROOT / characterise.LIB_FILES[corner]).one("cell", "wt_tgmux2_1")
    return float(cell.one("pin", "Y").attributes["max_capacitance"])


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

def run_sta(corner, load):
    if shutil.which("sta") is None:
        raise DrivenError("sta is not on PATH")
    pdk_root = spice.kit()[0]
    kit = f"{pdk_root}/{spice.KIT}/libs.ref/sg13g2_stdcell/lib/{KIT_LIB[corner]}"
    environ = dict(os.environ,
                   DRIVEN_LIBERTY=f"{kit} {ROOT / characterise.LIB_FILES[corner]}",
                   DRIVEN_NETLIST=str(CASES / "driven.v"),
                   DRIVEN_SLEW=f"{SLEW:g}", DRIVEN_LOAD=f"{load:g}")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "driven.tcl")],
                          env=environ, text=True, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0 or re.search(r"\b(error|warning)\b", done.stdout, re.I):
        raise DrivenError(f"sta exited {done.returncode}:\n{done.stdout}")
    if done.stdout.split()[-1:] != ["end"]:
        raise DrivenError(f"sta ended before its last path:\n{done.stdout}")
    return read_cases(done.stdout, 1e9)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

FIRST  = 1.0                           # ns, first edge of din and sin
SECOND = 4.0                           # ns, second edge
STOP   = 7.0                           # ns
SETTLE = 0.1                           # share of VDD from the rail before each edge


def instance(name, cell, connections):
    ports = spice.read_ports(EXTRACTED / f"{cell}.spice", cell)
    return f"x{name} {' '.join(connections[port] for port in ports)} {cell}"


def deck(corner, load):
    vdd = corner.vdd
    ramp = SLEW / 0.6
    supply = {"VDD": "vdd", "VSS": "0"}
    edge = (f"pwl(0 0 {FIRST}n 0 {FIRST + ramp:.6g}n {vdd:g} {SECOND}n {vdd:g} "
            f"{SECOND + ramp:.6g}n 0)")
    lines = [f"wt_tgmux2_1 behind kit drivers at {corner.name}",
             *spice.header(corner, spice.kit()[1]),
             *(f".include {EXTRACTED / f'{cell}.spice'}" for cell in NETLISTS),
             f"vvdd vdd 0 {vdd:g}",
             f"vdin din 0 {edge}",
             f"vsin sin 0 {edge}",
             f"vhold hold 0 {vdd:g}",
             instance("data_driver", "sg13g2_inv_1", dict(supply, A="din", Y="a0_data")),
             instance("data_hold", "sg13g2_inv_1", dict(supply, A="hold", Y="a1_data")),
             instance("data_mux", "wt_tgmux2_1", dict(supply, A0="a0_data", A1="a1_data",
                                                      S="0", S_N="vdd", Y="y_data")),
             f"cy_data y_data 0 {load:g}p"]

    # one select bench for each pair of held data levels
    for pattern in ("a1_high", "a0_high"):
        d0, d1 = ("vdd", "0") if pattern == "a1_high" else ("0", "vdd")
        net = lambda name: f"{name}_{pattern}"
        lines += [instance(f"input_{pattern}", "sg13g2_buf_1",
                           dict(supply, A="sin", X=net("select_in"))),
                  instance(f"buffer_{pattern}", "wt_selbuf_4",
                           dict(supply, A=net("select_in"), S=net("s"), S_N=net("s_n"))),
                  instance(f"a0_{pattern}", "sg13g2_inv_1", dict(supply, A=d0, Y=net("a0"))),
                  instance(f"a1_{pattern}", "sg13g2_inv_1", dict(supply, A=d1, Y=net("a1"))),
                  instance(f"mux_{pattern}", "wt_tgmux2_1",
                           dict(supply, A0=net("a0"), A1=net("a1"), S=net("s"), S_N=net("s_n"),
                                Y=net("y"))),
                  f"cy_{pattern} {net('y')} 0 {load:g}p"]

    lines += [".control", "set num_threads=1", f"tran 1p {STOP}n 0 1p"]
    half = vdd / 2
    for name, (start_edge, start, bench, y_edge) in CASE_PATHS.items():
        y = f"y_{bench}"
        at = FIRST if start_edge == "rise" else SECOND
        lines += [f"meas tran {name} trig v({start}) val={half:g} {start_edge}=1 td={at}n "
                  f"targ v({y}) val={half:g} {y_edge}=1 td={at}n",
                  f"meas tran {name}_before find v({y}) at={at - 0.05:g}n",
                  f"meas tran {name}_after find v({y}) at={at + 2.9:g}n",
                  f"echo case {name} $&{name}",
                  f"echo level {name} $&{name}_before $&{name}_after"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(corner, load, folder):
    for cell in NETLISTS:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            raise DrivenError(f"no build/extracted/{cell}.spice, run make extract")
    log = spice.run(deck(corner, load), folder, "driven")
    check_levels(log, corner.vdd)
    return read_cases(log, 1e9)


def check_levels(text, vdd):
    """Y moves from rail to rail on each edge, in the case's sense."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        try:
            levels[words[1]] = (float(words[2]), float(words[3]))
        except (IndexError, ValueError):
            raise DrivenError(f"line {line!r} does not read") from None
    for name, (_, _, _, y_edge) in CASE_PATHS.items():
        if name not in levels:
            raise DrivenError(f"no levels of Y for {name}")
        before, after = levels[name]
        low, high = (before, after) if y_edge == "rise" else (after, before)
        if low > SETTLE * vdd or high < (1 - SETTLE) * vdd:
            raise DrivenError(f"{name}: Y moves from {before:.3g} V to {after:.3g} V, "
                              f"not a {y_edge} from rail to rail")


# ---------------------------------------------------------------------------
# The driven paths
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured():
    """Delays of both tools at each corner, at the load limit and at 1 fF."""
    found = {}
    for name, corner in spice.corners().items():
        for label, load in (("limit", max_capacitance(name)), ("light", LIGHT)):
            folder = ROOT / "build" / "driven" / f"{name}_{label}"
            found[(name, label)] = (load, run_sta(name, load),
                                    run_ngspice(corner, load, folder))
    return found


@pytest.mark.parametrize("corner, kind", [
    pytest.param(corner, kind, id=f"{corner}-{kind}",
                 marks=[pytest.mark.xfail(strict=True, reason=MISS)])
    for corner in ("tt", "ss") for kind in ("data", "select")
])
def test_sta_meets_ngspice_at_the_load_limit(measured, corner, kind):
    load, sta, ngspice = measured[(corner, "limit")]
    lines = [f"{name}: OpenSTA {sta[name] * 1e3:.1f} ps, ngspice {ngspice[name] * 1e3:.1f} ps, "
             f"ratio {sta[name] / ngspice[name]:.3f}"
             for name in CASE_PATHS if name.startswith(kind)]
    print(f"{corner}, {load * 1e3:g} fF on Y\n" + "\n".join(lines))
    failed = [name for name in CASE_PATHS
              if name.startswith(kind) and short(sta[name], ngspice[name])]
    assert not failed, f"{corner}: OpenSTA short of ngspice on " + "; ".join(lines)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tools_agree_at_a_light_load(measured, corner):
    # With 1 fF on Y the driver adds little, and the two tools agree within
    # a band that a factor of 2 in either falls outside. The kit's Liberty of
    # sg13g2_inv_1 puts OpenSTA up to 17% above ngspice there at ss.
    load, sta, ngspice = measured[(corner, "light")]
    print(f"{corner}, {load * 1e3:g} fF on Y\n" + "\n".join(
        f"{name}: OpenSTA {sta[name] * 1e3:.1f} ps, ngspice {ngspice[name] * 1e3:.1f} ps, "
        f"ratio {sta[name] / ngspice[name]:.3f}" for name in CASE_PATHS))
    for name in CASE_PATHS:
        assert 0.75 < sta[name] / ngspice[name] < 1.3, \
            f"{corner} {name}: OpenSTA {sta[name] * 1e3:.1f} ps, ngspice {ngspice[name] * 1e3:.1f} ps"


# ---------------------------------------------------------------------------
# Acceptance and readers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sta, ngspice, expected", [
    (0.09510, 0.100, False),           # 4.9% below, 4.9 ps
    (0.09490, 0.100, True),            # 5.1% below
    (0.03810, 0.040, False),           # 1.9 ps below, 4.75%
    (0.03790, 0.040, True),            # 2.1 ps below, 5.25%
    (0.02000, 0.021, False),           # 4.8% below
    (0.12000, 0.100, False),           # above
])
def test_short_just_inside_and_past_each_limit(sta, ngspice, expected):
    assert short(sta, ngspice) is expected


def lines_of(values):
    return "\n".join(f"case {name} {value}" for name, value in values.items())


def test_cases_read_in_any_order():
    values = {name: k * 1e-11 for k, name in enumerate(reversed(list(CASE_PATHS)), 1)}
    found = read_cases("sta says\n" + lines_of(values) + "\nend\n", 1e9)
    assert found == pytest.approx({name: value * 1e9 for name, value in values.items()})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("case data_rise 1e-10\n", ""),     "no delay for data_rise"),
    (lambda text: text.replace("data_rise 1e-10", "data_rise x"), "holds no number"),
    (lambda text: text.replace("data_rise 1e-10", "data_rise"),   "does not read"),
    (lambda text: text + "case data_rise 1e-10\n",                 "does not read"),
    (lambda text: text + "case data_side 1e-10\n",                 "does not read"),
])
def test_garbled_or_missing_case_fails(edit, message):
    text = lines_of({name: 1e-10 for name in CASE_PATHS}) + "\n"
    with pytest.raises(DrivenError, match=message):
        read_cases(edit(text), 1e9)


def level_lines(vdd):
    """Levels of Y before and after each edge, every case moving as it should."""
    lines = []
    for name, (_, _, _, y_edge) in CASE_PATHS.items():
        before, after = (0.0, vdd) if y_edge == "rise" else (vdd, 0.0)
        lines.append(f"level {name} {before} {after}")
    return lines


# data_rise, the first line, is a falling Y
@pytest.mark.parametrize("first, message", [
    ("level data_rise 1.2 0.0",  None),
    ("level data_rise 1.2 0.11", None),
    ("level data_rise 1.2 0.13", "not a fall"),
    ("level data_rise 0.0 1.2",  "not a fall"),
    ("level data_rise 1.2 low",  "does not read"),
    ("",                         "no levels of Y for data_rise"),
])
def test_levels_of_y(first, message):
    text = "\n".join([first] + level_lines(1.2)[1:])
    if message is None:
        check_levels(text, 1.2)
    else:
        with pytest.raises(DrivenError, match=message):
            check_levels(text, 1.2)
