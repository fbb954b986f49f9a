"""Pictures of the doubler's parts"""

import argparse
import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from rampcell import KitError, kit
from rampcell.output import folder, replace

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "design/doubler/pictures.py"
SOURCES = ("design/doubler/layout.py", "design/doubler/sizing.toml", "rampcell")
WIDTH = 1200
# um around the centre of the spine for the pump core's second picture
DETAIL = {"pump_core": db.DBox(-32, 84, 32, 126)}


def revision():
    """The short hash of HEAD; refused while the layout's sources differ from it."""
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise KitError(f"cannot read the revision from git: {error}") from None
    if changed:
        raise KitError("the layout's sources differ from HEAD, so no revision drew them; commit first:\n" + changed)
    return head


def tagged(png, words):
    """The PNG with tEXt chunks after its header, one for each (key, text)."""
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise KitError("the rendered image is no PNG")
    header = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
    chunks = b""
    for key, text in words:
        body = b"tEXt" + key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return png[:header] + chunks + png[header:]


def render(gds, cell, box=None):
    """PNG bytes of a cell with the kit's layer colours, the whole cell or a box of it in um."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_folder() / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    area = box or view.active_cellview().layout().cell(cell).dbbox()
    view.zoom_box(area.enlarged(area.width() * 0.02, area.height() * 0.02))
    height = round(WIDTH * area.height() / area.width())
    scratch = Path(os.environ.get("TMPDIR", "/tmp")) / f"rampcell_{os.getpid()}_{cell}.png"
    try:
        view.save_image(str(scratch), WIDTH, height)
        return scratch.read_bytes()
    finally:
        scratch.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the built parts of the doubler into PNG pictures.")
    parser.add_argument("parts", nargs="+", help="parts whose build/gds/PART.gds to render")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the built GDS files")
    parser.add_argument("--out", type=folder, default=ROOT / "doc" / "images", help="folder of the pictures")
    options = parser.parse_args(argv)
    try:
        made = revision()
        pictures = {}
        for part in options.parts:
            gds = options.gds / f"{part}.gds"
            if not gds.is_file():
                raise KitError(f"{gds} is missing: make layout draws it")
            words = [("Software", GENERATOR), ("Source", f"{part} of revision {made}")]
            pictures[f"{part}.png"] = tagged(render(gds, part), words)
            if part in DETAIL:
                pictures[f"{part}_spine.png"] = tagged(render(gds, part, DETAIL[part]), words)
    except KitError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    for name, data in pictures.items():
        replace(options.out / name, lambda scratch, data=data: Path(scratch).write_bytes(data))
        print(f"wrote {options.out / name} ({GENERATOR}, revision {made})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
