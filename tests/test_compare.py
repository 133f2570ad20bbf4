"""Kit comparison tests"""

import json
import subprocess

import pytest

from wanderbits import characterise, compare, liberty, spice
from wanderbits.compare import CompareError
from wanderbits.liberty import LibertyError

CORNER = compare.CORNER


def result(name, rise, fall, corner=CORNER):
    cell = compare.cell_of(name)
    grid = [[0.0] * 5 for _ in range(5)]
    table = {"index_1": list(cell.slews["A"]), "index_2": list(cell.loads),
             "cell_rise": [row[:] for row in grid], "cell_fall": [row[:] for row in grid],
             "rise_power": [row[:] for row in grid], "fall_power": [row[:] for row in grid]}
    i, j = compare.POINT
    table["cell_rise"][i][j], table["cell_fall"][i][j] = rise, fall
    table["rise_power"][i][j], table["fall_power"][i][j] = 0.004, 0.002
    pin = {"rise_capacitance": [0.002] * 5, "fall_capacitance": [0.004] * 5}
    return {"cell": name, "part": "arcs", "corner": corner, "tables": {f"{cell.output}:A:combinational": table},
            "pins": {"A": pin}, "leakage": {"A": 0.002, "!A": 0.004}, "constraints": {}}


def write(folder, data):
    path = folder / data["corner"] / f"{data['cell']}.arcs.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def test_compare_pairs_cells_of_one_function():
    for ours, kit in compare.PAIRS.items():
        assert characterise.CELLS[ours].sense == characterise.KIT[kit].sense
        assert characterise.CELLS[ours].loads == characterise.KIT[kit].loads


def test_compare_takes_the_middle_point(tmp_path):
    write(tmp_path, result("wb_buf_4", 0.19, 0.21))
    found = compare.figures(liberty.load_results(tmp_path, CORNER, "wb_buf_4"), "wb_buf_4")
    print(found)
    assert (found["slew"], found["load"]) == (0.15, pytest.approx(0.024))
    assert (found["rise"], found["fall"]) == (0.19, 0.21)
    assert found["energy"] == pytest.approx(0.003) and found["capacitance"] == pytest.approx(0.003)


@pytest.mark.parametrize("ours, kit", [(0.2, 0.1), (0.1, 0.2)])
def test_compare_ratio_is_ours_over_the_kit(ours, kit):
    mine = dict(slew=0.15, load=0.006, area=1.0, rise=ours, fall=ours, energy=ours, capacitance=ours)
    theirs = dict(mine, rise=kit, fall=kit, energy=kit, capacitance=kit)
    row = compare.pair(mine, theirs)
    assert row["rise"] == (ours, kit, pytest.approx(ours / kit))


def test_compare_refuses_other_points(tmp_path):
    mine = dict(slew=0.15, load=0.006, area=1.0, rise=1, fall=1, energy=1, capacitance=1)
    with pytest.raises(CompareError, match="taken at"):
        compare.pair(mine, dict(mine, load=0.012))


def test_compare_refuses_missing_garbled_or_foreign_results(tmp_path):
    with pytest.raises(LibertyError, match="no characterisation result"):
        liberty.load_results(tmp_path, CORNER, "sky130_fd_sc_hd__inv_2")
    write(tmp_path, result("sky130_fd_sc_hd__inv_2", 0.1, 0.1, corner="ss_100C_1v60"))
    path = tmp_path / "ss_100C_1v60" / "sky130_fd_sc_hd__inv_2.arcs.json"
    (tmp_path / CORNER).mkdir()
    (tmp_path / CORNER / path.name).write_text(path.read_text())
    with pytest.raises(LibertyError, match="at ss_100C_1v60"):
        liberty.load_results(tmp_path, CORNER, "sky130_fd_sc_hd__inv_2")
    (tmp_path / CORNER / path.name).write_text('{"cell": "sky130_fd_sc_hd__inv_2", "tables"')
    with pytest.raises(LibertyError, match="not readable"):
        liberty.load_results(tmp_path, CORNER, "sky130_fd_sc_hd__inv_2")
    data = result("wb_inv_2", 0.1, 0.1)
    del data["pins"]
    with pytest.raises(CompareError, match="lacks"):
        compare.figures(data, "wb_inv_2")
    with pytest.raises(CompareError, match="no one-input gate"):
        compare.cell_of("nokit_inv_1")


# the kit's flip-flop

def test_compare_flop_runs_every_part_at_every_corner():
    tasks = compare.flop_tasks()
    print(tasks)
    assert len(tasks) == 9 and len(set(tasks)) == 9
    assert {corner for _, _, corner in tasks} == set(spice.CORNERS)
    assert {part for _, part, _ in tasks} == {"setup_rise", "hold_rise", "leakage"}
    assert [part for _, part, _ in tasks][-3:] == ["leakage"] * 3


class Pool:
    """A ThreadPoolExecutor stand-in that records its size and runs in order."""
    sizes = []

    def __init__(self, jobs):
        Pool.sizes.append(jobs)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, items):
        return [function(item) for item in items]


def fake_runs(monkeypatch, failing=None):
    commands, extracted = [], []
    Pool.sizes = []

    def run(command, **options):
        commands.append(command)
        code = 1 if failing and failing in command else 0
        return subprocess.CompletedProcess(command, code, stdout="characterise ...\n", stderr="no convergence")

    monkeypatch.setattr(compare, "extract", extracted.extend)
    monkeypatch.setattr(compare.subprocess, "run", run)
    monkeypatch.setattr(compare, "ThreadPoolExecutor", Pool)
    return commands, extracted


def test_compare_flop_writes_under_build_compare_three_at_a_time(monkeypatch):
    commands, extracted = fake_runs(monkeypatch)
    assert compare.main(["--flop"]) == 0
    assert extracted == [compare.FLOP] and Pool.sizes == [3]
    assert len(commands) == 9
    for command in commands:
        assert command[command.index("--out") + 1] == str(compare.OUT)
        assert command[command.index("-m") + 1:command.index("-m") + 3] == ["wanderbits.characterise", compare.FLOP]
    assert compare.main(["--flop", "--jobs", "2"]) == 0 and Pool.sizes[-1] == 2


def test_compare_flop_fails_with_a_failed_part(monkeypatch, capsys):
    fake_runs(monkeypatch, failing="hold_rise")
    assert compare.main(["--flop"]) == 1
    assert "hold_rise at tt_025C_1v80 failed: no convergence" in capsys.readouterr().err


def test_compare_refuses_no_jobs(monkeypatch):
    fake_runs(monkeypatch)
    with pytest.raises(SystemExit):
        compare.main(["--flop", "--jobs", "0"])
    assert compare.main(["--flop", "--jobs", "1"]) == 0
