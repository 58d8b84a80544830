"""usage: layout/em.py [--loops FILE ...] [--only NAME ...] [--np N] [--table PATH]
       $PYTHON_EXE layout/em.py shapes CELL LOOPS OUT.json

Inductance of the loops of layout/loops/*.txt from Palace magnetostatic solves
of the drawn GDS. Run it with the Python of build/em/venv (gmsh and palace);
the GDS is read in a first step by $PYTHON_EXE, which has the klayout module.
"""

import argparse
import csv
import datetime
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "em"
TABLE = ROOT / "doc" / "inductance.md"
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"

# name: GDS layer, interconnect-table name, and for a cut the metals it joins
LAYERS = {
    "metal1": ((8, 0), "Metal1", None),
    "via1": ((19, 0), "Via1", ("metal1", "metal2")),
    "metal2": ((10, 0), "Metal2", None),
    "via2": ((29, 0), "Via2", ("metal2", "metal3")),
    "metal3": ((30, 0), "Metal3", None),
    "via3": ((49, 0), "Via3", ("metal3", "metal4")),
    "metal4": ((50, 0), "Metal4", None),
    "via4": ((66, 0), "Via4", ("metal4", "metal5")),
    "metal5": ((67, 0), "Metal5", None),
    "topvia1": ((125, 0), "TopVia1", ("metal5", "topmetal1")),
    "topmetal1": ((126, 0), "TopMetal1", None),
    "topvia2": ((133, 0), "TopVia2", ("topmetal1", "topmetal2")),
    "topmetal2": ((134, 0), "TopMetal2", None),
    # A MIM capacitor is a short at the band, so its plate is taken as a cut
    # from its Metal5 bottom plate to the TopMetal1 over it.
    "mim": ((36, 0), None, ("metal5", "topmetal1")),
}
METALS = [name for name, (_, _, joins) in LAYERS.items() if joins is None]

# Half the cut space and a little more, so that an array of cuts closes into
# one solid. Magic spaces the cuts of a large array 0.29 um apart. A solid
# block has a little less inductance than its posts.
CLOSING = {"via1": 0.16, "via2": 0.16, "via3": 0.16, "via4": 0.16, "topvia1": 0.22, "topvia2": 0.54, "mim": 0.0}

# cuts reach this far into both metals, or the fuse leaves separate solids
OVERLAP = 0.05

DIRECTIONS = {"+x", "-x", "+y", "-y", "+z", "-z"}


class EMError(Exception):
    pass


# interconnect stack


def read_stack(path=ITF):
    """Bottom and top of every metal in um over the substrate, from the interconnect table."""
    path = Path(path)
    if not path.is_file():
        raise EMError(f"{path}: missing")
    layers = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", line)
        if match:
            thickness = re.search(r"THICKNESS\s*=\s*([0-9.]+)", match.group(3))
            if not thickness:
                raise EMError(f"{path}: no thickness in '{line.strip()}'")
            layers.append((match.group(1), match.group(2), float(thickness.group(1))))
    # Layers are listed from the top. A conductor sits on the dielectric below
    # it and the next dielectric is measured from the conductor's bottom.
    height, extents = 0.0, {}
    for kind, name, thickness in reversed(layers):
        if kind == "DIELECTRIC":
            height += thickness
        else:
            extents[name] = (round(height, 4), round(height + thickness, 4))
    solids = {}
    for name, (_, itf_name, joins) in LAYERS.items():
        if joins is None:
            if itf_name not in extents:
                raise EMError(f"{path}: no conductor {itf_name}")
            solids[name] = extents[itf_name]
    for name, (_, _, joins) in LAYERS.items():
        if joins is not None:
            low, high = joins
            solids[name] = (solids[low][1] - OVERLAP, solids[high][0] + OVERLAP)
    return solids


# loop files


@dataclass
class Source:
    name: str
    corner: tuple
    opposite: tuple
    direction: str
    budget: str = ""
    estimate: str = ""


@dataclass
class Loop:
    cell: str
    name: str
    budget: str = ""
    estimate: str = ""
    clip: tuple = ()
    layers: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    shorts: list = field(default_factory=list)
    added: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    feeds: dict = field(default_factory=dict)
    mesh: float = 0.5
    where: str = ""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise EMError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise EMError(f"{where}: '{text}' is not finite")
    return value


def height(text, where):
    """A height is a number in um or a metal face such as metal4.bottom."""
    metal, _, face = text.partition(".")
    if metal in METALS:
        if face not in ("bottom", "top", "middle"):
            raise EMError(f"{where}: '{text}' names no face (bottom, top or middle)")
        return (metal, face)
    return number(text, where)


def read_loops(path):
    """Blocks opened by 'loop CELL NAME'; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise EMError(f"{path}: missing")
    loops, loop = [], None
    for count, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{count}"
        key, *fields = text.split()
        if key == "loop":
            if len(fields) != 2:
                raise EMError(f"{where}: expected 'loop CELL NAME'")
            loop = Loop(cell=fields[0], name=fields[1], where=where)
            if any(other.name == loop.name and other.cell == loop.cell for other in loops):
                raise EMError(f"{where}: loop {loop.name} defined twice")
            loops.append(loop)
            continue
        if loop is None:
            raise EMError(f"{where}: '{key}' before the first loop line")
        if key in ("budget", "estimate"):
            if len(fields) != 1 or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0]):
                raise EMError(f"{where}: expected '{key} NAME'")
            setattr(loop, key, fields[0])
        elif key == "feeds":
            names = r"[a-z][a-z0-9_]*"
            if len(fields) not in (2, 3) or not all(re.fullmatch(names, value) for value in fields):
                raise EMError(f"{where}: expected 'feeds SOURCE BUDGET [ESTIMATE]'")
            if fields[0] in loop.feeds:
                raise EMError(f"{where}: source {fields[0]} fed twice")
            loop.feeds[fields[0]] = (fields[1], fields[2] if len(fields) == 3 else "")
        elif key == "clip":
            if len(fields) != 4:
                raise EMError(f"{where}: expected 'clip X1 Y1 X2 Y2'")
            x1, y1, x2, y2 = (number(value, where) for value in fields)
            if not (x2 > x1 and y2 > y1):
                raise EMError(f"{where}: empty clip region")
            loop.clip = (x1, y1, x2, y2)
        elif key == "layers":
            unknown = [name for name in fields if name not in LAYERS]
            if not fields or unknown:
                raise EMError(f"{where}: unknown layers {' '.join(unknown) or '(none)'}")
            loop.layers = fields
        elif key == "net":
            if len(fields) != 3 or fields[2] not in METALS:
                raise EMError(f"{where}: expected 'net X Y METAL'")
            loop.nets.append((number(fields[0], where), number(fields[1], where), fields[2]))
        elif key == "short":
            if len(fields) != 6:
                raise EMError(f"{where}: expected 'short X1 Y1 X2 Y2 BOTTOM TOP'")
            x1, y1, x2, y2 = (number(value, where) for value in fields[:4])
            if not (x2 > x1 and y2 > y1):
                raise EMError(f"{where}: empty short")
            loop.shorts.append((x1, y1, x2, y2, height(fields[4], where), height(fields[5], where)))
        elif key == "add":
            if len(fields) != 5 or fields[0] not in LAYERS:
                raise EMError(f"{where}: expected 'add LAYER X1 Y1 X2 Y2'")
            x1, y1, x2, y2 = (number(value, where) for value in fields[1:])
            if not (x2 > x1 and y2 > y1):
                raise EMError(f"{where}: empty box")
            loop.added.append((fields[0], x1, y1, x2, y2))
        elif key == "source":
            if len(fields) != 8 or fields[7] not in DIRECTIONS:
                raise EMError(f"{where}: expected 'source NAME X1 Y1 Z1 X2 Y2 Z2 DIRECTION'")
            name = fields[0]
            if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or any(s.name == name for s in loop.sources):
                raise EMError(f"{where}: bad or repeated source name '{name}'")
            corner = (number(fields[1], where), number(fields[2], where), height(fields[3], where))
            opposite = (number(fields[4], where), number(fields[5], where), height(fields[6], where))
            loop.sources.append(Source(name, corner, opposite, fields[7]))
        elif key == "mesh":
            if len(fields) != 1 or number(fields[0], where) <= 0:
                raise EMError(f"{where}: expected 'mesh SIZE_UM'")
            loop.mesh = number(fields[0], where)
        else:
            raise EMError(f"{where}: unknown key '{key}'")
    for loop in loops:
        missing = [key for key in ("clip", "layers", "nets", "sources") if not getattr(loop, key)]
        if missing:
            raise EMError(f"{loop.where}: loop {loop.name} has no {', '.join(missing)}")
        named = {source.name for source in loop.sources}
        unknown = sorted(set(loop.feeds) - named)
        if unknown:
            raise EMError(f"{loop.where}: loop {loop.name} feeds from no source {', '.join(unknown)}")
        if loop.budget or loop.estimate:
            if len(loop.sources) != 1 or loop.feeds:
                raise EMError(f"{loop.where}: loop {loop.name} has several sources, so each needs a feeds line")
            loop.feeds[loop.sources[0].name] = (loop.budget, loop.estimate)
        for source in loop.sources:
            budget, estimate = loop.feeds.get(source.name, ("", ""))
            if not budget:
                raise EMError(f"{loop.where}: loop {loop.name} names no budget for source {source.name}")
            source.budget, source.estimate = budget, estimate
        for x, y, metal in loop.nets:
            if metal not in loop.layers:
                raise EMError(f"{loop.where}: net seed on {metal}, which loop {loop.name} does not take")
    if not loops:
        raise EMError(f"{path}: no loops")
    return loops


def resolve(value, stack):
    if isinstance(value, tuple):
        metal, face = value
        bottom, top = stack[metal]
        return {"bottom": bottom, "top": top, "middle": (bottom + top) / 2}[face]
    return value


def sheet(source, stack):
    """Corners of a source sheet, which must be flat along exactly one axis."""
    low = [source.corner[0], source.corner[1], resolve(source.corner[2], stack)]
    high = [source.opposite[0], source.opposite[1], resolve(source.opposite[2], stack)]
    flat = [axis for axis in range(3) if abs(high[axis] - low[axis]) < 1e-9]
    if len(flat) != 1:
        raise EMError(f"source {source.name} must be flat along exactly one axis")
    axis = "xyz".index(source.direction[1])
    if axis == flat[0]:
        raise EMError(f"source {source.name} points out of its own sheet")
    return [min(a, b) for a, b in zip(low, high)], [max(a, b) for a, b in zip(low, high)], flat[0]


# Palace output


def read_matrix(path, names):
    """Inductance matrix in pH from terminal-M.csv, one row and column a source."""
    path = Path(path)
    if not path.is_file():
        raise EMError(f"{path}: missing")
    rows = [row for row in csv.reader(path.read_text().splitlines()) if row]
    if len(rows) < 2:
        raise EMError(f"{path}: no data rows")
    header, body = rows[0], rows[1:]
    if len(header) != len(names) + 1 or len(body) != len(names):
        raise EMError(f"{path}: expected a {len(names)} by {len(names)} matrix")
    matrix = []
    for count, row in enumerate(body, 1):
        if len(row) != len(names) + 1:
            raise EMError(f"{path}: row {count} has {len(row)} fields")
        try:
            index = int(float(row[0]))
            values = [float(value) * 1e12 for value in row[1:]]
        except ValueError:
            raise EMError(f"{path}: row {count} is not numeric: {','.join(row)}")
        if index != count or not all(math.isfinite(value) for value in values):
            raise EMError(f"{path}: row {count} is garbled: {','.join(row)}")
        matrix.append(values)
    for index in range(len(names)):
        if matrix[index][index] <= 0:
            raise EMError(f"{path}: self inductance {index + 1} is not positive")
        for other in range(index):
            mutual, transposed = matrix[index][other], matrix[other][index]
            if abs(mutual - transposed) > 1e-3 * max(abs(mutual), abs(transposed), 1e-6):
                raise EMError(f"{path}: matrix is not symmetric at {index + 1}, {other + 1}")
    return matrix


def check_log(path, solves):
    """Every linear solve must report convergence, and none may report failure."""
    path = Path(path)
    if not path.is_file():
        raise EMError(f"{path}: missing")
    text = path.read_text(errors="replace")
    failed = re.search(r"(?im)^.*(did not converge|not converged|error!|verification failed|abort).*$", text)
    if failed:
        raise EMError(f"{path}: {failed.group(0).strip()}")
    converged = re.findall(r"(?im)converged in \d+ iterations", text)
    if len(converged) < solves:
        raise EMError(f"{path}: {len(converged)} converged solves of {solves}")
    return len(converged)


def peak_memory(path):
    """Peak memory of all ranks together in GB, from the last row of Palace's memory report."""
    text = Path(path).read_text(errors="replace")
    rows = re.findall(r"(?m)^Total\s+([0-9.]+)([KMGT])\s+([0-9.]+)([KMGT])\s+([0-9.]+)([KMGT])\s*$", text)
    if not rows:
        raise EMError(f"{path}: no peak memory report")
    value, unit = rows[-1][4], rows[-1][5]
    return float(value) * {"K": 1e-6, "M": 1e-3, "G": 1.0, "T": 1e3}[unit]


# GDS step, under a Python with the klayout module


def shapes(cell, loops_path, out):
    import klayout.db as db

    gds = ROOT / "build" / "layout" / cell / f"{cell}.gds"
    if not gds.is_file():
        raise EMError(f"{gds}: missing, run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise EMError(f"{gds}: no cell {cell}")
    unit = 1 / layout.dbu

    def whole(layer):
        index = layout.find_layer(*LAYERS[layer][0])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def box(x1, y1, x2, y2):
        return db.Box(round(x1 * unit), round(y1 * unit), round(x2 * unit), round(y2 * unit))

    found = {}
    for loop in read_loops(loops_path):
        if loop.cell != cell:
            continue
        clip = db.Region(box(*loop.clip))
        drawn = {layer: whole(layer) for layer in loop.layers}
        for layer, *corners in loop.added:
            if layer not in drawn:
                raise EMError(f"{loop.where}: added {layer}, which loop {loop.name} does not take")
            drawn[layer] += db.Region(box(*corners))
        drawn = {layer: (region & clip).merged() for layer, region in drawn.items()}

        # trace the seeded nets inside the clip region
        net = {layer: db.Region() for layer in loop.layers}
        for x, y, metal in loop.nets:
            seed = drawn[metal].interacting(db.Region(box(x - 0.001, y - 0.001, x + 0.001, y + 0.001)))
            if seed.is_empty():
                raise EMError(f"{loop.where}: no {metal} at {x} {y} in loop {loop.name}")
            net[metal] += seed
        while True:
            before = sum(region.count() for region in net.values())
            for layer in loop.layers:
                joins = LAYERS[layer][2]
                if joins is None:
                    continue
                low, high = joins
                for metal in joins:
                    if metal in net:
                        net[layer] += drawn[layer].interacting(net[metal])
                for metal in joins:
                    if metal in net:
                        net[metal] += drawn[metal].interacting(net[layer])
            for layer in loop.layers:
                net[layer] = net[layer].merged()
            if sum(region.count() for region in net.values()) == before:
                break

        polygons = {}
        for layer in loop.layers:
            region = net[layer]
            grow = round(CLOSING.get(layer, 0.0) * unit)
            if grow:
                region = (region.sized(grow).merged().sized(-grow) & clip).merged()
            polygons[layer] = []
            for polygon in region.each():
                hull = [(point.x / unit, point.y / unit) for point in polygon.each_point_hull()]
                holes = [
                    [(point.x / unit, point.y / unit) for point in polygon.each_point_hole(hole)]
                    for hole in range(polygon.holes())
                ]
                polygons[layer].append({"hull": hull, "holes": holes})
        found[loop.name] = polygons
    if not found:
        raise EMError(f"{loops_path}: no loop of {cell}")
    Path(out).write_text(json.dumps(found))


# solid model and mesh, under the venv's Python with gmsh


def build_mesh(loop, polygons, stack, path, margin=8.0):
    import gmsh

    gmsh.initialize(["-noenv"])
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        gmsh.option.setNumber("General.NumThreads", 1)
        gmsh.model.add(loop.name)
        occ = gmsh.model.occ

        def prism(points, bottom, top):
            tags = [occ.addPoint(x, y, bottom) for x, y in points]
            lines = [occ.addLine(tags[i], tags[(i + 1) % len(tags)]) for i in range(len(tags))]
            face = occ.addPlaneSurface([occ.addCurveLoop(lines)])
            return [tag for dim, tag in occ.extrude([(2, face)], 0, 0, top - bottom) if dim == 3]

        solids = []
        for layer, items in polygons.items():
            bottom, top = stack[layer]
            for item in items:
                hull = item["hull"]
                xs, ys = [x for x, _ in hull], [y for _, y in hull]
                if len(hull) == 4 and not item["holes"] and len(set(xs)) == 2 and len(set(ys)) == 2:
                    solid = [occ.addBox(min(xs), min(ys), bottom, max(xs) - min(xs), max(ys) - min(ys), top - bottom)]
                else:
                    # holes are cut out of the extruded hull, since hole loops in
                    # addPlaneSurface added area instead
                    solid = prism(hull, bottom, top)
                    for hole in item["holes"]:
                        cutter = prism(hole, bottom - 0.01, top + 0.01)
                        result, _ = occ.cut([(3, tag) for tag in solid], [(3, tag) for tag in cutter])
                        solid = [tag for dim, tag in result if dim == 3]
                solids.extend(solid)
        for x1, y1, x2, y2, low, high in loop.shorts:
            bottom, top = resolve(low, stack) - OVERLAP, resolve(high, stack) + OVERLAP
            solids.append(occ.addBox(x1, y1, bottom, x2 - x1, y2 - y1, top - bottom))
        if not solids:
            raise EMError(f"loop {loop.name}: no metal")
        if len(solids) > 1:
            metal, _ = occ.fuse([(3, solids[0])], [(3, tag) for tag in solids[1:]])
        else:
            metal = [(3, solids[0])]
        occ.synchronize()

        # air box around the clip region
        x1, y1, x2, y2 = loop.clip
        low_z, high_z = 0.0, max(top for _, top in stack.values()) + margin
        air = occ.addBox(x1 - margin, y1 - margin, low_z, x2 - x1 + 2 * margin, y2 - y1 + 2 * margin, high_z - low_z)
        bounds = (x1 - margin, y1 - margin, low_z, x2 + margin, y2 + margin, high_z)
        result, _ = occ.cut([(3, air)], metal)
        volumes = [tag for dim, tag in result if dim == 3]
        if len(volumes) != 1:
            raise EMError(f"loop {loop.name}: the air splits into {len(volumes)} volumes")

        sheets = []
        for source in loop.sources:
            low, high, flat = sheet(source, stack)
            corners = []
            for u, v in ((0, 0), (1, 0), (1, 1), (0, 1)):
                point = list(low)
                free = [axis for axis in range(3) if axis != flat]
                point[free[0]] = (low, high)[u][free[0]]
                point[free[1]] = (low, high)[v][free[1]]
                corners.append(occ.addPoint(*point))
            lines = [occ.addLine(corners[i], corners[(i + 1) % 4]) for i in range(4)]
            sheets.append(occ.addPlaneSurface([occ.addCurveLoop(lines)]))
        result, pieces = occ.fragment([(3, volumes[0])], [(2, tag) for tag in sheets])
        occ.synchronize()
        volumes = [tag for dim, tag in pieces[0] if dim == 3]
        if len(volumes) != 1:
            raise EMError(f"loop {loop.name}: a source sheet splits the air")
        source_faces = []
        for source, mapped in zip(loop.sources, pieces[1:]):
            faces = [tag for dim, tag in mapped if dim == 2]
            if not faces:
                raise EMError(f"loop {loop.name}: source {source.name} lies inside metal")
            source_faces.append(faces)

        # a sheet piece inside the metal belongs to no volume
        faces_of_air = set(tag for _, tag in gmsh.model.getBoundary([(3, volumes[0])], oriented=False))
        embedded = set()
        for faces in source_faces:
            embedded.update(faces)
        stray = [
            (2, tag)
            for dim, tag in gmsh.model.getEntities(2)
            if tag not in faces_of_air and tag not in embedded
        ]
        if stray:
            raise EMError(f"loop {loop.name}: {len(stray)} surfaces belong to no volume, a source sheet reaches into metal")

        box_faces, metal_faces = [], []
        for tag in faces_of_air:
            if tag in embedded:
                continue
            bbox = gmsh.model.getBoundingBox(2, tag)
            on_box = any(
                abs(bbox[axis] - bounds[axis]) < 1e-6 and abs(bbox[axis + 3] - bounds[axis]) < 1e-6
                or abs(bbox[axis] - bounds[axis + 3]) < 1e-6 and abs(bbox[axis + 3] - bounds[axis + 3]) < 1e-6
                for axis in range(3)
            )
            (box_faces if on_box else metal_faces).append(tag)
        if not metal_faces:
            raise EMError(f"loop {loop.name}: no metal surface in the air box")

        gmsh.model.addPhysicalGroup(3, volumes, 1, "air")
        gmsh.model.addPhysicalGroup(2, metal_faces, 2, "metal")
        gmsh.model.addPhysicalGroup(2, box_faces, 3, "box")
        for index, faces in enumerate(source_faces):
            gmsh.model.addPhysicalGroup(2, faces, 10 + index, loop.sources[index].name)

        # fine at the metal and the sheets, coarse at the box
        distance = gmsh.model.mesh.field.add("Distance")
        gmsh.model.mesh.field.setNumbers(distance, "SurfacesList", metal_faces + sorted(embedded))
        gmsh.model.mesh.field.setNumber(distance, "Sampling", 20)
        threshold = gmsh.model.mesh.field.add("Threshold")
        gmsh.model.mesh.field.setNumber(threshold, "InField", distance)
        gmsh.model.mesh.field.setNumber(threshold, "SizeMin", loop.mesh)
        gmsh.model.mesh.field.setNumber(threshold, "SizeMax", 4.0)
        gmsh.model.mesh.field.setNumber(threshold, "DistMin", 0.5)
        gmsh.model.mesh.field.setNumber(threshold, "DistMax", 8.0)
        gmsh.model.mesh.field.setAsBackgroundMesh(threshold)
        gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
        gmsh.option.setNumber("Mesh.Algorithm", 6)
        gmsh.option.setNumber("Mesh.Algorithm3D", 10)
        gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
        gmsh.model.mesh.generate(3)
        types, tags, _ = gmsh.model.mesh.getElements(3)
        tetrahedra = sum(len(group) for kind, group in zip(types, tags) if kind == 4)
        if tetrahedra == 0:
            raise EMError(f"loop {loop.name}: the mesher made no tetrahedra")
        gmsh.write(str(path))
    except EMError:
        raise
    except Exception as error:
        raise EMError(f"loop {loop.name}: gmsh failed: {error}")
    finally:
        gmsh.finalize()
    return tetrahedra


def config(loop, mesh, output):
    sources = [
        {"Index": index + 1, "Attributes": [10 + index], "Direction": source.direction.upper()}
        for index, source in enumerate(loop.sources)
    ]
    return {
        "Problem": {"Type": "Magnetostatic", "Verbose": 2, "Output": str(output)},
        "Model": {"Mesh": str(mesh), "L0": 1e-6},
        "Domains": {"Materials": [{"Attributes": [1], "Permeability": 1.0, "Permittivity": 1.0}]},
        "Boundaries": {"PEC": {"Attributes": [2]}, "SurfaceCurrent": sources},
        "Solver": {
            "Order": 2,
            "Device": "CPU",
            "Magnetostatic": {"Save": 0},
            "Linear": {"Type": "AMS", "KSPType": "CG", "Tol": 1e-8, "MaxIts": 1000},
        },
    }


def solve(loop, polygons, stack, processes):
    folder = BUILD / loop.cell / loop.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    mesh = folder / "mesh.msh"
    start = time.monotonic()
    tetrahedra = build_mesh(loop, polygons, stack, mesh)
    meshed = time.monotonic() - start
    (folder / "config.json").write_text(json.dumps(config(loop, mesh, folder / "palace"), indent=2))
    palace = Path(sys.executable).parent / "palace"
    log = folder / "palace.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        run = subprocess.run(
            [str(palace), "-np", str(processes), str(folder / "config.json")],
            stdout=handle,
            stderr=subprocess.STDOUT,
            cwd=folder,
        )
    seconds = time.monotonic() - start
    if run.returncode != 0:
        raise EMError(f"loop {loop.name}: palace exited with {run.returncode}, see {log}")
    check_log(log, len(loop.sources))
    matrix = read_matrix(folder / "palace" / "terminal-M.csv", [source.name for source in loop.sources])
    memory = peak_memory(log)
    return {
        "matrix": matrix,
        "tetrahedra": tetrahedra,
        "mesh_seconds": meshed,
        "seconds": seconds,
        "memory_gb": memory,
    }


# reference bar


def rectangle(length, height, radius):
    """External inductance in pH of a rectangular loop of round wire (Grover, Inductance Calculations, ch. 16)."""
    diagonal = math.hypot(length, height)
    return 0.4 * (
        length * math.log(2 * length / radius)
        + height * math.log(2 * height / radius)
        - length * math.asinh(length / height)
        - height * math.asinh(height / length)
        + 2 * diagonal
        - 2 * (length + height)
    )


def reference(stack):
    """A 20 um by 2 um TopMetal2 bar over a Metal1 plane, closed by a 2 um post, and its closed form."""
    loop = Loop(cell="reference", name="bar", clip=(-12.0, -22.0, 32.0, 22.0), where="reference bar")
    loop.shorts.append((0.0, -1.0, 2.0, 1.0, ("metal1", "top"), ("topmetal2", "bottom")))
    loop.sources.append(Source("bar", (19.0, -1.0, ("metal1", "top")), (19.0, 1.0, ("topmetal2", "bottom")), "+z", "none", "reference"))
    polygons = {
        "topmetal2": [{"hull": [(0.0, -1.0), (20.0, -1.0), (20.0, 1.0), (0.0, 1.0)], "holes": []}],
        "metal1": [{"hull": [(-10.0, -20.0), (30.0, -20.0), (30.0, 20.0), (-10.0, 20.0)], "holes": []}],
    }
    # The plane is taken as an image, so the loop runs between the post and the
    # sheet at twice the bar's height over the plane; a 2 by 3 um bar is a round
    # wire of 0.2235 (w + t) radius.
    bottom, top = stack["topmetal2"]
    rise = (bottom + top) / 2 - stack["metal1"][1]
    closed = rectangle(19.0 - 1.0, 2 * rise, 0.2235 * (2.0 + top - bottom)) / 2
    return loop, polygons, closed


# closed-form estimates of layout/straps.py


def estimates(cell):
    source = ROOT / "layout" / "straps.py"
    spec = importlib.util.spec_from_file_location("straps", source)
    straps = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(straps)
    path = ROOT / "build" / "layout" / cell / "straps.txt"
    if not path.is_file():
        return {}
    totals, _ = straps.combine(straps.read_straps(path))
    return {f"lstrap_{budget}": value for budget, value in totals.items()}


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "layout"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise EMError(f"git: {error}")
    return head.stdout.strip() + (" with uncommitted layout changes" if dirty.stdout.strip() else "")


def drawing_digest(python, cell):
    """Digest of the drawn GDS of CELL, taken by layout/inductance.py under a Python with klayout."""
    gds = ROOT / "build" / "layout" / cell / f"{cell}.gds"
    run = subprocess.run([python, str(ROOT / "layout" / "inductance.py"), "digest", cell, str(gds)], capture_output=True, text=True)
    digest = run.stdout.strip()
    if run.returncode != 0 or not re.fullmatch(r"[0-9a-f]{16}", digest):
        raise EMError(f"digest of {cell}: {run.stderr.strip() or digest or run.returncode}")
    return digest


def write_table(results, path, started, digests):
    lines = [
        "Generated by layout/em.py from Palace magnetostatic solves of the drawn GDS; do not edit by hand.",
        "",
        "# Strap and wire inductance",
        "",
        f"Run on {started:%Y-%m-%d} at revision {revision()} of the drawing. Each loop is solved with "
        "perfect conductors in an air box, so every figure is the external inductance at the band, without "
        "the internal inductance or resistance of the metal. The loops, their nets and their returns are "
        "defined in layout/loops. Every loop returns in the cell's own ground metal. At the pin the source "
        "spans from the pin's metal to the ground metal under or beside it, where the top level joins them, "
        "and at the far end the device or line end is replaced by a post to the nearest ground metal, which "
        "the loop definition names with its distance. A figure therefore includes the ground return between "
        "the two, and it depends on that post where the ground metal is far from the device. The reference row "
        "is a 20 um by 2 um TopMetal2 bar over a 40 um Metal1 plane, closed by a 2 um post, against the closed "
        "form of a rectangular loop and its image in the plane.",
        "",
        "The drawing digest hashes the flattened geometry and labels of the GDS each cell was solved from. "
        "make layout takes the digest of the cell it has just drawn and fails when the two differ.",
        "",
        "| Cell | Drawing digest |",
        "|---|---|",
        *(f"| {cell} | {digests[cell]} |" for cell in sorted(digests)),
        "",
        "| Cell | Loop | Feeds | Solved (pH) | Estimate (pH) | Solved / estimate | Tetrahedra | Order | Seconds |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    mutuals = []
    for item in results:
        loop, result = item["loop"], item["result"]
        for index, source in enumerate(loop.sources):
            solved = result["matrix"][index][index]
            name = loop.name if len(loop.sources) == 1 else f"{loop.name} ({source.name})"
            estimate = item["estimates"].get(source.estimate) if source.estimate else None
            if estimate is not None:
                estimate_text, ratio = f"{estimate:.2f}", f"{solved / estimate:.2f}"
            else:
                estimate_text, ratio = "none", "none"
            feeds = source.budget
            lines.append(
                f"| {loop.cell} | {name} | {feeds} | {solved:.2f} | {estimate_text} | {ratio} | "
                f"{result['tetrahedra']} | 2 | {result['seconds']:.0f} |"
            )
            for other in range(index):
                mutuals.append((loop, loop.sources[other].name, source.name, result["matrix"][index][other], result["matrix"][other][other], solved))
    if mutuals:
        lines += [
            "",
            "## Mutual inductance",
            "",
            "Loops that share ground metal are solved together, with one source each. Every source points "
            "from the ground into its pin, so a positive mutual term adds to both loops when both pins draw "
            "current from the ground. A coupling under 0.1 in magnitude is neglected in the top level.",
            "",
            "| Cell | Loop | Sources | Mutual (pH) | Coupling |",
            "|---|---|---|---|---|",
        ]
        for loop, first, second, mutual, one, two in mutuals:
            lines.append(f"| {loop.cell} | {loop.name} | {first}, {second} | {mutual:.2f} | {mutual / math.sqrt(one * two):.3f} |")
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) > 1 and argv[1] == "shapes":
        if len(argv) != 5:
            print("usage: em.py shapes CELL LOOPS OUT.json", file=sys.stderr)
            return 2
        try:
            shapes(argv[2], argv[3], argv[4])
        except EMError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser()
    parser.add_argument("--loops", nargs="+", default=sorted(str(path) for path in (ROOT / "layout" / "loops").glob("*.txt")))
    parser.add_argument("--only", nargs="+", default=[])
    parser.add_argument("--np", type=int, default=3)
    parser.add_argument("--table", default=str(TABLE))
    arguments = parser.parse_args(argv[1:])
    started = datetime.datetime.now()
    try:
        if not arguments.loops:
            raise EMError("no loop files under layout/loops")
        if not 1 <= arguments.np <= 3:
            raise EMError("--np must be 1 to 3")
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise EMError("PYTHON_EXE must name a Python with the klayout module")
        stack = read_stack()
        results, digests = [], {}

        # closed-form check first
        loop, polygons, closed = reference(stack)
        result = solve(loop, polygons, stack, arguments.np)
        solved = result["matrix"][0][0]
        print(f"reference bar: {solved:.2f} pH, closed form {closed:.2f} pH, {result['tetrahedra']} tetrahedra, solve {result['seconds']:.0f} s", flush=True)
        if not 0.8 <= solved / closed <= 1.2:
            raise EMError(f"reference bar solved {solved:.2f} pH against {closed:.2f} pH in closed form")
        results.append({"loop": loop, "result": result, "estimates": {"reference": closed}})
        for loops_path in arguments.loops:
            loops = [loop for loop in read_loops(loops_path) if not arguments.only or loop.name in arguments.only]
            for cell in sorted(set(loop.cell for loop in loops)):
                digests[cell] = drawing_digest(python, cell)
                out = BUILD / cell / "shapes.json"
                out.parent.mkdir(parents=True, exist_ok=True)
                run = subprocess.run([python, __file__, "shapes", cell, loops_path, str(out)], capture_output=True, text=True)
                if run.returncode != 0:
                    raise EMError(f"shapes of {cell}: {run.stderr.strip() or run.returncode}")
                polygons = json.loads(out.read_text())
                found = estimates(cell)
                for loop in [loop for loop in loops if loop.cell == cell]:
                    result = solve(loop, polygons[loop.name], stack, arguments.np)
                    diagonal = " ".join(f"{result['matrix'][i][i]:.2f}" for i in range(len(loop.sources)))
                    print(
                        f"{cell} {loop.name}: {diagonal} pH, {result['tetrahedra']} tetrahedra, "
                        f"mesh {result['mesh_seconds']:.0f} s, solve {result['seconds']:.0f} s, {result['memory_gb']:.2f} GB",
                        flush=True,
                    )
                    results.append({"loop": loop, "result": result, "estimates": found})
        if arguments.only:
            print("partial run, table not written")
        else:
            for cell, digest in digests.items():
                if drawing_digest(python, cell) != digest:
                    raise EMError(f"build/layout/{cell}/{cell}.gds changed during the solves, table not written")
            write_table(results, Path(arguments.table), started, digests)
    except EMError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
