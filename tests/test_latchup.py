import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "latchup.py"
SPEC = importlib.util.spec_from_file_location("latchup", SCRIPT)
latchup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latchup)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def draw(path, boxes):
    """A one-cell GDS of (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for (number, datatype), x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def nmos(x0, x1):
    """N+Activ 1 um high from x0 to x1."""
    return (latchup.ACTIV, x0, 0, x1, 1)


def tie(x):
    """A 0.5 um substrate tie centred on x."""
    return [(latchup.ACTIV, x - 0.25, 0, x + 0.25, 1), (latchup.PSD, x - 0.35, -0.1, x + 0.35, 1.1)]


def test_far_end_of_a_long_device_is_caught(tmp_path):
    # the shape touches the tie's reach at one end, so a check of whole shapes passes it
    gds = draw(tmp_path / "long.gds", [nmos(1, 31), *tie(0)])
    result = run(gds)
    assert result.returncode == 1
    assert "1 part of N+Activ outside NWell lies more than 20 um" in result.stdout
    # the part beyond runs from 20 um past the tie's edge to the device's end
    nactiv, ties, dbu = latchup.regions(str(gds))
    far = latchup.beyond(nactiv, ties, latchup.REACH_UM, dbu)
    assert far.bbox().to_dtype(dbu) == db.DBox(20.25, 0, 31, 1)


def test_tie_at_each_end_reads_the_largest_distance(tmp_path):
    gds = draw(tmp_path / "tied.gds", [nmos(1, 31), *tie(0), *tie(32)])
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    # the middle at x = 16 lies 15.75 um from either tie's edge
    assert "within 15.75 um" in result.stdout


def test_nwell_and_pwell_block_take_activ_out(tmp_path):
    boxes = [nmos(1, 31), *tie(0), (latchup.NWELL, 15, -1, 40, 2)]
    assert run(draw(tmp_path / "nwell.gds", boxes)).returncode == 0
    boxes = [nmos(1, 31), *tie(0), (latchup.PWELL_BLOCK, 15, -1, 40, 2)]
    assert run(draw(tmp_path / "block.gds", boxes)).returncode == 0


def test_no_tie_at_all_fails(tmp_path):
    result = run(draw(tmp_path / "bare.gds", [nmos(0, 2)]))
    assert result.returncode == 1 and "0 ties" in result.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a layout\n"])
def test_unreadable_file_is_refused(tmp_path, content):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2 and "latchup:" in result.stderr


def test_layout_without_n_activ_is_refused(tmp_path):
    result = run(draw(tmp_path / "ties.gds", tie(0)))
    assert result.returncode == 2 and "no N+Activ" in result.stderr


def test_unknown_cell_and_missing_argument_are_refused(tmp_path):
    gds = draw(tmp_path / "tied.gds", [nmos(1, 2), *tie(0)])
    assert run(gds, "nokit_cell").returncode == 2
    assert run().returncode == 2


def test_planted_fault_without_the_tail_tie_is_caught(tmp_path):
    """Draws the core, by the Makefile's own rule, from a copy of layout/ with
    tests/faults/tail_tie_removed.patch applied."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copy(ROOT / "Makefile", tmp_path)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "tail_tie_removed.patch")],
                   cwd=tmp_path, check=True)
    gds = Path("build") / "layout" / "oscillator_core.gds"
    build = subprocess.run(["make", str(gds)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    result = run(tmp_path / gds)
    assert result.returncode == 1
    # the pair and both tail rows of each of the three cores
    assert "12 parts of N+Activ outside NWell lie more than 20 um" in result.stdout
