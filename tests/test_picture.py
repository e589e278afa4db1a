import klayout.db as db
import pytest

from gila import picture
from gila.errors import GilaError


def square(path):
    layout = db.Layout()
    top = layout.create_cell("square")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))
    return path


def test_png_keeps_the_cell_aspect(tmp_path):
    out = tmp_path / "doc/square.png"
    picture.draw(square(tmp_path / "square.gds"), out)
    image = out.read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")
    assert width == picture.SIZE and height < width


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GilaError, match="missing; run make layout"):
        picture.draw(tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(GilaError, match="holds nothing to draw"):
        picture.draw(tmp_path / "empty.gds", tmp_path / "empty.png")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GilaError, match="PDK_ROOT is not set"):
        picture.draw(square(tmp_path / "square.gds"), tmp_path / "square.png")
