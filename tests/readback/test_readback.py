# =============================================================================
# test_readback.py : GDS shapes read back match the layout JSON
# =============================================================================
import json
import math
import struct
from collections import Counter

import gdstk
import klayout.db as kdb
import pytest

from conftest import discover


USER_UNITS_PER_DB_UNIT = 1e-3
METRES_PER_DB_UNIT     = 1e-9
DIGITS                 = 6  # shapes compared after rounding to 1e-6 um

# GDSII record and data types
HEADER   = 0x00
UNITS    = 0x03
ENDLIB   = 0x04
REAL8    = 0x05


class GdsFormatError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Raw records
# -----------------------------------------------------------------------------
def gds_records(data):
    """(record type, data type, payload) for every record. Raises GdsFormatError."""
    records = []
    offset = 0
    while offset < len(data):
        if len(data) - offset < 4:
            raise GdsFormatError(f"truncated record header at byte {offset}")
        length, rtype, dtype = struct.unpack(">HBB", data[offset:offset + 4])
        if length < 4 or length % 2:
            raise GdsFormatError(f"bad record length {length} at byte {offset}")
        if offset + length > len(data):
            raise GdsFormatError(f"record 0x{rtype:02x} at byte {offset} runs past the end of the file")
        records.append((rtype, dtype, data[offset + 4:offset + length]))
        offset += length
        if rtype == ENDLIB:
            if data[offset:].strip(b"\0"):
                raise GdsFormatError(f"data after ENDLIB at byte {offset}")
            break

    if not records or records[0][0] != HEADER:
        raise GdsFormatError("stream does not start with a HEADER record")
    if records[-1][0] != ENDLIB:
        raise GdsFormatError("stream ends without ENDLIB (truncated)")
    return records


def decode_real8(raw):
    # Sign bit, excess-64 base-16 exponent, 56-bit mantissa
    if len(raw) != 8:
        raise GdsFormatError("GDSII real needs 8 bytes")
    (bits,) = struct.unpack(">Q", raw)
    sign = -1.0 if bits >> 63 else 1.0
    exponent = ((bits >> 56) & 0x7F) - 64
    mantissa = (bits & 0x00FFFFFFFFFFFFFF) / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent


def units_record(path):
    """(user units per database unit, metres per database unit) from the single UNITS record."""
    records = gds_records(path.read_bytes())
    units = [r for r in records if r[0] == UNITS]
    assert len(units) == 1, f"{path}: expected one UNITS record, found {len(units)}"
    _, dtype, payload = units[0]
    assert dtype == REAL8 and len(payload) == 16, \
        f"{path}: UNITS record must hold two 8-byte reals (data type {dtype}, {len(payload)} bytes)"
    return decode_real8(payload[:8]), decode_real8(payload[8:])


def check_units(path):
    # Raw record
    user, metres = units_record(path)
    assert math.isclose(user, USER_UNITS_PER_DB_UNIT, rel_tol=1e-9) and \
        math.isclose(metres, METRES_PER_DB_UNIT, rel_tol=1e-9), (
            f"{path}: UNITS record holds {user!r} user units and {metres!r} metres per database unit, "
            f"expected {USER_UNITS_PER_DB_UNIT!r} and {METRES_PER_DB_UNIT!r}")

    # As gdstk reads it
    unit, precision = gdstk.gds_units(str(path))
    assert math.isclose(unit, 1e-6, rel_tol=1e-9) and math.isclose(precision, 1e-9, rel_tol=1e-9), (
        f"{path}: UNITS record read by gdstk gives unit {unit!r} m and precision {precision!r} m, "
        f"expected 1e-6 and 1e-9")


# -----------------------------------------------------------------------------
# Shapes in micrometres
# -----------------------------------------------------------------------------
# Shapes are compared in micrometres rather than database units. A file that
# keeps every integer coordinate but declares another unit then fails.
def um(value):
    return round(value, DIGITS) + 0.0  # + 0.0 folds -0.0


def box_key(layer, datatype, x0, y0, x1, y1):
    return (layer, datatype, um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


def label_key(layer, datatype, text, x, y):
    return (layer, datatype, text, um(x), um(y))


def one_top_cell(names, cell_name, path):
    assert names == [cell_name], f"{path}: top cells {names}, expected exactly [{cell_name!r}]"


def klayout_geometry(path, cell_name):
    """Box and label Counters read by KLayout. Raises on a bad stream or a non-box shape."""
    # Check the record structure first because a reader may accept a
    # truncated stream.
    gds_records(path.read_bytes())
    layout = kdb.Layout()
    layout.read(str(path))
    dbu = layout.dbu  # micrometres per database unit, from the UNITS record
    one_top_cell([c.name for c in layout.top_cells()], cell_name, path)
    top = layout.top_cell()
    assert top.child_instances() == 0, f"{path}: {cell_name} holds cell references"

    boxes, labels = Counter(), Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
            elif shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon
                if polygon.holes() or not polygon.is_box():
                    raise AssertionError(f"{path}: non-rectangular boundary on {info}: {polygon}")
                box = polygon.bbox()
            elif shape.is_text():
                text = shape.text
                labels[label_key(info.layer, info.datatype, text.string, text.x * dbu, text.y * dbu)] += 1
                continue
            else:
                raise AssertionError(f"{path}: unexpected shape on {info}: {shape}")
            boxes[box_key(info.layer, info.datatype,
                          box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)] += 1
    return boxes, labels


def rectangle(points):
    """(x0, y0, x1, y1) of an axis-parallel rectangle given by its corners, else None."""
    points = [tuple(p) for p in points]
    if len(points) == 5 and points[0] == points[-1]:
        points = points[:-1]
    if len(points) != 4:
        return None
    xs = sorted({p[0] for p in points})
    ys = sorted({p[1] for p in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    for a, b in zip(points, points[1:] + points[:1]):
        if (a[0] == b[0]) == (a[1] == b[1]):  # each side moves along one axis only
            return None
    return xs[0], ys[0], xs[1], ys[1]


def gdstk_geometry(path, cell_name):
    """Box and label Counters read by gdstk. Raises on a bad stream or a non-rectangle."""
    gds_records(path.read_bytes())
    library = gdstk.read_gds(str(path), unit=1e-6)  # scaled to um through the declared unit
    one_top_cell([c.name for c in library.top_level()], cell_name, path)
    (top,) = library.top_level()
    assert not top.references, f"{path}: {cell_name} holds cell references"
    assert not top.paths, f"{path}: {cell_name} holds paths"

    boxes, labels = Counter(), Counter()
    for polygon in top.polygons:
        corners = rectangle(polygon.points.tolist())
        if corners is None:
            raise AssertionError(
                f"{path}: non-rectangular boundary on {polygon.layer}/{polygon.datatype}: {polygon.points.tolist()}")
        boxes[box_key(polygon.layer, polygon.datatype, *corners)] += 1
    for label in top.labels:
        labels[label_key(label.layer, label.texttype, label.text, *label.origin)] += 1
    return boxes, labels


REQUIRED_KEYS = {"cell": str, "width_nm": int, "height_nm": int, "boxes": list, "labels": list}


def json_geometry(data):
    # Key presence and types
    missing = [key for key in REQUIRED_KEYS if key not in data]
    assert not missing, f"layout JSON lacks {missing}"
    for key, kind in REQUIRED_KEYS.items():
        assert isinstance(data[key], kind), f"layout JSON {key!r} is {type(data[key]).__name__}"

    # Boxes and labels, nm to um
    boxes, labels = Counter(), Counter()
    for entry in data["boxes"]:
        assert len(entry) == 6 and all(isinstance(v, int) for v in entry), f"bad box {entry}"
        layer, datatype, x0, y0, x1, y1 = entry
        assert x0 < x1 and y0 < y1, f"degenerate or unordered box {entry}"
        boxes[box_key(layer, datatype, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)] += 1
    for entry in data["labels"]:
        assert len(entry) == 5, f"bad label {entry}"
        layer, datatype, text, x, y = entry
        labels[label_key(layer, datatype, text, x / 1000, y / 1000)] += 1
    return boxes, labels


def assert_same(expected, got, what, reader):
    if expected == got:
        return
    only_json = sorted((expected - got).elements())
    only_gds = sorted((got - expected).elements())
    raise AssertionError(
        f"{what} read back by {reader} differ from the core's (in um): "
        f"{len(only_json)} only in JSON, e.g. {only_json[:5]}; "
        f"{len(only_gds)} only in GDS, e.g. {only_gds[:5]}")


def compare(data, path, reader):
    boxes, labels = json_geometry(data)
    read = {"klayout": klayout_geometry, "gdstk": gdstk_geometry}[reader]
    got_boxes, got_labels = read(path, data["cell"])
    assert_same(boxes, got_boxes, "boxes", reader)
    assert_same(labels, got_labels, "labels", reader)
    return boxes, labels


# -----------------------------------------------------------------------------
# Build cells
# -----------------------------------------------------------------------------
def test_cells_found(build):
    assert discover(build), f"no cell found: {build}/layout/*.json is empty (set ZURAD_BUILD)"


# the test plans of tests/cases are read back too, so their absence must fail
CASE_CELLS = ["zr_case_cut_poly_1", "zr_case_inv_1"]


def test_cases_found(build):
    found = sorted(p.stem for p in (build / "cases" / "layout").glob("*.json"))
    assert found == CASE_CELLS, f"test plans in {build}/cases/layout: {found}, expected {CASE_CELLS} (make cases)"


def test_every_gds_has_a_layout(build):
    gds = {p.stem for p in (build / "gds").glob("*.gds")}
    layouts = {p.stem for p in discover(build)}
    assert gds <= layouts, f"GDS without layout JSON: {sorted(gds - layouts)}"


def test_units(cell):
    cell.load()
    check_units(cell.gds_path)


@pytest.mark.parametrize("reader", ["klayout", "gdstk"])
def test_geometry(cell, reader):
    data = cell.load()
    assert data.get("cell") == cell.name, f"{cell.json_path}: cell {data.get('cell')!r}, file named {cell.name!r}"
    boxes, labels = compare(data, cell.gds_path, reader)
    assert boxes, f"{cell.name}: no boxes"


def test_outline(cell):
    data = cell.load()
    boxes, _ = klayout_geometry(cell.gds_path, cell.name)

    # prBoundary 189/4 from the origin
    outline = [b for b in boxes.elements() if b[:2] == (189, 4)]
    expected = (189, 4, 0.0, 0.0, um(data["width_nm"] / 1000), um(data["height_nm"] / 1000))
    assert outline == [expected], f"{cell.name}: prBoundary {outline}, expected [{expected}]"


# -----------------------------------------------------------------------------
# Reader self-tests
# -----------------------------------------------------------------------------
@pytest.fixture
def sample(build):
    found = discover(build)
    if not found:
        pytest.fail(f"no cell found in {build}/layout")
    data = json.loads(found[0].read_text())
    gds = build / "gds" / (found[0].stem + ".gds")
    if not gds.is_file():
        pytest.fail(f"{gds} is missing")
    return data, gds


def test_real8_decoding():
    # UNITS reals 1e-3 and 1e-9
    assert math.isclose(decode_real8(bytes.fromhex("3E4189374BC6A7F0")), 1e-3, rel_tol=1e-12)
    assert math.isclose(decode_real8(bytes.fromhex("3944B82FA09B5A54")), 1e-9, rel_tol=1e-12)

    # Exact values
    assert decode_real8(bytes.fromhex("4110000000000000")) == 1.0
    assert decode_real8(bytes.fromhex("C110000000000000")) == -1.0
    assert decode_real8(bytes(8)) == 0.0


def encode_real8(value):
    exponent = 0
    while value >= 1.0:
        value /= 16.0
        exponent += 1
    while value < 1.0 / 16.0:
        value *= 16.0
        exponent -= 1
    return struct.pack(">Q", ((exponent + 64) << 56) | round(value * (1 << 56)))


def with_units(data, metres):
    """Copy of a GDSII stream whose UNITS record declares another metres per database unit."""
    offset = 0
    while True:
        length, rtype = struct.unpack(">HB", data[offset:offset + 3])
        if rtype == UNITS:
            start = offset + 4 + 8  # record header, then the user-unit real
            return data[:start] + encode_real8(metres) + data[start + 8:]
        offset += length


@pytest.mark.parametrize("cut", ["header", "mid-record", "before-endlib", "half"])
def test_truncated_gds_raises(sample, tmp_path, cut):
    data, gds = sample
    raw = gds.read_bytes()
    size = {"header": 3, "mid-record": len(raw) - 7, "before-endlib": len(raw) - 4, "half": len(raw) // 2}[cut]
    broken = tmp_path / "broken.gds"
    broken.write_bytes(raw[:size])

    for read in (klayout_geometry, gdstk_geometry):
        with pytest.raises(Exception):
            read(broken, data["cell"])
    with pytest.raises(Exception):
        check_units(broken)


def test_garbled_gds_raises(sample, tmp_path):
    data, gds = sample
    raw = bytearray(gds.read_bytes())
    raw[len(raw) // 2:len(raw) // 2 + 2] = b"\xff\xff"  # a record length past the end
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(raw))
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(7, 250)) * 4)

    for path in (garbled, noise):
        for read in (klayout_geometry, gdstk_geometry):
            with pytest.raises(Exception):
                read(path, data["cell"])


def test_other_unit_is_caught(sample, tmp_path):
    data, gds = sample

    # Same integer coordinates at 0.1 nm
    other = tmp_path / (data["cell"] + ".gds")
    other.write_bytes(with_units(gds.read_bytes(), 1e-10))
    with pytest.raises(AssertionError, match="UNITS record"):
        check_units(other)
    for reader in ("klayout", "gdstk"):
        with pytest.raises(AssertionError):
            compare(data, other, reader)

    # The same rewrite declaring 1 nm must pass, which shows that the unit
    # alone is what fails above.
    same = tmp_path / "same.gds"
    same.write_bytes(with_units(gds.read_bytes(), 1e-9))
    check_units(same)
    for reader in ("klayout", "gdstk"):
        compare(data, same, reader)


@pytest.mark.parametrize("key", sorted(REQUIRED_KEYS))
def test_json_missing_key_fails(sample, key):
    data, gds = sample
    broken = {k: v for k, v in data.items() if k != key}
    for reader in ("klayout", "gdstk"):
        with pytest.raises(AssertionError):
            compare(broken, gds, reader)


@pytest.mark.parametrize("change", ["moved", "dropped", "doubled", "relayered", "label"])
def test_json_edit_fails(sample, change):
    data, gds = sample
    edited = json.loads(json.dumps(data))
    if change == "moved":
        edited["boxes"][0][4] += 1
    elif change == "dropped":
        del edited["boxes"][-1]
    elif change == "doubled":
        edited["boxes"].append(list(edited["boxes"][0]))
    elif change == "relayered":
        edited["boxes"][0][1] += 1
    else:
        assert edited["labels"], "sample cell has no labels"
        edited["labels"][0][3] += 1

    for reader in ("klayout", "gdstk"):
        with pytest.raises(AssertionError):
            compare(edited, gds, reader)


def test_non_rectangular_boundary_fails(tmp_path):
    library = gdstk.Library("LIB", unit=1e-6, precision=1e-9)
    cell = library.new_cell("ell")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)], layer=5))
    path = tmp_path / "ell.gds"
    library.write_gds(str(path))

    for read in (klayout_geometry, gdstk_geometry):
        with pytest.raises(AssertionError, match="non-rectangular"):
            read(path, "ell")


def test_rectangle_helper():
    assert rectangle([(0, 0), (2, 0), (2, 1), (0, 1)]) == (0, 0, 2, 1)
    assert rectangle([(0, 0), (0, 1), (2, 1), (2, 0), (0, 0)]) == (0, 0, 2, 1)
    assert rectangle([(0, 0), (2, 1), (2, 0), (0, 1)]) is None  # bow tie
    assert rectangle([(0, 0), (2, 0), (2, 1)]) is None
    assert rectangle([(0, 0), (2, 0), (3, 1), (0, 1)]) is None


# -----------------------------------------------------------------------------
# Sites
# -----------------------------------------------------------------------------
SITE_HEIGHT_UM = {"CoreSite": 3.78, "zr_dh_site": 7.56}


def test_site_height(cell):
    data = cell.load()
    site = data.get("site")
    assert site in SITE_HEIGHT_UM, f"{cell.name}: site {site!r} is not one of {sorted(SITE_HEIGHT_UM)}"
    boxes, _ = klayout_geometry(cell.gds_path, cell.name)
    outline = [b for b in boxes.elements() if b[:2] == (189, 4)]
    assert len(outline) == 1 and outline[0][5] == SITE_HEIGHT_UM[site], \
        f"{cell.name}: prBoundary {outline} is not one site of {SITE_HEIGHT_UM[site]} um high"
    assert um(outline[0][4] / 0.48) == round(outline[0][4] / 0.48), f"{cell.name}: width off the 0.48 um site grid"
