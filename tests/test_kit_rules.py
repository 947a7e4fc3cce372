import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import kit_rules

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def findings(path):
    return {finding.rule: finding for finding in kit_rules.check(path)}


def violations(path):
    return {rule: finding.violations for rule, finding in findings(path).items()
            if finding.violations}


# substrate ties

def tie(contact=True):
    shapes = [(ACTIV, (0.0, 0.0, 2.0, 2.0)), (PSD, (-0.2, -0.2, 2.2, 2.2))]
    if contact:
        shapes.append((CONT, (0.9, 0.9, 1.06, 1.06)))
    return shapes


@pytest.mark.parametrize("reach, ok", [(19.9, True), (20.1, False)])
def test_tie_reach_along_axis(tmp_path, reach, ok):
    path = draw(tmp_path / "lu.gds", tie() + [(ACTIV, (3.0, 0.0, 2.0 + reach, 2.0))])
    result = findings(path)["LU.b"]
    assert result.value == pytest.approx(reach, abs=0.03)
    assert result.violations == (0 if ok else 1)


# A square corner would pass 14.2 on the diagonal and an outer octagon would
# pass 20.13 um at 22.5 degrees, so both cases catch a lenient reach.
@pytest.mark.parametrize("dx, dy, ok", [
    (14.0, 14.0, True),
    (14.2, 14.2, False),
    (18.3, 7.6, True),
    (18.6, 7.7, False),
])
def test_tie_reach_is_euclidean(tmp_path, dx, dy, ok):
    far = (2.0 + dx, 2.0 + dy)
    nplus = (ACTIV, (far[0] - 0.5, far[1] - 0.5, *far))
    path = draw(tmp_path / "lu.gds", tie() + [nplus])
    assert violations(path) == ({} if ok else {"LU.b": 1})


def test_tie_needs_contact_and_substrate(tmp_path):
    nplus = (ACTIV, (3.0, 0.0, 5.0, 2.0))
    assert violations(draw(tmp_path / "a.gds", tie(contact=False) + [nplus])) == {"LU.b": 1}

    in_well = tie() + [(NWELL, (-1.0, -1.0, 2.5, 3.0)), nplus]
    assert violations(draw(tmp_path / "b.gds", in_well)) == {"LU.b": 1}

    well_tap = [(NWELL, (0.0, 0.0, 40.0, 4.0)), (ACTIV, (1.0, 1.0, 39.0, 3.0))]
    result = findings(draw(tmp_path / "c.gds", well_tap))["LU.b"]
    assert result.value is None and result.violations == 0


# wide-metal spacing

def lines(layer, width, space, run):
    neighbour = 2.0 if layer == 134 else 0.2
    length = run + 4.0
    wide = (0.0, 0.0, width, length)
    other = (width + space, 2.0, width + space + neighbour, 2.0 + run)
    return [((layer, 0), wide), ((layer, 0), other)]


@pytest.mark.parametrize("rule, layer, width, space, run, count", [
    ("M1.e", 8, 0.31, 0.22, 2.0, 0),
    ("M1.e", 8, 0.31, 0.21, 2.0, 1),
    ("M1.e", 8, 0.30, 0.18, 2.0, 0),
    ("M1.e", 8, 0.31, 0.18, 1.0, 0),
    ("M1.e", 8, 0.31, 0.18, 1.01, 1),
    ("M1.f", 8, 10.01, 0.59, 10.01, 1),
    ("M2.e", 10, 0.40, 0.24, 2.0, 0),
    ("M2.e", 10, 0.40, 0.23, 2.0, 1),
    ("M2.e", 10, 0.39, 0.21, 2.0, 0),
    ("M2.e", 10, 0.40, 0.21, 1.0, 0),
    ("M2.e", 10, 0.40, 0.21, 1.01, 1),
    ("M2.f", 10, 10.01, 0.60, 10.01, 0),
    ("M2.f", 10, 10.01, 0.59, 10.01, 1),
    ("M2.f", 10, 10.00, 0.30, 10.01, 0),
    ("M2.f", 10, 10.01, 0.30, 10.00, 0),
    ("M3.e", 30, 0.40, 0.23, 2.0, 1),
    ("M4.e", 50, 0.40, 0.23, 2.0, 1),
    ("M5.e", 67, 0.40, 0.23, 2.0, 1),
    ("M5.f", 67, 10.01, 0.59, 10.01, 1),
    ("TM2.bR", 134, 5.01, 5.0, 50.01, 0),
    ("TM2.bR", 134, 5.01, 4.9, 50.01, 1),
    ("TM2.bR", 134, 5.00, 2.0, 50.01, 0),
    ("TM2.bR", 134, 5.01, 2.0, 50.00, 0),
])
def test_wide_spacing(tmp_path, rule, layer, width, space, run, count):
    path = draw(tmp_path / "metal.gds", lines(layer, width, space, run))
    assert violations(path) == ({rule: 1} if count else {})
    limit = {entry.name: entry.space_um for entry in kit_rules.SPACING_RULES}[rule]
    if space == limit:
        assert findings(path)[rule].value == pytest.approx(space)


def test_wide_part_against_own_finger(tmp_path):
    trunk = ((8, 0), (0.0, 0.0, 3.0, 1.0))
    finger = ((8, 0), (0.0, 1.0, 0.2, 4.0))
    block = ((8, 0), (0.4, 1.0, 3.0, 4.0))
    assert violations(draw(tmp_path / "notch.gds", [trunk, finger, block])) == {"M1.e": 1}
    assert violations(draw(tmp_path / "alone.gds", [trunk, block])) == {}


def test_two_wide_lines_count_once(tmp_path):
    pair = [((8, 0), (0.0, 0.0, 0.31, 5.0)), ((8, 0), (0.52, 0.0, 0.83, 5.0))]
    assert violations(draw(tmp_path / "pair.gds", pair)) == {"M1.e": 1}


# runs of the script

def test_clean_run_passes(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", tie() + lines(8, 0.31, 0.22, 2.0))
    assert kit_rules.main([str(path), "top"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].startswith("LU.b worst_um=")
    assert "M1.e min_space_um=0.220 limit_um=0.22" in output[1]
    assert output[-1] == "kit_rules: PASS"


def test_violation_exits_nonzero(tmp_path):
    path = draw(tmp_path / "bad.gds", lines(10, 0.40, 0.23, 2.0))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "M2.e min_space_um=0.230 limit_um=0.24" in run.stdout
    assert run.stdout.splitlines()[-1] == "kit_rules: FAIL (1 violations)"


@pytest.mark.parametrize("damage", ["missing", "empty", "text", "truncated"])
def test_unreadable_gds_fails(tmp_path, capsys, damage):
    path = draw(tmp_path / "core.gds", tie())
    data = path.read_bytes()
    if damage == "missing":
        path.unlink()
    else:
        garbled = {"empty": b"", "text": b"not a stream file\n" * 20, "truncated": data[:len(data) // 2]}
        path.write_bytes(garbled[damage])
    assert kit_rules.main([str(path)]) == 2
    assert capsys.readouterr().out.strip() == "kit_rules: FAIL (check could not run)"


def test_unknown_cell_fails(tmp_path):
    path = draw(tmp_path / "clean.gds", tie())
    assert kit_rules.main([str(path), "nocell"]) == 2
