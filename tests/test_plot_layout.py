import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_layout.py"

# The script and the fixture's GDS need the klayout module, which only the
# machine's PYTHON_EXE has. Without it the tests fail rather than skip.
PYTHON_EXE = os.environ.get("PYTHON_EXE", "")

DEF_TEXT = """VERSION 5.8 ;
DESIGN norvane_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 40000 ) ;
COMPONENTS 3 ;
    - lanes\\[0\\].one lane + FIXED ( 2000 2000 ) N ;
    - lanes\\[1\\].one lane
      + FIXED ( 2000 23000 ) FS ;
    - u_buf BUFx2_ASAP7_75t_R + PLACED ( 30000 20000 ) N ;
END COMPONENTS
END DESIGN
"""


GDS_SCRIPT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.00025
top = layout.create_cell("norvane_top")
lane = layout.create_cell("lane")
buffer = layout.create_cell("BUFx2_ASAP7_75t_R")
die_area = layout.layer(235, 0)
top.shapes(die_area).insert(db.DBox(0, 0, 60, 40))
lane.shapes(die_area).insert(db.DBox(0, 0, 20, 15))
lane.shapes(layout.layer(30, 0)).insert(db.DBox(5, 1, 5.018, 14))
buffer.shapes(layout.layer(100, 0)).insert(db.DBox(0, 0, 0.324, 0.27))
top.shapes(layout.layer(40, 0)).insert(db.DBox(1, 19, 59, 19.024))
top.shapes(layout.layer(60, 0)).insert(db.DBox(0, 18, 60, 18.288))
top.insert(db.DCellInstArray(lane.cell_index(), db.DTrans(db.DVector(2, 2))))
top.insert(db.DCellInstArray(lane.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(2, 38))))
top.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(db.DVector(30, 20))))
layout.write(sys.argv[1])
"""


def write_run(root):
    assert PYTHON_EXE, "PYTHON_EXE is not set"
    results = root / "results" / "asap7" / "norvane" / "base"
    results.mkdir(parents=True)
    made = subprocess.run([PYTHON_EXE, "-c", GDS_SCRIPT, str(results / "6_final.gds")],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    (results / "6_final.def").write_text(DEF_TEXT)
    return results


def plot(run, output):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(run), str(output)], capture_output=True, text=True)


def test_small_top(tmp_path):
    write_run(tmp_path / "run")
    output = tmp_path / "routed.png"
    result = plot(tmp_path / "run", output)
    assert result.returncode == 0, result.stderr
    assert "60.0 x 40.0 um, 2 lanes" in result.stdout
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">I", header[16:20])[0] == 1000


def test_lane_missing_from_def(tmp_path):
    results = write_run(tmp_path / "run")
    definition = results / "6_final.def"
    definition.write_text(definition.read_text().replace("( 2000 23000 )", "( 2000 24000 )"))
    result = plot(tmp_path / "run", tmp_path / "routed.png")
    assert result.returncode != 0
    assert "no DEF lane at 2.000, 23.000 um" in result.stderr


@pytest.mark.parametrize("name", ["6_final.gds", "6_final.def"])
def test_missing_or_empty_input(tmp_path, name):
    results = write_run(tmp_path / "run")
    (results / name).write_bytes(b"")
    output = tmp_path / "routed.png"
    result = plot(tmp_path / "run", output)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"plot_layout: missing or empty {results / name}"]
    assert not output.exists()

    result = plot(tmp_path / "absent", output)
    assert result.returncode != 0
    assert result.stderr.startswith("plot_layout: missing or empty")
