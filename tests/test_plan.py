# ---------------------------------------------------------------------------
# test_plan.py
# Candidate plans and the candidates they refuse
# ---------------------------------------------------------------------------

from collections import Counter

import pytest

from whittle import plan as planning
from whittle import study
from whittle.plan import PlanError


def signal_pins(plan):
    """Drivers and loads of each net, from the cells' pin roles."""
    drivers, loads = Counter(), Counter()
    for instance in plan.instances:
        for pin, net in instance.pins.items():
            if pin in ("Y", "S", "S_N"):
                kind = plan.cells[instance.cell].kind
                (drivers if kind == "selbuf" or pin == "Y" else loads)[net] += 1
            else:
                loads[net] += 1
    return drivers, loads


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("n, k, levels", [
    (6, 3, ["tg", "tg", "tri", "tg", "tg", "tri"]),
    (6, 4, ["tg", "tri", "tg", "tg", "tg", "tri"]),
    (6, 1, ["tri"] * 6),
    (6, 6, ["tg"] * 5 + ["tri"]),
    (5, 2, ["tri", "tg", "tri", "tg", "tri"]),
    (1, 1, ["tri"]),
])
def test_groups_close_with_a_tri_level_and_the_short_one_is_at_the_data_side(n, k, levels):
    plan = planning.make(n, k)
    assert plan.levels == levels
    assert [len(group) for group in plan.groups][1:] == [k] * (len(plan.groups) - 1)
    assert len(plan.groups[0]) == (n % k or k)
    assert sum(plan.groups, []) == list(range(1, n + 1))


def test_pure_tg_tree_has_no_tri_level_and_no_tri_cell():
    plan = planning.make(6, pure_tg=True)
    assert plan.levels == ["tg"] * 6
    assert plan.k is None and plan.name == "n6_puretg_tg1_d1"
    assert {cell.kind for cell in plan.cells.values()} == {"tg", "selbuf"}


# ---------------------------------------------------------------------------
# Select buffers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("n, driver, fingers", [
    (6, 1, [32, 16, 8, 4, 2, 1]),
    (3, 1, [4, 2, 1]),
    (5, 2, [32, 16, 8, 4, 2]),
    (3, 3, [12, 6, 3]),
])
def test_select_buffer_fingers_scale_with_the_level_and_the_driver(n, driver, fingers):
    plan = planning.make(n, 1, driver=driver)
    assert plan.fingers == fingers
    buffers = {i.level: plan.cells[i.cell] for i in plan.instances if i.name.startswith("selbuf")}
    assert [buffers[level].params["fingers"] for level in range(1, n + 1)] == fingers


# ---------------------------------------------------------------------------
# Instances and nets
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("n, k", [(3, 2), (6, 3), (4, None)])
def test_every_net_has_one_driver_and_the_tree_reaches_y(n, k):
    plan = planning.make(n, k, pure_tg=k is None)
    assert len(plan.stage_instances()) == 2 ** n - 1
    assert len(plan.instances) == 2 ** n - 1 + n
    drivers, loads = signal_pins(plan)
    ports = set(plan.inputs)
    for net in plan.nets():
        assert drivers[net] == (0 if net in ports else 1), net
        assert loads[net] >= 1 or net == "y", net
    assert drivers["y"] == 1 and loads["y"] == 0
    assert all(loads[f"d{index}"] == 1 for index in range(2 ** n))
    for level in range(1, n + 1):
        assert loads[f"s{level}"] == loads[f"s{level}_n"] == 2 ** (n - level)


def test_names_say_the_widths_and_the_layout():
    plan = planning.make(6, 3, tg_width=2, driver=1)
    assert plan.name == "n6_k3_tg2_d1"
    assert "wts_tgmux2_n1480_p2240" in plan.cells
    assert "wts_tmux2i_n1480_p2240" in plan.cells
    assert {name for name in plan.cells if "selbuf" in name} == {
        f"wts_selbuf_f{count}" for count in (32, 16, 8, 4, 2, 1)}
    assert planning.make(4, 2, tg_width=1.5).name == "n4_k2_tg1p5_d1"


@pytest.mark.parametrize("factor, nmos, pmos", [
    (1.0, 740, 1120), (2.0, 1480, 2240), (0.5, 370, 560), (1.5, 1120, 1680), (1.01, 760, 1140),
])
def test_tg_widths_split_into_fingers_on_the_grid(factor, nmos, pmos):
    cell = next(c for c in planning.make(3, 3, tg_width=factor).cells.values() if c.kind == "tg")
    assert cell.params == {"tg_wn": nmos, "tg_wp": pmos}
    assert cell.name == f"wts_tgmux2_n{nmos}_p{pmos}"


def test_a_candidate_cell_never_takes_a_library_cells_name(tmp_path):
    config = tmp_path / "whittle.toml"
    config.write_text('[library]\ncells = ["wt_tgmux2_1", "wts_selbuf_f2"]\n')
    with pytest.raises(PlanError) as caught:
        planning.make(3, 2, config=config)
    assert caught.value.field == "cells"
    assert not set(planning.make(6, 3).cells) & planning.library_cells()


def test_a_missing_library_list_fails(tmp_path):
    with pytest.raises(PlanError, match="library"):
        planning.make(3, 2, config=tmp_path / "missing.toml")


# ---------------------------------------------------------------------------
# Bad candidates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, field", [
    ({"n": 0, "k": 1}, "n"),
    ({"n": 9, "k": 1}, "n"),
    ({"n": "six", "k": 1}, "n"),
    ({"n": 2.5, "k": 1}, "n"),
    ({"n": 6, "k": 0}, "k"),
    ({"n": 6, "k": 7}, "k"),
    ({"n": 6, "k": -1}, "k"),
    ({"n": 6}, "k"),
    ({"n": 6, "k": 2, "pure_tg": True}, "k"),
    ({"n": 6, "k": 2, "tg_width": 2.01}, "tg_width"),
    ({"n": 6, "k": 2, "tg_width": 0.49}, "tg_width"),
    ({"n": 6, "k": 2, "tg_width": "wide"}, "tg_width"),
    ({"n": 6, "k": 2, "tg_width": float("nan")}, "tg_width"),
    ({"n": 6, "k": 2, "tg_width": 0}, "tg_width"),
    ({"n": 6, "k": 2, "driver": 0}, "driver"),
    ({"n": 6, "k": 2, "driver": -1}, "driver"),
    ({"n": 6, "k": 2, "driver": 1.5}, "driver"),
    ({"n": 8, "k": 2, "driver": 2}, "driver"),
])
def test_a_bad_candidate_names_its_field(arguments, field):
    with pytest.raises(PlanError) as caught:
        planning.make(**arguments)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{field}:")


@pytest.mark.parametrize("arguments", [
    {"n": 1, "k": 1},
    {"n": 8, "k": 8},
    {"n": 6, "k": 2, "tg_width": 2.0},
    {"n": 6, "k": 2, "tg_width": 0.5},
    {"n": 5, "k": 2, "driver": 2},
    {"n": "6", "k": "3", "driver": "1"},
])
def test_candidates_at_the_limits_are_planned(arguments):
    assert planning.make(**arguments).n == int(arguments["n"])


def test_a_bad_candidate_writes_nothing(tmp_path, capsys):
    folder = tmp_path / "study"
    status = study.main(["route", "--n", "6", "--k", "3", "7", "--study", str(folder)])
    assert status == 2
    assert "k: 7 is outside 1..n" in capsys.readouterr().err
    assert not folder.exists()


def test_a_request_without_k_or_pure_tg_fails(tmp_path, capsys):
    folder = tmp_path / "study"
    assert study.main(["route", "--n", "3", "--study", str(folder)]) == 2
    assert "k:" in capsys.readouterr().err
    assert not folder.exists()


def test_requests_drop_a_repeated_candidate():
    asked = study.requests(["3"], ["2", "2"], True, ["1"], ["1"])
    assert [planning.make(**request).name for request in asked] == ["n3_k2_tg1_d1", "n3_puretg_tg1_d1"]
