import importlib.util
import struct
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("layout_picture", ROOT / "doc/layout_picture.py")
layout_picture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_picture)


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def one_pixel():
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return (layout_picture.PNG_SIGNATURE + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(b"\0\x80"))
            + chunk(b"IEND", b""))


def chunks(image):
    """(kind, data) of every chunk, each checked against its CRC."""
    found, at = [], 8
    while at < len(image):
        length = struct.unpack(">I", image[at:at + 4])[0]
        kind, data = image[at + 4:at + 8], image[at + 8:at + 8 + length]
        assert struct.unpack(">I", image[at + 8 + length:at + 12 + length])[0] == zlib.crc32(kind + data)
        found.append((kind, data))
        at += 12 + length
    return found


def test_label_names_the_generator_and_source(tmp_path):
    png = tmp_path / "picture.png"
    png.write_bytes(one_pixel())
    layout_picture.label(png, {"Software": "doc/layout_picture.py", "Source": "build/gds/integ2.gds"})
    found = chunks(png.read_bytes())
    assert [kind for kind, _ in found] == [b"IHDR", b"tEXt", b"tEXt", b"IDAT", b"IEND"]
    assert found[1][1] == b"Software\0doc/layout_picture.py"
    assert found[2][1] == b"Source\0build/gds/integ2.gds"
    assert found[0] == chunks(one_pixel())[0] and found[3:] == chunks(one_pixel())[1:]


def test_label_refuses_what_is_no_png(tmp_path):
    path = tmp_path / "picture.png"
    path.write_bytes(b"GIF89a" + bytes(40))
    with pytest.raises(SystemExit):
        layout_picture.label(path, {"Software": "doc/layout_picture.py"})
    assert path.read_bytes() == b"GIF89a" + bytes(40)


def test_every_picture_is_labelled_with_its_gds():
    assert layout_picture.GENERATOR == "doc/layout_picture.py"
    for gds, png, *_ in layout_picture.PICTURES.values():
        assert gds.suffix == ".gds" and png.parent == ROOT / "doc" and png.suffix == ".png"
        assert gds.relative_to(ROOT)
