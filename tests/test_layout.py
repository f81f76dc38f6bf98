# ==============================================================================
# test_layout.py  Matching of the drawn oscillator core
# ==============================================================================

import pathlib

import gdstk
import pytest

GDS = pathlib.Path(__file__).resolve().parents[1] / "build" / "gds" / "ledra_osc.gds"
GRID = 0.005

CAPM = (89, 44)
VIA3 = (70, 44)
MET3 = (70, 20)
M3RES = (70, 13)
MET4 = (71, 20)
COMPARATORS = ("ledra_osc_cmp1", "ledra_osc_cmp2")


# ------------------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def library():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout")
    return gdstk.read_gds(str(GDS))


def top_cell(library):
    found = [cell for cell in library.cells if cell.name == "ledra_osc"]
    assert found, "the GDS has no cell ledra_osc"
    return found[0]


def by_layer(polygons):
    layers = {}
    for polygon in polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def unit_nets(top):
    """[(net, (x, y))] of every MIM unit, traced from its top plate through
    metal 4 and via3 to a labelled metal-3 bus. The strap resistor's body is
    cut out of metal 3, as Magic reads it, grown by a nanometre so that no
    zero-width seam joins the two ends."""
    layers = by_layer(top.get_polygons())
    units = layers.get(CAPM, [])
    metal4 = gdstk.boolean(layers.get(MET4, []), [], "or")
    bodies = gdstk.offset(layers.get(M3RES, []), 0.001)
    metal3 = gdstk.boolean(layers.get(MET3, []), bodies, "not")
    cuts = [centre(cut) for cut in layers.get(VIA3, [])]
    outside = [point for point in cuts if not any(unit.contain(point) for unit in units)]
    labels = [label for label in top.get_labels(depth=0) if label.layer == MET3[0]]
    found = []
    for unit in units:
        point = centre(unit)
        inside = [cut for cut in cuts if unit.contain(cut)]
        plate = next((shape for shape in metal4 if inside and shape.contain(inside[0])), None)
        assert plate is not None, f"the unit at {point} has no via3 under metal 4"
        landings = [cut for cut in outside if plate.contain(cut)]
        assert landings, f"the unit at {point} reaches no bus"
        bus = next(shape for shape in metal3 if shape.contain(landings[0]))
        names = {label.text for label in labels if bus.contain(label.origin)}
        assert len(names) == 1, f"the unit at {point} lands on a bus labelled {names}"
        found.append((names.pop(), point))
    return found


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def quad_faults(units):
    """What breaks the common centroid: counts, centroids, diagonals."""
    nets = {}
    for net, point in units:
        nets.setdefault(net, []).append(point)
    if sorted(nets) != ["c1", "c2"] or any(len(points) != 2 for points in nets.values()):
        return [f"units by net: { {net: len(points) for net, points in nets.items()} }"]
    faults = []
    middle = centroid([point for _, point in units])
    for net, points in nets.items():
        x, y = centroid(points)
        if abs(x - middle[0]) > GRID or abs(y - middle[1]) > GRID:
            faults.append(f"{net} centroid ({x:.3f}, {y:.3f}) is off the quad's ({middle[0]:.3f}, {middle[1]:.3f})")
        (xa, ya), (xb, yb) = points
        if abs(xa - xb) < GRID or abs(ya - yb) < GRID:
            faults.append(f"{net} units share a row or column")
    return faults


def mirror_faults(left, right, axis):
    """Layers on which the left polygons differ from the right ones mirrored
    about x = axis."""
    faults = []
    left, right = by_layer(left), by_layer(right)
    for layer in sorted(set(left) | set(right)):
        images = []
        for polygon in right.get(layer, []):
            image = polygon.copy()
            image.mirror((axis, 0), (axis, 1))
            images.append(image)
        rest = gdstk.boolean(left.get(layer, []), images, "xor")
        area = sum(shape.area() for shape in rest)
        if area > GRID * GRID:
            faults.append(f"layer {layer[0]}/{layer[1]}: {area:.4f} um2 differs")
    return faults


def comparator_polygons(top, name):
    references = [ref for ref in top.references if ref.cell.name == name]
    assert len(references) == 1, f"{name} is placed {len(references)} times"
    return references[0].get_polygons()


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_common_centroid(library):
    units = unit_nets(top_cell(library))
    assert len(units) == 4
    assert quad_faults(units) == []


def test_comparators_mirrored(library):
    top = top_cell(library)
    axis = centroid([point for _, point in unit_nets(top)])[0]
    left, right = (comparator_polygons(top, name) for name in COMPARATORS)
    assert left and right
    assert mirror_faults(left, right, axis) == []


def test_shifted_unit_is_off_centre(library):
    units = unit_nets(top_cell(library))
    net, (x, y) = units[0]
    shifted = [(net, (x + 1.0, y))] + units[1:]
    faults = quad_faults(shifted)
    assert any(f"{net} centroid" in fault and "off" in fault for fault in faults)


def test_units_in_one_column_are_caught(library):
    units = sorted(unit_nets(top_cell(library)), key=lambda unit: unit[1])
    nets = ["c1", "c1", "c2", "c2"]
    stacked = [(net, point) for net, (_, point) in zip(nets, units)]
    assert any("row or column" in fault for fault in quad_faults(stacked))


def test_shifted_comparator_is_caught(library):
    top = top_cell(library)
    axis = centroid([point for _, point in unit_nets(top)])[0]
    left, right = (comparator_polygons(top, name) for name in COMPARATORS)
    moved = [polygon.copy().translate(0.01, 0) for polygon in right]
    assert mirror_faults(left, moved, axis)
