import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"
_spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_rules)

# the kit's layer map, kept apart from the script's own table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# name, layer, minimum space, width, run
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0), ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0), ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0), ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0), ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
ALL_RULES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]


def write_gds(path, boxes, cells=("core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in boxes:
            box = db.Box(*(int(round(value * 1000)) for value in (x1, y1, x2, y2)))
            cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return str(path)


def run_rules(capsys, *argv):
    code = kit_rules.main([str(arg) for arg in argv])
    lines = capsys.readouterr().out.splitlines()
    rules = {}
    for line in lines[:-1]:
        words = line.split()
        worst = None if words[2] == "none" else float(words[2])
        rules[words[0]] = (worst, int(words[words.index("violations") + 1]))
    return code, rules, lines[-1] if lines else ""


# latch-up

def strip_with_tie(x, y, length, gap):
    # an N+ strip whose far end lies length + gap from a 1 um tie
    tie = x + length + gap
    return [(ACTIV, x, y, x + length, y + 1), (ACTIV, tie, y, tie + 1, y + 1),
            (PSD, tie - 0.1, y - 0.1, tie + 1.1, y + 1.1)]


DECOYS = [
    # p+ active inside NWell beside the far end, which is no substrate tie
    (NWELL, -5, -3, -1, 4), (ACTIV, -4, 0, -2, 1), (PSD, -4.1, -0.1, -1.9, 1.1),
    # an n+ NWell tap, which is no N+ active in the substrate
    (NWELL, 60, -2, 64, 3), (ACTIV, 61, 0, 63, 1),
]


@pytest.mark.parametrize("worst_first", [True, False])
def test_latchup_far_end_of_long_strip(tmp_path, capsys, worst_first):
    worst = strip_with_tie(0, 0, 24, 1)
    other = strip_with_tie(0, 100, 21, 1)
    boxes = worst + other + DECOYS if worst_first else DECOYS + other + worst
    code, rules, last = run_rules(capsys, write_gds(tmp_path / "strip.gds", boxes))
    assert code == 1
    assert rules["LU.b"][0] == pytest.approx(25.0, abs=0.05)
    assert rules["LU.b"][1] == 2
    assert last == "kit rules: FAIL (2 violations)"


def test_latchup_clean(tmp_path, capsys):
    code, rules, last = run_rules(capsys, write_gds(tmp_path / "clean.gds", strip_with_tie(0, 0, 14, 1) + DECOYS))
    assert code == 0
    assert rules["LU.b"][0] == pytest.approx(15.0, abs=0.05)
    assert rules["LU.b"][1] == 0
    assert last == "kit rules: PASS"


def test_latchup_without_any_tie(tmp_path, capsys):
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "notie.gds", [(ACTIV, 0, 0, 2, 1)]))
    assert code == 1
    assert rules["LU.b"] == (None, 1)


def test_latchup_diagonal_distance(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 16, 16, 17, 17), (PSD, 15.9, 15.9, 17.1, 17.1)]
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "diagonal.gds", boxes))
    assert code == 1
    assert rules["LU.b"][0] == pytest.approx(16 * 2 ** 0.5, abs=0.05)


def test_latchup_inside_tie_ring(tmp_path, capsys):
    ring = [(ACTIV, 0, 0, 60, 1), (ACTIV, 0, 59, 60, 60), (ACTIV, 0, 0, 1, 60), (ACTIV, 59, 0, 60, 60),
            (PSD, -0.1, -0.1, 60.1, 1.1), (PSD, -0.1, 58.9, 60.1, 60.1),
            (PSD, -0.1, -0.1, 1.1, 60.1), (PSD, 58.9, -0.1, 60.1, 60.1)]
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "ring.gds", ring + [(ACTIV, 29, 29, 31, 31)]))
    assert code == 1
    assert rules["LU.b"][0] == pytest.approx(29.0, abs=0.05)


# wide-metal spacing

def wide_pair(layer, width, run, gap, x=0.0, y=0.0):
    # a line wider than the rule's width and a narrow neighbour, side by side over run + 5 um
    length = run + 5
    wide = width + 0.5
    narrow = 2.0 if layer == "TopMetal2" else 0.3
    return [(METAL[layer], x, y, x + length, y + wide),
            (METAL[layer], x, y + wide + gap, x + length, y + wide + gap + narrow)]


def only_rule_failing(rules, name):
    return all(rules[other][1] == 0 for other in ALL_RULES if other != name)


@pytest.mark.parametrize("rule", WIDE_RULES, ids=[rule[0] for rule in WIDE_RULES])
def test_wide_spacing_violation(tmp_path, capsys, rule):
    name, layer, space, width, run = rule
    gap = round(space - 0.04, 3)
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "wide.gds", wide_pair(layer, width, run, gap)))
    assert code == 1
    assert rules[name][0] == pytest.approx(gap, abs=0.005)
    assert rules[name][1] == 1
    assert only_rule_failing(rules, name)


@pytest.mark.parametrize("rule", WIDE_RULES, ids=[rule[0] for rule in WIDE_RULES])
def test_wide_spacing_clean_at_limit(tmp_path, capsys, rule):
    name, layer, space, width, run = rule
    code, rules, last = run_rules(capsys, write_gds(tmp_path / "wide.gds", wide_pair(layer, width, run, space)))
    assert code == 0
    assert rules[name] == (pytest.approx(space, abs=0.005), 0)
    assert last == "kit rules: PASS"


@pytest.mark.parametrize("worst_first", [True, False])
def test_wide_spacing_worst_of_two(tmp_path, capsys, worst_first):
    worst = wide_pair("Metal2", 0.39, 1.0, 0.20)
    other = wide_pair("Metal2", 0.39, 1.0, 0.23, y=20)
    boxes = worst + other if worst_first else other + worst
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "two.gds", boxes))
    assert code == 1
    assert rules["M2.e"] == (pytest.approx(0.20, abs=0.005), 2)


M1 = METAL["Metal1"]
M3 = METAL["Metal3"]

SHAPES = {
    # both lines wide, which a separation check against the wide part alone lets pass
    "two wide lines": ([(M3, 0, 0, 5, 1), (M3, 0, 1.22, 5, 2.22)], "M3.e", 0.22, 1),
    "notch beside a wide arm": ([(M3, 0, 0, 5, 1), (M3, 0, 1.22, 5, 1.42), (M3, 5, 0, 5.5, 1.42)], "M3.e", 0.22, 1),
    "run just over 1 um": ([(M1, 0, 0, 5, 1), (M1, 3.9, 1.2, 8, 1.4)], "M1.e", 0.2, 1),
    "run of exactly 1 um": ([(M1, 0, 0, 5, 1), (M1, 4, 1.2, 8, 1.4)], "M1.e", None, 0),
    "line of exactly 0.3 um": ([(M1, 0, 0, 5, 0.3), (M1, 0, 0.5, 5, 0.8)], "M1.e", None, 0),
    "neighbour beside a short wide bump": ([(M1, 0, 0, 5, 0.2), (M1, 2, -0.5, 2.5, 0.2), (M1, 0, 0.4, 5, 0.6)],
                                          "M1.e", None, 0),
    "neighbour past the end of the wide part": ([(M1, 0, 0, 3, 1), (M1, 3, 0.8, 10, 1), (M1, 2.5, 1.2, 6, 1.4)],
                                                "M1.e", None, 0),
}


@pytest.mark.parametrize("shape", SHAPES, ids=list(SHAPES))
def test_wide_spacing_shapes(tmp_path, capsys, shape):
    boxes, name, worst, violations = SHAPES[shape]
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "shape.gds", boxes))
    assert code == (1 if violations else 0)
    assert rules[name][1] == violations
    if worst is None:
        assert rules[name][0] is None
    else:
        assert rules[name][0] == pytest.approx(worst, abs=0.005)


def test_top_metal_inside_inductor_is_exempt(tmp_path, capsys):
    boxes = wide_pair("TopMetal2", 5.0, 50.0, 4.0) + [(IND, -1, -1, 57, 6)]
    code, rules, _ = run_rules(capsys, write_gds(tmp_path / "ind.gds", boxes))
    assert code == 0
    assert rules["TM2.bR"] == (None, 0)


# files

def test_missing_file(tmp_path, capsys):
    code, _, last = run_rules(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "FAIL" in last


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert run_rules(capsys, path)[0] == 2


def test_truncated_gds(tmp_path, capsys):
    path = Path(write_gds(tmp_path / "whole.gds", strip_with_tie(0, 0, 14, 1)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:60])
    assert run_rules(capsys, cut)[0] == 2


def test_oasis_file(tmp_path, capsys):
    layout = db.Layout()
    layout.read(write_gds(tmp_path / "clean.gds", strip_with_tie(0, 0, 14, 1)))
    layout.write(str(tmp_path / "clean.oas"))
    assert run_rules(capsys, tmp_path / "clean.oas")[0] == 2


def test_layout_without_cells(tmp_path, capsys):
    assert run_rules(capsys, write_gds(tmp_path / "nocell.gds", [], cells=()))[0] == 2


def test_empty_top_cell(tmp_path, capsys):
    assert run_rules(capsys, write_gds(tmp_path / "empty.gds", []))[0] == 2


def test_several_top_cells(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", strip_with_tie(0, 0, 14, 1), cells=("core", "spare"))
    assert run_rules(capsys, path)[0] == 2
    assert run_rules(capsys, path, "--top", "core")[0] == 0
    assert run_rules(capsys, path, "--top", "nocell")[0] == 2


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "strip.gds", strip_with_tie(0, 0, 24, 1))
    done = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout.splitlines()[0].startswith("LU.b  worst 25.0")
    assert done.stdout.splitlines()[-1] == "kit rules: FAIL (1 violations)"
