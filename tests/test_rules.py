import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def build_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for shape in case["shapes"]:
        index = layout.layer(*shape["gds"])
        for box in shape.get("boxes", []):
            cell.shapes(index).insert(db.DBox(*box))
        for points in shape.get("polygons", []):
            cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    layout.write(str(path))
    return path


def case_gds(name, tmp_path):
    case = json.loads((CASES / f"{name}.json").read_text())
    return case, build_gds(case, tmp_path / f"{name}.gds")


def run(argv, capsys):
    status = rules.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse(out):
    lines = out.splitlines()
    table = {}
    for line in lines[:-1]:
        words = line.split()
        value = None if words[1] == "none" else float(words[1])
        at = None
        if "at" in words[4:]:
            at = tuple(float(word) for word in words[words.index("at") + 1:][:2])
        table[words[0]] = {"value": value, "limit": float(words[2]), "status": words[3], "at": at}
    return table, lines[-1]


# every case against its known answer

@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.json")))
def test_case_gives_its_known_answer(name, tmp_path, capsys):
    case, gds = case_gds(name, tmp_path)
    status, out, _ = run([gds], capsys)
    table, last = parse(out)
    expect = case["expect"]

    assert list(table) == RULE_NAMES
    assert last == f"rules {expect['rules']}"
    assert status == (0 if expect["rules"] == "PASS" else 1)

    for rule, wanted in expect.items():
        if rule == "rules":
            continue
        got = table[rule]
        assert got["status"] == wanted["status"], rule
        if wanted["value"] is None:
            assert got["value"] is None, rule
        else:
            assert got["value"] == pytest.approx(wanted["value"], abs=0.01 if rule == "LU.b" else 0.0005), rule
        if "x" in wanted:
            assert got["at"][0] == pytest.approx(wanted["x"], abs=0.05), rule
        if "y" in wanted:
            assert got["at"][1] == pytest.approx(wanted["y"], abs=0.05), rule


def test_limits_are_the_rule_values(tmp_path, capsys):
    _, gds = case_gds("m2_wide_025", tmp_path)
    table, _ = parse(run([gds], capsys)[1])
    limits = {rule: row["limit"] for rule, row in table.items()}
    assert limits == {"LU.b": 20.0, "M1.e": 0.22, "M1.f": 0.6, "M2.e": 0.24, "M2.f": 0.6, "M3.e": 0.24, "M3.f": 0.6,
                      "M4.e": 0.24, "M4.f": 0.6, "M5.e": 0.24, "M5.f": 0.6, "TM2.bR": 5.0}


def test_nested_cell_is_flattened(tmp_path, capsys):
    case = json.loads((CASES / "tie_21_mid_edge.json").read_text())
    build_gds(dict(case, cell="strip"), tmp_path / "strip.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "strip.gds"))
    top = layout.create_cell("punbuf")
    top.insert(db.DCellInstArray(layout.cell("strip").cell_index(), db.DTrans(100.0, 50.0)))
    layout.write(str(tmp_path / "nested.gds"))

    status, out, _ = run([tmp_path / "nested.gds"], capsys)
    table, last = parse(out)
    assert status == 1 and last == "rules FAIL"
    assert table["LU.b"]["value"] == pytest.approx(21.0, abs=0.01)
    assert table["LU.b"]["at"][0] == pytest.approx(122.0, abs=0.05)


# the search alone, from a start point far from the answer

@pytest.mark.parametrize("tie, corner", [((0, -10000), (38000, 10000)), ((39000, -10000), (2000, 10000))],
                         ids=["top_right", "top_left"])
def test_search_finds_a_slanted_corner(tie, corner):
    piece = db.Polygon([db.Point(12000, 0), db.Point(28000, 0), db.Point(38000, 10000), db.Point(2000, 10000)])
    ties = rules.segments(db.Region(db.Box(db.Point(*tie), db.Point(tie[0] + 1000, tie[1] + 1000))).edges())
    start = rules.np.array([[20000.0, 5000.0]])
    distance, where = rules.farthest_point(rules.trapezoids(db.Region(piece)), ties, start)
    assert distance == pytest.approx(math.sqrt(37000.0 ** 2 + 19000.0 ** 2), abs=1.0)
    assert tuple(where) == pytest.approx(corner, abs=20.0)


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run([tmp_path / "absent.gds"], capsys)
    assert status == 2
    assert "no such file" in err
    assert out.splitlines()[-1] == "rules FAIL"


@pytest.mark.parametrize("data", [b"", b"\x00\x06\x00\x02\x02\x58 this is not a stream file\n" * 4],
                         ids=["empty", "junk"])
def test_garbled_file_fails(tmp_path, capsys, data):
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    status, out, err = run([path], capsys)
    assert status == 2
    assert "cannot read" in err
    assert out.splitlines()[-1] == "rules FAIL"


def test_truncated_file_fails(tmp_path, capsys):
    _, gds = case_gds("tie_19_mid_edge", tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    status, out, err = run([gds], capsys)
    assert status == 2
    assert out.splitlines()[-1] == "rules FAIL"


def test_missing_cell_fails(tmp_path, capsys):
    _, gds = case_gds("tie_19_mid_edge", tmp_path)
    status, out, err = run([gds, "--cell", "pb_other"], capsys)
    assert status == 2
    assert "no cell pb_other" in err
    assert out.splitlines()[-1] == "rules FAIL"


def test_cell_without_rule_layers_fails(tmp_path, capsys):
    gds = build_gds({"cell": "punbuf", "shapes": [{"gds": [63, 0], "boxes": [[0, 0, 10, 10]]}]},
                    tmp_path / "other_layers.gds")
    status, out, err = run([gds], capsys)
    assert status == 2
    assert "no Activ and no metal" in err
    assert out.splitlines()[-1] == "rules FAIL"


# the command itself

def test_command_exit_status(tmp_path):
    _, passing = case_gds("tie_19_mid_edge", tmp_path)
    _, failing = case_gds("tie_21_mid_edge", tmp_path)
    for gds, status, last in [(passing, 0, "rules PASS"), (failing, 1, "rules FAIL")]:
        result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, timeout=60)
        assert result.returncode == status
        assert result.stdout.splitlines()[-1] == last
