# ---------------------------------------------------------------------------
# test_tree64_energy.py
# tree64_energy of the TG tree against a hand count
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from whittle import spice, tree64
from whittle.tree64 import INPUTS, LEVELS, LOAD_GATES

ROOT      = spice.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "wt_tgmux2_1.spice"
LIBERTY   = ROOT / "lib" / "whittle_tt_1p20V_25C.lib"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS    = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
Z1        = 0.34                       # um, the kit's default diffusion length

# S1, S6 and S3 each rise and fall back
VECTORS = [(0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 1),
           (0, 0, 0, 0, 0, 0), (0, 0, 1, 0, 0, 0), (0, 0, 0, 0, 0, 0)]

# Every tree node follows S1 and S6 under TOGGLING and none moves under QUIET,
# so the select drivers draw the same charge in both runs
TOGGLING = tuple((k & 1) ^ ((k >> 5) & 1) for k in range(INPUTS))
QUIET    = (0,) * INPUTS

# Bounds of bench over count. The select drivers' short-circuit and Miller
# charge is not counted, and lifted the select part by 1.01 to 1.26 a level
# pair at tt; a factor of 2 or a supply left out falls outside both
SELECT_BOUNDS = (0.85, 1.4)
DATA_BOUNDS   = (0.8, 1.25)


# ---------------------------------------------------------------------------
# Capacitances
# ---------------------------------------------------------------------------

def liberty_capacitance(text, cell, pin):
    """A pin's capacitance in F from a Liberty text in pF."""
    body = text[re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)", text).end():]
    body = body[re.search(rf"pin\s*\(\s*\"?{pin}\"?\s*\)", body).end():]
    return float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", body)[1]) * 1e-12


def model_parameters(text, device, names):
    """Parameters of one PSP device from the kit's parameter file.

    Only the leading number of a value is read, which drops the corner
    multiplier; that multiplier is 1 at tt, the corner of this test."""
    start = text.index(f".model sg13g2_{device}_psp")
    block = text[start:start + 40000]
    return {name: float(re.search(rf"\b{name}\s*=\s*'?([\d.eE+-]+)", block)[1]) for name in names}


def junction_parameters(text, device):
    """Zero-bias junction capacitances and grading of one device."""
    return model_parameters(text, device, ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti",
                                           "vbirgat", "pbot", "psti", "pgat"))


def oxide_capacitance(text, device):
    """Gate oxide capacitance per area of one device, in F/um2."""
    found = model_parameters(text, device, ("toxo", "epsroxo"))
    return 8.854e-12 * found["epsroxo"] / found["toxo"] * 1e-12


def swing_factor(vbi, grading, vdd):
    """Mean of (1 + V/Vbi)^-p over a reverse bias from 0 to VDD."""
    return vbi / (vdd * (1 - grading)) * ((1 + vdd / vbi) ** (1 - grading) - 1)


def junction(parameters, area_um2, perimeter_um, width_um, vdd):
    """Charge over swing of one drain or source, in F.

    With SWJUNEXP = 0 the perimeter includes the gate edge, so the STI edge is
    the perimeter less the width."""
    p = parameters
    return (p["cjorbot"] * area_um2 * 1e-12 * swing_factor(p["vbirbot"], p["pbot"], vdd)
            + p["cjorsti"] * (perimeter_um - width_um) * 1e-6 * swing_factor(p["vbirsti"], p["psti"], vdd)
            + p["cjorgat"] * width_um * 1e-6 * swing_factor(p["vbirgat"], p["pgat"], vdd))


def number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([\d.eE+-]+)([fpnum]?)", word)
    return float(match[1]) * scale.get(match[2], 1.0)


def net_capacitance(netlist, net, junctions, vdd):
    """Diffusion and wiring on one net of the extracted wt_tgmux2_1, in F."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            width = number(values["w"]) * 1e6
            for terminal, area, perimeter in ((1, "ad", "pd"), (3, "as", "ps")):
                if words[terminal] == net:
                    total += junction(junctions[words[5]], number(values[area]) * 1e12,
                                      number(values[perimeter]) * 1e6, width, vdd)
        elif words and words[0].startswith("Cw") and net in words[1:3]:
            total += number(words[3])
    return total


@pytest.fixture(scope="module")
def counted():
    """VDD and the capacitance of every node that can switch, in F."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for path in (EXTRACTED, LIBERTY, pdk_root / KIT_LIB, pdk_root / MODELS):
        if not path.is_file():
            pytest.fail(f"the hand count needs {path}; make library builds the netlist")
    vdd = spice.corners()["tt"].vdd
    models = (pdk_root / MODELS).read_text()
    junctions = {"sg13_lv_nmos": junction_parameters(models, "lv_nmos"),
                 "sg13_lv_pmos": junction_parameters(models, "lv_pmos")}
    library = LIBERTY.read_text()
    netlist = EXTRACTED.read_text()

    # fixture inverters
    gate = liberty_capacitance((pdk_root / KIT_LIB).read_text(), "sg13g2_inv_1", "A")
    drain = (junction(junctions["sg13_lv_nmos"], tree64.WN * Z1, 2 * (tree64.WN + Z1), tree64.WN, vdd)
             + junction(junctions["sg13_lv_pmos"], tree64.WP * Z1, 2 * (tree64.WP + Z1), tree64.WP, vdd))

    # wt_tgmux2_1 sides and selects
    output_side = net_capacitance(netlist, "Y", junctions, vdd)
    input_side = {pin: net_capacitance(netlist, pin, junctions, vdd) for pin in ("A0", "A1")}
    select = {pin: liberty_capacitance(library, "wt_tgmux2_1", pin) for pin in ("S", "S_N")}

    # The conducting TG's channel is counted at half its oxide capacitance,
    # since each device turns off within a threshold of one rail
    channel = 0.5 * tree64.L * (tree64.WN * oxide_capacitance(models, "lv_nmos")
                                + tree64.WP * oxide_capacitance(models, "lv_pmos"))

    capacitance = {}
    for level in range(1, LEVELS + 1):
        width = max(2 ** (LEVELS - level), 1)
        fanout = 2 ** (LEVELS - level)
        capacitance[f"s{level}"] = fanout * select["S"] + width * drain
        capacitance[f"s{level}_n"] = fanout * select["S_N"] + width * (gate + drain)
        for index in range(fanout):
            pin = "A1" if index % 2 else "A0"
            name = "y" if level == LEVELS else f"n{level}_{index}"
            load = LOAD_GATES * gate if level == LEVELS else input_side[pin]
            capacitance[name] = output_side + channel + load
    return vdd, capacitance


def node_values(bits, data):
    """Logic level of every switching node of the TG tree."""
    values = {}
    for level, bit in enumerate(bits, 1):
        values[f"s{level}"], values[f"s{level}_n"] = bit, 1 - bit
    inputs = list(data)
    for level in range(1, LEVELS + 1):
        outputs = [inputs[2 * index + bits[level - 1]] for index in range(len(inputs) // 2)]
        for index, value in enumerate(outputs):
            values["y" if level == LEVELS else f"n{level}_{index}"] = value
        inputs = outputs
    return values


def rising(old, new, data):
    before, after = node_values(old, data), node_values(new, data)
    return sorted(node for node in after if after[node] > before[node])


def hand_count(vdd, capacitance, vectors, data, part):
    """C times VDD squared over every select or tree node that rises, in J."""
    total = 0.0
    for old, new in zip(vectors, vectors[1:]):
        nodes = [node for node in rising(old, new, data) if (node[0] == "s") == (part == "select")]
        total += sum(capacitance[node] for node in nodes) * vdd ** 2
    return total


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Bench energy of the TG tree over VECTORS, in J, for each data pattern."""
    folder = tmp_path_factory.mktemp("tree64_energy")
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    plans = {}
    for name, data in (("quiet", QUIET), ("toggling", TOGGLING)):
        where = tree64.corner_setting("tt", None, folder / name, environ=environ)
        plans[name] = (tree64.plan_energies(where, ["tg"], VECTORS, data, 1), data)
    tree64.execute([plan for plan, _ in plans.values()], 2)
    return {name: tree64.finish(plan, data)["tg"] * (len(VECTORS) - 1)
            for name, (plan, data) in plans.items()}


# ---------------------------------------------------------------------------
# Charge meter
# ---------------------------------------------------------------------------

METER_VDD  = 1.2
METER_R    = 1e3                       # ohm, in series with the capacitor
METER_C    = 100e-15                   # F
METER_LEAK = 1e6                       # ohm, straight across the supply
METER_STOP = 20.0                      # ns


def meter_deck(meter=True):
    """A supply ramped at 1 ns into an RC and a leak, metered as the bench does."""
    lines = ["* charge meter against C times V and the leak's integral",
             f"vmeas vdd 0 pwl(0 0 1n 0 1.05n {METER_VDD:g})",
             f"rseries vdd a {METER_R:g}",
             f"cload a 0 {METER_C:g}",
             f"rleak vdd 0 {METER_LEAK:g}"]
    if meter:
        lines += tree64.charge_meter()
    lines += [".control", "save v(qmeter)",
              f"tran {tree64.ns(tree64.ENERGY_STEP_NS / 10)} {tree64.ns(METER_STOP)} 0 "
              f"{tree64.ns(tree64.ENERGY_STEP_NS)}",
              *tree64.charge_readout(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_meter_against_hand_count(tmp_path):
    one = tree64.Run("meter", tmp_path / "meter", meter_deck())
    tree64.run_all([one], 1)
    assert not one.error, one.error

    # The capacitor ends charged to VDD, and the leak sees the supply's ramp
    leak = METER_VDD * (METER_STOP - 1.025) * 1e-9 / METER_LEAK
    count = -(METER_C * METER_VDD + leak)
    measured = tree64.read_measures(one.log)["charge"]
    print(f"meter: {measured * 1e15:.3f} fC, count {count * 1e15:.3f} fC")
    assert measured == pytest.approx(count, rel=1e-3)


def test_meter_readout_without_meter_fails(tmp_path):
    one = tree64.Run("meter", tmp_path / "meter", meter_deck(meter=False))
    tree64.run_all([one], 1)
    assert one.error and "charge" not in tree64.read_measures(one.log)


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_count_switches_the_expected_nodes():
    rises = [rising(old, new, TOGGLING) for old, new in zip(VECTORS, VECTORS[1:])]
    tree = [node for node in rises[0] if node[0] in "ny"]
    assert "y" in rises[0] and "s1" in rises[0] and len(tree) == 32
    assert rises[2] == ["s6", "y"]
    assert rises[3] == ["s6_n"]
    assert rises[4] == ["s3"] and rises[5] == ["s3_n"]
    assert all(node[0] == "s" for old, new in zip(VECTORS, VECTORS[1:]) for node in rising(old, new, QUIET))


def test_select_energy_against_hand_count(counted, measured):
    vdd, capacitance = counted
    count = hand_count(vdd, capacitance, VECTORS, QUIET, "select")
    ratio = measured["quiet"] / count
    print(f"select drivers: bench {measured['quiet'] * 1e15:.1f} fJ, count {count * 1e15:.1f} fJ, "
          f"ratio {ratio:.3f}")
    assert SELECT_BOUNDS[0] <= ratio <= SELECT_BOUNDS[1]


def test_data_path_energy_against_hand_count(counted, measured):
    """The TOGGLING run less the QUIET one is the charge drawn through the data pins."""
    vdd, capacitance = counted
    count = hand_count(vdd, capacitance, VECTORS, TOGGLING, "tree")
    difference = measured["toggling"] - measured["quiet"]
    ratio = difference / count
    print(f"data drivers: bench {difference * 1e15:.1f} fJ, count {count * 1e15:.1f} fJ, ratio {ratio:.3f}")
    assert DATA_BOUNDS[0] <= ratio <= DATA_BOUNDS[1]
