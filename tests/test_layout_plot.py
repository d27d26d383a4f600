import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PLOT = Path(__file__).parents[1] / "layout" / "plot.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def write_cell(path, name="test_cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(-2.0, -1.0, 3.0, 1.0))
    cell.shapes(layout.layer(72, 20)).insert(db.DBox(-1.0, 0.0, 1.0, 6.0))
    layout.write(str(path))
    return path


def plot(output, *sources):
    return subprocess.run([sys.executable, str(PLOT), str(output), *map(str, sources)],
                          capture_output=True, text=True)


def test_plot_reports_size_and_writes_picture(tmp_path):
    output = tmp_path / "cell.png"
    ran = plot(output, write_cell(tmp_path / "test_cell.gds"))
    assert ran.returncode == 0, ran.stderr
    assert "test_cell 5.000 x 7.000 um" in ran.stdout.splitlines()

    data = output.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    width, height = struct.unpack(">II", data[16:24])
    assert width == 1440
    assert 0 < height < 1600


def test_plot_fails_on_missing_file(tmp_path):
    output = tmp_path / "cell.png"
    ran = plot(output, write_cell(tmp_path / "test_cell.gds"), tmp_path / "absent.gds")
    assert ran.returncode != 0
    assert "absent.gds: no such GDS file" in ran.stderr
    assert not output.exists()


def test_plot_fails_on_text_file(tmp_path):
    source = tmp_path / "test_cell.gds"
    source.write_text("test_cell\n")
    output = tmp_path / "cell.png"
    ran = plot(output, source)
    assert ran.returncode != 0
    assert "not a GDS stream" in ran.stderr
    assert not output.exists()


def test_plot_fails_without_named_top_cell(tmp_path):
    output = tmp_path / "cell.png"
    ran = plot(output, write_cell(tmp_path / "test_cell.gds", name="other_cell"))
    assert ran.returncode != 0
    assert "no top cell test_cell" in ran.stderr
    assert not output.exists()
