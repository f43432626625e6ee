"""Resistor mesh of the drawn supply straps of tflash3, solved with ngspice."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

try:
    import klayout.db as db
except ImportError:
    sys.exit("straps_mesh: this Python has no klayout module; use one that has (PYTHON_EXE)")

LAYERS = {
    "sky130": {
        "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
        "via4": (71, 44), "met5": (72, 20), "met5.label": (72, 5),
    },
}
METALS = ("met3", "met4", "met5")
CUTS = {"via3": ("met3", "met4"), "via4": ("met4", "met5")}
# names under which the Magic technology file lists the layers
MAGIC = {"met3": "allm3", "met4": "allm4", "met5": "allm5", "via3": "via3", "via4": "via4"}
SLICES = 7


class Failure(Exception):
    pass


# typical sheet (Ohm/sq) and cut (Ohm) resistances of the extraction section
def read_tech(path):
    try:
        with open(path) as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the technology file {path}: {error.strerror}")
    values, section, typical = {}, None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) == 1 and not line[0].isspace():
            section = words[0]
            continue
        if section != "extract":
            continue
        if words[0] == "variants":
            variants = "".join(words[1:]).split(",")
            typical = "()" in variants or "*" in variants
            continue
        if not typical or words[0] not in ("resist", "contact") or len(words) < 3:
            continue
        types = re.split(r"[,/()]+", words[1])
        for layer, name in MAGIC.items():
            if name in types and layer not in values:
                try:
                    values[layer] = float(words[2]) / 1000.0
                except ValueError:
                    raise Failure(f"{path}: '{line.strip()}' holds no resistance")
    missing = [layer for layer in MAGIC if layer not in values]
    if missing:
        raise Failure(f"{path} gives no typical resistance for {', '.join(missing)}")
    return values


def current(text):
    if not re.fullmatch(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text) or not 0 < float(text) < 1e6:
        raise Failure(f"'{text}' is not a current in uA")
    return float(text) * 1e-6


def region(layout, top, layers, name):
    index = layout.find_layer(*layers[name])
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if found.is_empty():
        raise Failure(f"{top.name} holds no {name} ({layers[name][0]}/{layers[name][1]})")
    return found.merged()


def port(layout, top, layers, net):
    index = layout.find_layer(*layers["met5.label"])
    points = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == net:
                points.append(shape.text_trans.disp)
    if len(points) != 1:
        raise Failure(f"{top.name} has {len(points)} met5 labels '{net}', not one")
    return db.Point(points[0].x, points[0].y)


# pieces of each metal and the cuts joined to the met5 under the port
def trace(shapes, start):
    near = db.Region(db.Box(start.x - 1, start.y - 1, start.x + 1, start.y + 1))
    net = {name: db.Region() for name in shapes}
    net["met5"] = shapes["met5"].interacting(near)
    if net["met5"].is_empty():
        raise Failure("the port label lies on no met5")
    while True:
        before = sum(net[name].count() for name in net)
        for cut, (low, high) in CUTS.items():
            joined = shapes[cut].inside(shapes[low]).inside(shapes[high])
            net[cut] = joined.interacting(net[low]) + joined.interacting(net[high])
            net[cut].merge()
            net[low] = shapes[low].interacting(net[cut]) + net[low]
            net[high] = shapes[high].interacting(net[cut]) + net[high]
            net[low].merge()
            net[high].merge()
        if sum(net[name].count() for name in net) == before:
            return net


# Each slice's supply column is the strip of its met3 comb that runs the
# comb's whole height, found as the x that no gap between straps reaches.
def columns(layout, top, met3):
    found = {}
    for instance in top.each_inst():
        match = re.fullmatch(r"tslice(\d+)", instance.cell.name)
        if not match:
            continue
        comb = met3 & db.Region(instance.bbox())
        if comb.is_empty():
            raise Failure(f"{instance.cell.name} has no met3 on the net")
        box = comb.bbox()
        gaps = sorted((hole.bbox().left, hole.bbox().right) for hole in (db.Region(box) - comb).each())
        strips, left = [], box.left
        for start, end in gaps:
            if start > left:
                strips.append((left, start))
            left = max(left, end)
        if left < box.right:
            strips.append((left, box.right))
        if len(strips) != 1:
            raise Failure(f"{instance.cell.name} has no single met3 column on the net")
        found[int(match[1])] = db.Box(strips[0][0], box.bottom, strips[0][1], box.top)
    if sorted(found) != list(range(1, SLICES + 1)):
        raise Failure(f"{top.name} places slices {sorted(found)}, not 1 to {SLICES}")
    return found


# square cells of one pitch, a node where a metal covers at least half a cell
class Mesh:

    def __init__(self, box, pitch):
        self.pitch = pitch
        self.origin = db.Point(box.left - box.left % pitch, box.bottom - box.bottom % pitch)
        self.nx = (box.right - self.origin.x) // pitch + 1
        self.ny = (box.top - self.origin.y) // pitch + 1
        self.present = {}
        self.lines = []
        self.count = 0

    def cell(self, point):
        return (point.x - self.origin.x) // self.pitch, (point.y - self.origin.y) // self.pitch

    def centre(self, i, j):
        return (self.origin.x + (i + 0.5) * self.pitch, self.origin.y + (j + 0.5) * self.pitch)

    def paint(self, layer, shapes, sheet):
        area = self.pitch * self.pitch
        covered = shapes.rasterize(self.origin, db.Vector(self.pitch, self.pitch), self.nx, self.ny)
        present = {(i, j) for j, row in enumerate(covered) for i, value in enumerate(row) if value >= area / 2}
        for i, j in sorted(present):
            for step in ((i + 1, j), (i, j + 1)):
                if step in present:
                    self.resistor(node(layer, i, j), node(layer, *step), sheet)
        self.present[layer] = present

    # the cuts of a cell in parallel between its two metals
    def join(self, low, high, cuts, each):
        counts = {}
        for cut in cuts.each():
            i, j = self.cell(cut.bbox().center())
            if (i, j) not in self.present[low] or (i, j) not in self.present[high]:
                i, j = self.nearest(low, high, i, j)
            counts[i, j] = counts.get((i, j), 0) + 1
        for (i, j), count in sorted(counts.items()):
            self.resistor(node(low, i, j), node(high, i, j), each / count)
        return sum(counts.values())

    # A cut near a metal's edge can fall in a cell that the metal covers by
    # less than half, so it moves to the nearest cell that has both metals.
    def nearest(self, low, high, i, j):
        for reach in (1, 2):
            for di in range(-reach, reach + 1):
                for dj in range(-reach, reach + 1):
                    if (i + di, j + dj) in self.present[low] and (i + di, j + dj) in self.present[high]:
                        return i + di, j + dj
        raise Failure(f"no cell near {i}, {j} holds both metals of a cut")

    def resistor(self, a, b, ohms):
        self.count += 1
        self.lines.append(f"r{self.count} {a} {b} {ohms:.9g}")

    def inside(self, layer, box):
        return [(i, j) for i, j in sorted(self.present[layer]) if box.contains(db.Point(*map(round, self.centre(i, j))))]

    # cells of one metal in the row nearest a height, between two x
    def row(self, layer, y, left, right):
        j = round((y - self.origin.y) / self.pitch - 0.5)
        cells = [(i, j) for i in range(self.nx) if (i, j) in self.present[layer] and left <= self.centre(i, j)[0] <= right]
        if not cells:
            raise Failure(f"no {layer} at {y * 1e-3:.3f} um between {left * 1e-3:.3f} and {right * 1e-3:.3f} um")
        return cells


def node(layer, i, j):
    return f"{layer[-1]}_{i}_{j}"


# A probe node sits at the mean potential of some cells, each tied to it by
# 1 GOhm, which loads a mesh of milliohms by nothing that shows.
def probe(mesh, name, layer, cells):
    for i, j in cells:
        mesh.count += 1
        mesh.lines.append(f"r{mesh.count} {node(layer, i, j)} {name} 1e9")
    return name


def solve(mesh, ground, draws, probes, work):
    deck = os.path.join(work, "mesh.sp")
    data = os.path.join(work, "probes.data")
    lines = ["* resistor mesh of the supply straps", *mesh.lines, f"vport {ground} 0 0"]
    lines += [f"i{k} {name} 0 {amps:.9g}" for k, (name, amps) in enumerate(draws)]
    # ngspice's default sparse solver took ten minutes on 100,000 nodes, KLU takes seconds
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata " + data + " " + " ".join(f"v({name})" for name in probes), "quit", ".endc", ".end"]
    with open(deck, "w") as channel:
        channel.write("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        raise Failure("ngspice is not on the PATH")
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
    if run.returncode != 0 or not os.path.exists(data):
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-5:])
        raise Failure(f"ngspice failed on {deck}:\n{tail}")
    with open(data) as channel:
        lines = channel.read().splitlines()
    try:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name, flags=re.I) for name in lines[0].split()]
        found = dict(zip(names, map(float, lines[1].split())))
    except (IndexError, ValueError):
        raise Failure(f"cannot read {data}")
    if not set(probes) <= set(found):
        raise Failure(f"{data} lacks {', '.join(sorted(set(probes) - set(found)))}")
    return found


# a sheet 10 um long and 2 um wide, fed along one end and drawn along the other
def check(sheet, pitch, work):
    length, width = 40, 8
    mesh = Mesh(db.Box(0, 0, length * pitch - 1, width * pitch - 1), pitch)
    mesh.paint("met4", db.Region(db.Box(0, 0, length * pitch, width * pitch)), sheet)
    amps = 1e-3
    mesh.lines += [f"vend{j} {node('met4', 0, j)} 0 0" for j in range(1, width)]
    far = [(length - 1, j) for j in range(width)]
    draws = [(node("met4", i, j), amps / width) for i, j in far]
    name = probe(mesh, "far", "met4", far)
    ohms = -solve(mesh, node("met4", 0, 0), draws, [name], work)[name] / amps
    expected = sheet * (length - 1) / width
    if abs(ohms - expected) > 1e-6 * expected:
        raise Failure(f"check: the mesh gives {ohms:.6g} Ohm for a sheet of {expected:.6g} Ohm")
    return ohms, expected


# Levels from the port down the trunk and plate to one column. Where the
# heights do not follow in that order, as for most vss columns, there are none.
def route(net, start, strip, number):
    middle = (strip.bottom + strip.top) // 2
    plate = net["met4"].interacting(db.Region(strip))
    if plate.count() != 1:
        raise Failure(f"slice {number}'s column lies under {plate.count()} met4 plates")
    plate = plate.bbox()
    trunk = (net["met5"] & db.Region(plate)).bbox()
    toward = -1 if start.y > middle else 1
    ends = (plate.top, trunk.bottom, strip.top) if toward < 0 else (plate.bottom, trunk.top, strip.bottom)
    heights = [start.y, *ends, middle]
    if any((b - a) * toward <= 0 for a, b in zip(heights, heights[1:])):
        return [], (plate.left, plate.right), middle
    levels = [("met5", ends[0], "trunk at the end of the plate"),
              ("met4", ends[1], "plate at the end of the trunk"),
              ("met4", ends[2], f"plate at the near end of slice {number}"),
              ("met4", middle, f"plate at the middle of slice {number}")]
    return levels, (plate.left, plate.right), middle


# the via3 array over a column nearest its middle, as the box of its cuts
def array(cuts, strip, middle, spacing):
    over = cuts.interacting(db.Region(strip))
    if over.is_empty():
        raise Failure("no via3 joins the column to its plate")
    groups = [over.interacting(db.Region(group)).bbox() for group in over.sized(spacing).merged().each()]
    return min(groups, key=lambda box: abs(box.center().y - middle))


def arguments():
    parser = argparse.ArgumentParser(prog="straps_mesh.py", description=__doc__.strip().splitlines()[0])
    parser.add_argument("gds", nargs="?")
    parser.add_argument("currents", nargs="*", metavar="I")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--tech")
    parser.add_argument("--net", default="vdd", choices=("vdd", "vss"))
    parser.add_argument("--slice", type=int, default=5)
    parser.add_argument("--pitch", type=float, default=0.25, help="mesh pitch in um")
    parser.add_argument("--work", help="folder for the deck, kept after the run")
    parser.add_argument("--check", action="store_true")
    return parser.parse_args()


def main():
    started = time.monotonic()
    options = arguments()
    if options.kit not in LAYERS:
        raise Failure(f"no layer map for the kit '{options.kit}' (known: {', '.join(LAYERS)})")
    layers = LAYERS[options.kit]
    tech = options.tech
    if tech is None:
        if "PDK_ROOT" not in os.environ:
            raise Failure("set PDK_ROOT or give --tech")
        tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")
    resistance = read_tech(tech)
    if not 0.01 <= options.pitch <= 1.0:
        raise Failure(f"a pitch of {options.pitch} um is outside 0.01 to 1 um")
    work = os.path.abspath(options.work or tempfile.mkdtemp(prefix="straps_mesh."))
    os.makedirs(work, exist_ok=True)

    if options.check:
        ohms, expected = check(resistance["met4"], 250, work)
        print(f"check: sheet of 39 by 8 squares of met4, mesh {ohms:.6f} Ohm, rho L / W {expected:.6f} Ohm")
        return

    if options.gds is None or len(options.currents) != SLICES:
        raise Failure(f"give the GDS and the currents of slices 1 to {SLICES} in uA")
    amps = {k + 1: current(text) for k, text in enumerate(options.currents)}
    if options.slice not in amps:
        raise Failure(f"--slice {options.slice} is not a slice of 1 to {SLICES}")
    if not os.path.isfile(options.gds):
        raise Failure(f"no GDS at {options.gds}")
    layout = db.Layout()
    try:
        layout.read(options.gds)
    except RuntimeError as error:
        raise Failure(f"cannot read {options.gds}: {str(error).splitlines()[0]}")
    if len(layout.top_cells()) != 1:
        raise Failure(f"{options.gds} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()

    # the net from its port label
    shapes = {name: region(layout, top, layers, name) for name in (*METALS, *CUTS)}
    start = port(layout, top, layers, options.net)
    net = trace(shapes, start)
    strips = columns(layout, top, net["met3"])
    # met3 beside the columns carries none of the current that the mesh draws, so only the columns are kept
    net["met3"] = net["met3"] & db.Region(list(strips.values()))

    # mesh
    pitch = round(options.pitch / layout.dbu)
    box = db.Box()
    for name in METALS:
        box += net[name].bbox()
    mesh = Mesh(box, pitch)
    for name in METALS:
        mesh.paint(name, net[name], resistance[name])
    cuts = {name: mesh.join(low, high, net[name], resistance[name]) for name, (low, high) in CUTS.items()}
    sign = 1 if options.net == "vdd" else -1
    draws = []
    for number, strip in strips.items():
        cells = mesh.inside("met3", strip)
        draws += [(node("met3", i, j), sign * amps[number] / len(cells)) for i, j in cells]
    ground = node("met5", *mesh.cell(start))
    if mesh.cell(start) not in mesh.present["met5"]:
        raise Failure("the port's cell is not on the met5 of the mesh")

    # probes at the middle of every column and along the path to one
    probes = {}
    for number, strip in strips.items():
        middle = (strip.bottom + strip.top) // 2
        probes[number] = probe(mesh, f"middle{number}", "met3", mesh.row("met3", middle, strip.left, strip.right))
    path, across, middle = route(net, start, strips[options.slice], options.slice)
    for k, (layer, y, text) in enumerate(path):
        probes[text] = probe(mesh, f"path{k}", layer, mesh.row(layer, y, *across))
    if path:
        # cuts less than 1 um apart are taken as one array
        joint = array(net["via3"], strips[options.slice], middle, round(0.5 / layout.dbu))
        for layer, text in (("met4", "plate over the via3 array"), ("met3", "column under the via3 array")):
            cells = mesh.inside(layer, joint)
            if not cells:
                raise Failure(f"no {layer} cell lies inside the via3 array at {joint.center().y * layout.dbu:.3f} um")
            probes[text] = probe(mesh, f"joint{layer}", layer, cells)
            path.append((layer, joint.center().y, text))

    solved = solve(mesh, ground, draws, list(probes.values()), work)
    seconds = time.monotonic() - started
    drop = {key: -sign * 1000 * solved[name] for key, name in probes.items()}

    um = layout.dbu
    print(f"{options.net} of {top.name} from {options.gds}, port at ({start.x * um:.3f}, {start.y * um:.3f}) um")
    print(f"mesh pitch {pitch * um:.3f} um, {sum(len(cells) for cells in mesh.present.values())} nodes, "
          f"{mesh.count} resistors, {cuts['via3']} via3 and {cuts['via4']} via4 cuts, "
          f"{len(draws)} current sinks, {seconds:.1f} s")
    print("sheet " + ", ".join(f"{name} {1000 * resistance[name]:.0f} mOhm/sq" for name in METALS)
          + ", cut " + ", ".join(f"{name} {resistance[name]:.3f} Ohm" for name in CUTS))
    print(f"{'slice':<6} {'current_uA':>10} {'column_um':>17} {'drop_mV':>9}")
    for number, strip in sorted(strips.items()):
        print(f"{number:<6} {1e6 * amps[number]:10.1f} {strip.bottom * um:8.3f} {strip.top * um:8.3f} {drop[number]:9.4f}")
    if not path:
        return
    print(f"path to the middle of slice {options.slice}'s column")
    level = 0.0
    for layer, y, text in [*path, ("met3", middle, "column at its middle")]:
        reached = drop[options.slice if text == "column at its middle" else text]
        print(f"  {text:<36} {layer} {y * um:7.3f} um {reached:8.4f} mV, step {reached - level:7.4f} mV")
        level = reached


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        sys.exit(f"straps_mesh: {failure}")
