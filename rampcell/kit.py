"""IHP SG13G2 kit access"""

import functools
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    """The kit, or a file of it, cannot be found or read."""


def root(kit=KIT):
    """The kit's folder under PDK_ROOT."""
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: rampcell draws for {KIT} only")
    base = os.environ.get("PDK_ROOT", "")
    if not base:
        raise KitError(f"PDK_ROOT is not set: point it at the folder that holds {KIT}")
    folder = Path(base) / KIT
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={base} holds no {KIT} folder")
    return folder


def klayout_folder():
    return root() / "libs.tech" / "klayout"


def _kit_file(*parts):
    path = klayout_folder().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"the kit has no {path.relative_to(root())}")
    return path


@functools.cache
def layers():
    """{name: (layer, datatype)} from the kit's layer properties, e.g. 'Metal1.drawing': (8, 0)."""
    path = _kit_file("tech", "sg13g2.lyp")
    text = path.read_text()
    found = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text))
    if "Activ.drawing" not in found:
        raise KitError(f"no layer Activ.drawing in {path}")
    return {name: tuple(int(part) for part in source.split("/")) for name, source in found.items()}


def layer(name):
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return layers()[full]
    except KeyError:
        raise KitError(f"the kit's layer table has no layer {full}") from None


@functools.cache
def _tech_params():
    path = _kit_file("python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        return json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError) as error:
        raise KitError(f"cannot read techParams from {path}: {error}") from None


def rule(name):
    """A rule or device limit of the kit's tech file, in micrometres ('Cnt_a', 'nmosHV_minW')."""
    try:
        value = _tech_params()[name]
    except KeyError:
        raise KitError(f"the kit's tech file has no rule {name}") from None
    if isinstance(value, str):
        value = float(value.rstrip("u"))
    return float(value)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def quantity(name):
    """A device value of the kit's tech file in SI units ('cmim_caspec' of '1.5m' is 1.5e-3 F/m2)."""
    try:
        text = str(_tech_params()[name]).strip()
    except KeyError:
        raise KitError(f"the kit's tech file has no value {name}") from None
    scale = SUFFIXES.get(text[-1:], 1.0)
    try:
        return float(text[:-1] if text[-1:] in SUFFIXES else text) * scale
    except ValueError:
        raise KitError(f"the kit's value {name} = {text!r} is not a number") from None


@functools.cache
def library():
    """The kit's SG13_dev PCell library, registered once."""
    python = klayout_folder() / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"the kit has no {folder.relative_to(root())}")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # Import the kit's PCell code with a private temporary folder. It writes
    # preprocessed modules under fixed names there, which two processes starting
    # at once would otherwise overwrite and delete under each other.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="rampcell-") as scratch:
        tempfile.tempdir = scratch
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"the kit's python folder did not register the {LIBRARY} library")
    return found


def new_layout():
    """An empty layout in the kit's units and technology."""
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def new_cell(name, layout=None):
    """A new cell in a given layout, or in a new one that the cell keeps alive."""
    if layout is not None:
        return layout.create_cell(name)
    layout = new_layout()
    cell = layout.create_cell(name)
    # The Python layout object would otherwise be freed with its cells when it goes out of scope.
    cell.own_layout = layout
    return cell


def to_nm(microns):
    return round(microns / DBU)
