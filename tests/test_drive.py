# ---------------------------------------------------------------------------
# test_drive.py
# Drive check against sg13g2_inv_1
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from whittle import drive
from whittle.drive import DriveError, Measurement, ROOT

CASES = ROOT / "tests" / "cases" / "drive"
INVERTER = drive.STATES["sg13g2_inv_1"]
TMUX = drive.STATES["wt_tmux2i_1"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/whittle.toml", "sg13g2_inv_1",
                          "wt_tmux2i_1", "--to", str(folder)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff extract failed: {run.stdout}{run.stderr}"
    return folder


@pytest.fixture(scope="module")
def reference(extracted, tmp_path_factory):
    return drive.measure(extracted / "sg13g2_inv_1.spice", "sg13g2_inv_1", INVERTER,
                         tmp_path_factory.mktemp("reference"))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    cache = {}

    def measure(case, spec=INVERTER):
        if case not in cache:
            cache[case] = drive.measure(CASES / f"{case}.spice", case, spec,
                                        tmp_path_factory.mktemp(case))
        return cache[case]
    return measure


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, low, high, passed", [
    ("case_inv_past_high",   1.20, 1.30, False),
    ("case_inv_inside_high", 1.10, 1.20, True),
    ("case_inv_inside_low",  0.80, 0.90, True),
    ("case_inv_past_low",    0.70, 0.80, False),
])
def test_limit_on_each_side(case, low, high, passed, measured, reference):
    rows = drive.compare(measured(case), reference)
    assert [row.network for row in rows] == ["pull-down", "pull-up"]
    for row in rows:
        assert low < row.ratio < high, f"{row.network} ratio {row.ratio:.3f}"
        assert row.passed == passed


def test_reference_against_itself(reference):
    assert all(row.ratio == 1 and row.passed for row in drive.compare(reference, reference))


# ---------------------------------------------------------------------------
# Worst network and path
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, greater", [
    ("case_inv_weak_up",   "pull-up"),
    ("case_inv_weak_down", "pull-down"),
])
def test_greater_network_is_the_figure(case, greater, measured):
    result = measured(case)
    network, ohm = result.figure
    assert network == greater
    assert ohm == max(result.resistance(n) for n in drive.NETWORKS)


@pytest.mark.parametrize("case, weak", [
    ("case_tmux_weak_a0", "A0"),
    ("case_tmux_weak_a1", "A1"),
])
def test_worst_path_is_taken(case, weak, measured, reference):
    result = measured(case, TMUX)
    strong = measured("case_tmux", TMUX)
    for row in drive.compare(result, reference):
        paths = result.networks[row.network]
        assert row.path == weak and row.ohm == paths[weak]
        assert paths[weak] > 1.15 * paths[{"A0": "A1", "A1": "A0"}[weak]]
        assert row.ohm > strong.resistance(row.network)


def test_stack_against_hand_calculation(measured, reference):
    # Two series NMOS of 2 x 0.74 um against one of 0.74 um: R = 2 * R(W)/2 = R(W),
    # ratio 1. Velocity saturation pulls it below 1 and the upper device's body
    # effect pushes it up, both well inside 0.7 to 1.3, while a sizing error of
    # a factor 2 gives 0.5 or 2.
    ratio = measured("case_tmux", TMUX).resistance("pull-down") / reference.resistance("pull-down")
    assert 0.7 < ratio < 1.3


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

def test_resistance_of_a_resistor_and_a_current_source():
    volts = [0.6 + 0.01 * k for k in range(61)]
    assert drive.switching_resistance(volts, [v / 2500 for v in volts]) == pytest.approx(2500)

    # Mean of V/I for a constant 100 uA over 0.6 to 1.2 V is 0.9 V / 100 uA
    assert drive.switching_resistance(volts, [1e-4] * 61) == pytest.approx(9000)


@pytest.mark.parametrize("amps, message", [
    ([1e-4, 0.0, 1e-4],        "does not conduct at 0.9 V"),
    ([1e-4, -1e-4, 1e-4],      "does not conduct"),
    ([1e-4, float("nan"), 1e-4], "does not conduct"),
    ([1e-4, 1e-4],             "3 voltages and 2 currents"),
])
def test_resistance_refuses_bad_currents(amps, message):
    with pytest.raises(DriveError, match=message):
        drive.switching_resistance([0.6, 0.9, 1.2], amps)


@pytest.mark.parametrize("paths, expected", [
    ({"A0": 3000.0, "A1": 3100.0}, ("A1", 3100.0)),
    ({"A0": 3100.0, "A1": 3000.0}, ("A0", 3100.0)),
])
def test_worst_in_either_order(paths, expected):
    assert drive.worst(paths) == expected


@pytest.mark.parametrize("down, up, expected", [
    (3000.0, 4000.0, "pull-up"),
    (4000.0, 3000.0, "pull-down"),
])
def test_figure_in_either_order(down, up, expected):
    result = Measurement("case", 1, {"pull-down": {"A": down}, "pull-up": {"A": up}})
    assert result.figure == (expected, 4000.0)


def test_ratio_and_limit():
    assert drive.ratio(1600.0, 2, 3200.0) == 1.0
    assert drive.within(1.20) and drive.within(0.80)
    assert not drive.within(1.2001) and not drive.within(0.7999)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

GARBLED = {
    "no_ends":     ".subckt case Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n",
    "other_model": ".subckt case Y A VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.13u\n.ends case\n",
    "no_devices":  ".subckt case Y A VDD VSS\nCw0 A Y 1e-16\n.ends case\n",
    "other_cell":  ".subckt other Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends other\n",
    "bad_value":   ".subckt case Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u\n.ends case\n",
}


@pytest.mark.parametrize("name, message", [
    ("no_ends",     "has no .ends"),
    ("other_model", "line 2 is not understood"),
    ("no_devices",  "has no sg13_lv_nmos"),
    ("other_cell",  "is not .subckt case"),
    ("bad_value",   "line 2 is not understood"),
])
def test_garbled_netlist(name, message, tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(GARBLED[name])
    with pytest.raises(DriveError, match=message):
        drive.measure(netlist, "case", INVERTER, tmp_path / "run")


def test_truncated_and_missing_netlist(tmp_path):
    with pytest.raises(DriveError, match="line 7 is not understood"):
        drive.measure(CASES / "case_truncated.spice", "case_truncated", INVERTER, tmp_path)
    with pytest.raises(DriveError, match="no extracted netlist"):
        drive.measure(CASES / "case_nosuch.spice", "case_nosuch", INVERTER, tmp_path)


def test_ports_without_input_states(tmp_path):
    with pytest.raises(DriveError, match="ports A0 A1 S S_N have no level"):
        drive.measure(CASES / "case_tmux.spice", "case_tmux", INVERTER, tmp_path)


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DriveError, match="ngspice is not on PATH"):
        drive.measure(CASES / "case_tmux.spice", "case_tmux", TMUX, tmp_path)


def test_ngspice_error_without_osdi(tmp_path, monkeypatch):
    # A kit whose .spiceinit loads no OSDI leaves the PSP models undefined
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / "models").symlink_to(drive.kit()[1])
    (kit / ".spiceinit").write_text("* no osdi\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(DriveError, match="ngspice exited 1: Error"):
        drive.measure(CASES / "case_tmux.spice", "case_tmux", TMUX, tmp_path / "run")


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no vdown.txt"),
    (" v-sweep i(vdown0)\n", "has 0 rows, not 61"),
    (" v-sweep i(vother)\n 1.2 1e-4\n", "does not head its columns"),
    (" v-sweep i(vdown0)\n" + " 1.2 1e-4\n" * 60 + " 0.6 nan?\n", "no number"),
    (" v-sweep i(vdown0)\n" + "".join(f" {1.2 - 0.02 * k} 1e-4\n" for k in range(61)),
     "off the expected points"),
])
def test_garbled_sweep(text, message, tmp_path):
    data = tmp_path / "vdown.txt"
    if text is not None:
        data.write_text(text)
    with pytest.raises(DriveError, match=message):
        drive.read_sweep(data, "pull-down", 1)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, status", [
    ("case_inv_inside_high", 0),
    ("case_inv_past_low",    1),
    ("case_truncated",       2),
    ("case_nosuch",          2),
])
def test_exit_status(case, status, extracted, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(extracted / "sg13g2_inv_1.spice", folder)
    if (CASES / f"{case}.spice").is_file():
        shutil.copy(CASES / f"{case}.spice", folder)
    monkeypatch.setitem(drive.STATES, case, INVERTER)

    assert drive.main([case, "--extracted", str(folder), "--out", str(tmp_path / "out")]) == status
    output = capsys.readouterr()
    if status < 2:
        assert output.out.count(f"{case} ") == 3
        assert f"{'pass' if status == 0 else 'FAIL'}, limit 20%" in output.out
    else:
        assert f"drive: error: {case}" in output.err


def test_library_cell_within_limit(extracted, capsys):
    assert drive.main(["wt_tmux2i_1", "--extracted", str(extracted),
                       "--out", str(extracted / "out")]) == 0
    assert "wt_tmux2i_1      drive 1" in capsys.readouterr().out


def test_exit_status_without_states(extracted, tmp_path, capsys):
    assert drive.main(["case_inv_inside_high", "--extracted", str(extracted),
                       "--out", str(tmp_path)]) == 2
    assert "no input states for case_inv_inside_high" in capsys.readouterr().err


def test_exit_status_without_reference(tmp_path, capsys):
    assert drive.main(["wt_tmux2i_1", "--extracted", str(tmp_path), "--out", str(tmp_path)]) == 2
    assert "drive: error: sg13g2_inv_1: no extracted netlist" in capsys.readouterr().err
