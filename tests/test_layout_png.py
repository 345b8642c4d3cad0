# Layout picture tests

import pathlib
import struct
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_png.py"

MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
metal = layout.layer(68, 20)
cell.shapes(metal).insert(db.Box(0, 0, int(sys.argv[3]), int(sys.argv[4])))
layout.write(sys.argv[1])
"""


def kit_python():
    return sys.executable


def make_gds(path, name, width_nm, height_nm):
    subprocess.run([kit_python(), "-c", MAKE_GDS, str(path), name, str(width_nm), str(height_nm)],
                   check=True)


def run_script(*args):
    return subprocess.run([kit_python(), str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("width_nm, height_nm, expected", [
    (10000, 5000, (200, 100)),
    (5000, 10000, (100, 200)),
])
def test_picture_keeps_the_aspect(tmp_path, width_nm, height_nm, expected):
    print(f"drawing a {width_nm} x {height_nm} nm box")
    make_gds(tmp_path / "box.gds", "box", width_nm, height_nm)
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc", "--size", 200)
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "doc" / "layout_box.png") == expected


def test_every_gds_is_drawn(tmp_path):
    print("drawing two cells found in the folder")
    make_gds(tmp_path / "first.gds", "first", 4000, 4000)
    make_gds(tmp_path / "second.gds", "second", 8000, 2000)
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc", "--size", 160)
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "doc" / "layout_first.png") == (160, 160)
    assert png_size(tmp_path / "doc" / "layout_second.png") == (160, 40)


@pytest.mark.parametrize("width_nm, height_nm, expected, end", [
    (1000, 10000, (80, 480), "lower end"),
    (10000, 1000, (480, 80), "left end"),
    (1000, 5000, (96, 480), None),
])
def test_slender_cell_shows_one_end(tmp_path, width_nm, height_nm, expected, end):
    print(f"drawing a {width_nm} x {height_nm} nm box, at most six times longer than wide")
    make_gds(tmp_path / "strip.gds", "strip", width_nm, height_nm)
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc", "--size", 480)
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "doc" / "layout_strip.png") == expected
    if end:
        assert end in result.stdout
    else:
        assert " end" not in result.stdout


def test_missing_gds_fails(tmp_path):
    print("asking for a cell that has no GDS")
    make_gds(tmp_path / "first.gds", "first", 4000, 4000)
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc", "first", "absent")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not (tmp_path / "doc" / "layout_first.png").exists()


def test_empty_folder_fails(tmp_path):
    print("drawing from a folder with no GDS")
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    print("reading a GDS that holds text")
    (tmp_path / "broken.gds").write_text("not a stream file\n" * 20)
    result = run_script("--gds-dir", tmp_path, "--out-dir", tmp_path / "doc")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
