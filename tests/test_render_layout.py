import random
import struct
import subprocess
import sys

import klayout.db as db

from conftest import ROOT

SCRIPT = ROOT / "doc" / "figures" / "render_layout.py"


def render(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_two_boxes_render_at_the_requested_width(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("boxes")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 1000))
    top.shapes(layout.layer(66, 20)).insert(db.Box(1000, -1000, 1500, 2000))
    layout.write(str(tmp_path / "boxes.gds"))

    done = render(tmp_path / "boxes.gds", tmp_path / "boxes.png", "--width", 300)
    assert done.returncode == 0, done.stderr
    width, height = png_size(tmp_path / "boxes.png")
    assert width == 300
    assert 0 < height < width


def test_missing_file_fails(tmp_path):
    done = render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_file_fails(tmp_path):
    noise = random.Random(1).randbytes(4096)
    (tmp_path / "garbled.gds").write_bytes(noise)
    done = render(tmp_path / "garbled.gds", tmp_path / "garbled.png")
    assert done.returncode != 0
    assert "not a readable layout" in done.stderr
    assert not (tmp_path / "garbled.png").exists()


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("left", "right"):
        layout.create_cell(name).shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    done = render(tmp_path / "two.gds", tmp_path / "two.png")
    assert done.returncode != 0
    assert "expected one top cell, found 2 (left, right)" in done.stderr
