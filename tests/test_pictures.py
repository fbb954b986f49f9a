"""Pictures of the doubler's parts"""

import struct
import zlib

import pytest

from conftest import ROOT, load
from rampcell import KitError

pictures = load("design/doubler/pictures.py")


def chunks(png):
    """[(type, data)] of a PNG's chunks, each CRC checked."""
    found, at = [], 8
    while at < len(png):
        length = struct.unpack(">I", png[at:at + 4])[0]
        kind, data = png[at + 4:at + 8], png[at + 8:at + 8 + length]
        assert struct.unpack(">I", png[at + 8 + length:at + 12 + length])[0] == zlib.crc32(kind + data)
        found.append((kind, data))
        at += 12 + length
    return found


def test_a_rendered_part_names_its_generator_and_revision(tmp_path):
    gds = ROOT / "build" / "gds" / "well_bias.gds"
    assert gds.is_file(), f"{gds} is missing: run make first"
    print(f"rendering {gds}")
    png = pictures.tagged(pictures.render(gds, "well_bias"), [("Software", pictures.GENERATOR),
                                                              ("Source", "well_bias of revision 0123abc")])
    found = chunks(png)
    assert found[0][0] == b"IHDR" and found[-1][0] == b"IEND"
    texts = [data for kind, data in found if kind == b"tEXt"]
    # KLayout adds text chunks of its own after these
    assert texts[:2] == [b"Software\0design/doubler/pictures.py", b"Source\0well_bias of revision 0123abc"]


def test_no_png_is_refused():
    with pytest.raises(KitError, match="no PNG"):
        pictures.tagged(b"GIF89a" + bytes(40), [("Software", "x")])


def test_missing_layout_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pictures, "revision", lambda: "0123abc")
    assert pictures.main(["pump_core", "--gds", str(tmp_path), "--out", str(tmp_path / "images")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "pump_core.gds is missing" in err and not (tmp_path / "images").exists()


def test_sources_that_differ_from_the_revision_are_refused(monkeypatch, capsys):
    def changed(*arguments, **keywords):
        class Done:
            stdout = " M design/doubler/layout.py\n" if "status" in arguments[0] else "0123abc\n"
        return Done()

    monkeypatch.setattr(pictures.subprocess, "run", changed)
    with pytest.raises(KitError, match="commit first"):
        pictures.revision()
