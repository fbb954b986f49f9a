"""Body and guard ring check"""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from rampcell import draw, kit
from rampcell.switch import KINDS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
OTHER = {"ptap": "ntap", "ntap": "ptap"}


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


class InputError(Exception):
    """A layout file or cell that cannot be checked."""


@dataclasses.dataclass
class Ring:
    role: str
    kind: str
    state: str
    contacts: int = 0
    nets: tuple = ()
    fault: str = ""

    def line(self):
        found = f"{self.kind} {self.state}"
        if self.state == "closed":
            found += f", {count(self.contacts, 'contact')}"
        if self.nets:
            found += f", net {' '.join(self.nets)}"
        if self.fault and self.fault != self.state:
            found += f", {self.fault}"
        return f"  {'FAIL' if self.fault else 'ok  '}  {self.role} ring: {found}"


@dataclasses.dataclass
class Device:
    number: int
    kind: str
    where: tuple
    gates: int
    fault: str = ""
    rings: list = dataclasses.field(default_factory=list)

    @property
    def clean(self):
        return not self.fault and len(self.rings) == 2 and not any(ring.fault for ring in self.rings)

    def line(self):
        x, y = self.where
        return f"device {self.number}: {self.kind} at ({x:.2f}, {y:.2f}) um, {count(self.gates, 'gate')}"


@dataclasses.dataclass
class Result:
    cell: str
    devices: list

    @property
    def passed(self):
        return bool(self.devices) and all(device.clean for device in self.devices)

    def line(self):
        if not self.devices:
            return f"ring check failed: {self.cell} holds no MOS device"
        faulty = sum(not device.clean for device in self.devices)
        if faulty:
            return f"ring check failed: {self.cell}, faults on {faulty} of {count(len(self.devices), 'device')}"
        return f"ring check passed: {self.cell}, {count(len(self.devices), 'device')} and their rings clean"


class Nets:
    """Nets of a cell traced flat from tap diffusion up to TopMetal2, with the cell's own labels."""

    def __init__(self, cell):
        # keep the labels of the cell itself only
        # A subcell's own label says nothing about whether the block routes its ring.
        layout = cell.layout()
        self.labels = []
        for metal in METALS:
            texts = cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each(db.Shapes.STexts)
            self.labels += [(metal, shape.text.string, db.Point() + shape.text.trans.disp) for shape in texts]

        # trace a flat copy, so that a net drawn wholly inside a subcell is seen in the cell's coordinates
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        top = self.flat.create_cell(cell.name)
        top.copy_tree(cell)
        top.flatten(True)
        layout, cell = self.flat, top
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def make(name):
            return extractor.make_layer(layout.layer(*kit.layer(name)), name)

        # trace tap diffusion only, as device diffusion would join source and drain
        active, poly = make("Activ"), make("GatPoly")
        self.tap = active - active.interacting(poly & active)
        extractor.register(self.tap, "tap")

        # connect the metal stack through its cuts
        self.metals = {metal: make(metal) for metal in METALS}
        stack = [self.tap]
        for via, metal in zip(VIAS, METALS):
            stack += [make(via), self.metals[metal]]
        for lower, upper in zip(stack, stack[1:]):
            extractor.connect(lower)
            extractor.connect(lower, upper)
        extractor.connect(stack[-1])
        extractor.extract_netlist()
        self.extractor = extractor

    def names(self, point):
        """Labels of the cell on the net of the tap diffusion at a point."""
        net = self.extractor.probe_net(self.tap, point)
        if net is None:
            return ()
        found = set()
        shapes = {}
        for metal, text, where in self.labels:
            if metal not in shapes:
                shapes[metal] = list(self.extractor.shapes_of_net(net, self.metals[metal], True).each())
            if any(polygon.inside(where) for polygon in shapes[metal]):
                found.add(text)
        return tuple(sorted(found))


def read(layout_path, cell_name):
    """The layout and the named cell of it, or InputError naming the problem."""
    path = Path(layout_path)
    if not path.is_file():
        raise InputError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise InputError(f"cannot read {path} as a layout: {str(error).removesuffix(' in Layout.read')}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise InputError(f"{path} holds no cell {cell_name}; its top cells are {tops}")
    return layout, cell


def share(gates, layer):
    """Whether all, none or some of the gates lie inside a layer."""
    if gates.inside(layer).count() == gates.count():
        return "all"
    return "none" if gates.interacting(layer).is_empty() else "some"


def around(rings, target):
    """Polygons of a region with a hole around the target, innermost first."""
    found = []
    for polygon in rings.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if not target.inside(db.Region(hole)).is_empty():
                found.append((hole.area(), polygon))
    return [polygon for _, polygon in sorted(found, key=lambda pair: pair[0])]


def pieces(rings, target):
    """Polygons of a region that span the target but close no loop around it."""
    box = target.bbox()
    return [polygon for polygon in rings.each() if box.inside(polygon.bbox())]


class Layers:
    """Merged layers of a cell and the taps drawn from them."""

    def __init__(self, cell):
        def merged(name):
            return draw.region(cell, name).merged()

        self.active = merged("Activ")
        self.gates = (merged("GatPoly") & self.active).merged()
        self.well = merged("NWell")
        self.oxide = merged("ThickGateOx")
        self.contacts = merged("Cont")
        self.metal = merged("Metal1")
        self.devices = self.active.interacting(self.gates)

        # split the taps by implant and well
        # The kit has no nSD drawing layer, so Activ in NWell without pSD is n+.
        taps = self.active.not_interacting(self.gates)
        implant = merged("pSD")
        self.taps = {"ptap": ((taps & implant) - self.well).merged(), "ntap": ((taps & self.well) - implant).merged()}


def find_ring(layers, nets, role, kind, target, well=None):
    """The ring of one kind around a target, with what is wrong with it."""
    closed = around(layers.taps[kind], target)
    if not closed:
        if pieces(layers.taps[kind], target):
            return Ring(role, kind, "open", fault="open"), None
        if role == "guard" and around(layers.taps[OTHER[kind]], target):
            return Ring(role, kind, "missing", fault=f"wrong kind, a closed {OTHER[kind]} ring stands in its place"), None
        return Ring(role, kind, "missing", fault="missing"), None

    # count contacts under Metal1, then find the labels of the net
    polygon = closed[0]
    ring = Ring(role, kind, "closed")
    contacts = layers.contacts.inside(db.Region(polygon)).inside(layers.metal)
    ring.contacts = contacts.count()
    if ring.contacts == 0:
        ring.fault = "uncontacted"
    else:
        ring.nets = nets.names(next(contacts.each()).bbox().center())
        if not ring.nets:
            ring.fault = "unlabelled, no label of the top cell on its net"
    if well is not None and db.Region(polygon).inside(well).is_empty():
        ring.fault = "outside the device's n-well"
    return ring, polygon


def check_device(layers, nets, number, polygon, dbu, report):
    """One device, its kind and its two rings."""
    region = db.Region(polygon)
    gates = layers.gates.interacting(region)
    center = polygon.bbox().center()
    device = Device(number, "mos", (center.x * dbu, center.y * dbu), gates.count())

    # tell the kind from the well and the thick oxide
    in_well, in_oxide = share(gates, layers.well), share(gates, layers.oxide)
    if in_well == "some":
        device.fault = "gates straddle an n-well edge"
    elif in_oxide == "some":
        device.fault = "gates partly under ThickGateOx"
    else:
        channel = "p" if in_well == "all" else "n"
        device.kind = next(name for name, kind in KINDS.items()
                           if kind.channel == channel and kind.hv == (in_oxide == "all"))
    report(device.line())
    if device.fault:
        report(f"  FAIL  {device.fault}")
        return device

    # find the body ring of the device's own kind, then the guard ring around it
    body_kind = "ptap" if channel == "n" else "ntap"
    well = layers.well.interacting(gates) if channel == "p" else None
    body, body_polygon = find_ring(layers, nets, "body", body_kind, region, well)
    report(body.line())
    target = region if body_polygon is None else db.Region(db.Polygon(list(body_polygon.each_point_hull())))
    guard, _ = find_ring(layers, nets, "guard", OTHER[body_kind], target)
    report(guard.line())
    device.rings = [body, guard]
    return device


def check(layout_path, cell_name, report=print):
    """Check every MOS device of a cell for its body and guard rings; InputError on an unreadable input."""
    layout, cell = read(layout_path, cell_name)
    report(f"checking the rings of {cell_name} in {layout_path}")
    layers = Layers(cell)
    result = Result(cell_name, [])

    # check devices left to right, then bottom to top
    polygons = sorted(layers.devices.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    nets = Nets(cell) if polygons else None
    for number, polygon in enumerate(polygons, 1):
        result.devices.append(check_device(layers, nets, number, polygon, layout.dbu, report))
    report(result.line())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every MOS device of a cell lies inside a closed body "
                                                 "tap ring of its own kind and a guard ring of the other kind.")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("cell", help="cell to check, flat with its subcells")
    options = parser.parse_args(argv)
    try:
        result = check(options.layout, options.cell)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
