import os
import random
import struct
import subprocess
import zlib

import klayout.db as db
import pytest

from conftest import ROOT

# frame colours of Activ and Metal1 in the kit's layer properties
ACTIV_COLOUR = (0x00, 0xff, 0x00)
METAL1_COLOUR = (0x39, 0xbf, 0xff)


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set: it must name the Python that has klayout.lay")
    return path


def run_picture(*args):
    return subprocess.run([python_exe(), "layout/picture.py", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def write_gds(path, width, height):
    """Metal1 in two corners of the top cell and an Activ box one level down."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo")
    device = layout.create_cell("device")
    device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width / 4, height / 4))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(width / 2, height / 2))))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height / 4))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, height * 3 / 4, width / 4, height))
    layout.write(str(path))
    return path


def chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        yield kind, data[position + 8:position + 8 + length]
        position += 12 + length


def pixels(data):
    """Set of RGB colours of an 8-bit RGB or RGBA PNG."""
    header = dict(chunks(data))[b"IHDR"]
    width, height, depth, colour_type = struct.unpack(">IIBB", header[:10])
    assert depth == 8 and colour_type in (2, 6)
    step = 3 if colour_type == 2 else 4
    raw = zlib.decompress(b"".join(body for kind, body in chunks(data) if kind == b"IDAT"))

    stride = width * step
    previous = bytearray(stride)
    colours = set()
    for row in range(height):
        start = row * (stride + 1)
        kind, line = raw[start], bytearray(raw[start + 1:start + 1 + stride])
        for index in range(stride):
            left = line[index - step] if index >= step else 0
            up = previous[index]
            corner = previous[index - step] if index >= step else 0
            if kind == 1:
                line[index] = (line[index] + left) & 0xff
            elif kind == 2:
                line[index] = (line[index] + up) & 0xff
            elif kind == 3:
                line[index] = (line[index] + (left + up) // 2) & 0xff
            elif kind == 4:
                guess = left + up - corner
                nearest = min((abs(guess - left), 0, left), (abs(guess - up), 1, up),
                              (abs(guess - corner), 2, corner))[2]
                line[index] = (line[index] + nearest) & 0xff
        colours.update(tuple(line[index:index + 3]) for index in range(0, stride, step))
        previous = line
    return width, height, colours


@pytest.mark.parametrize("width, height, size", [
    (40, 20, (800, 400)), (20, 40, (400, 800)), (5, 40, (200, 800))])
def test_picture_of_a_cell(tmp_path, width, height, size):
    png = tmp_path / "demo.png"
    result = run_picture(write_gds(tmp_path / "demo.gds", width, height), png)
    assert result.returncode == 0, result.stderr

    data = png.read_bytes()
    assert 1000 < len(data) < 150_000
    picture_width, picture_height, colours = pixels(data)
    assert (picture_width, picture_height) == size
    assert (255, 255, 255) in colours
    assert METAL1_COLOUR in colours
    assert ACTIV_COLOUR in colours


def test_busy_cell_stays_small(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("busy")
    layers = [(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (44, 0)]
    draw = random.Random(3)
    for _ in range(6000):
        x, y = draw.uniform(0, 100), draw.uniform(0, 100)
        box = db.DBox(x, y, x + draw.uniform(0.3, 4), y + draw.uniform(0.3, 4))
        top.shapes(layout.layer(*draw.choice(layers))).insert(box)
    gds = tmp_path / "busy.gds"
    layout.write(str(gds))

    png = tmp_path / "busy.png"
    result = run_picture(gds, png)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert len(data) < 150_000
    width, height = struct.unpack(">II", dict(chunks(data))[b"IHDR"][:8])
    assert 480 <= max(width, height) <= 800


def test_missing_gds(tmp_path):
    result = run_picture(tmp_path / "missing.gds", tmp_path / "out.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 256)) * 8)
    result = run_picture(path, tmp_path / "out.png")
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr
    assert not (tmp_path / "out.png").exists()
