# =============================================================================
# test_spacing.py : half spacing measured on the GDS with KLayout
# =============================================================================
import math

import klayout.db as kdb
import pytest

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
PSD        = (14, 0)
PRBOUNDARY = (189, 4)


# -----------------------------------------------------------------------------
# Measuring
# -----------------------------------------------------------------------------
def separation(a, b, threshold):
    """Edge pairs between a and b closer than threshold (database units), Euclidean and unshielded."""
    return a.separation_check(b, int(threshold), whole_edges=False, metrics=kdb.Region.Euclidian,
                              shielded=False)


def point_segment(px, py, edge):
    ax, ay, bx, by = edge.x1, edge.y1, edge.x2, edge.y2
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def edge_distance(first, second):
    # Computed from the end points of the edges because EdgePair.distance
    # rounds to whole database units and would misreport a diagonal spacing.
    if first.intersects(second):
        return 0.0
    return min(point_segment(first.x1, first.y1, second), point_segment(first.x2, first.y2, second),
               point_segment(second.x1, second.y1, first), point_segment(second.x2, second.y2, first))


def least_distance(pairs, limit):
    """Least distance in database units over every (a, b) region pair within limit.

    Raises ValueError for an empty region or when no edge pair lies within limit.
    """
    least = math.inf
    for a, b in pairs:
        if a.is_empty() or b.is_empty():
            raise ValueError("least_distance needs two non-empty regions")
        for pair in separation(a, b, limit).each():
            least = min(least, edge_distance(pair.first, pair.second))
    if math.isinf(least):
        raise ValueError(f"no edge pair within {limit} database units")
    return least


def count_within(pairs, threshold):
    return sum(separation(a, b, threshold).count() for a, b in pairs)


# -----------------------------------------------------------------------------
# Halves from the GDS
# -----------------------------------------------------------------------------
# The halves follow the architecture document, Section 3.4. The lower half is
# Y and the upper half is Z.
class Halves:
    def __init__(self, path, cell_name):
        layout = kdb.Layout()
        layout.read(str(path))
        names = [c.name for c in layout.top_cells()]
        assert names == [cell_name], f"{path}: top cells {names}, expected [{cell_name!r}]"
        top = layout.top_cell()
        self.dbu_nm = layout.dbu * 1000.0

        def region(layer):
            return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))

        # Middle line of prBoundary
        outline = region(PRBOUNDARY).merged()
        assert outline.count() == 1 and outline.is_box(), f"{path}: prBoundary 189/4 is not one box"
        self.box = outline.bbox()
        twice_middle = self.box.bottom + self.box.top  # doubled to stay in integers

        # Only Activ crossed by GatPoly is device diffusion. The ties under the
        # rails have no gate and belong to neither half.
        pieces = region(ACTIV).merged()
        devices = pieces.interacting(region(GATPOLY))
        psd = region(PSD).merged()
        self.ties = pieces.count() - devices.count()

        # Half by centre, p-type when inside pSD
        self.parts = {}
        for polygon in devices.each():
            box = polygon.bbox()
            twice_centre = box.bottom + box.top
            assert twice_centre != twice_middle, f"{path}: device diffusion {box} is centred on the middle line"
            half = "lower" if twice_centre < twice_middle else "upper"
            piece = kdb.Region(polygon)
            polarity = "p" if not piece.inside(psd).is_empty() else "n"
            self.parts.setdefault((half, polarity), kdb.Region()).insert(polygon)

    def get(self, half, polarity=None):
        if polarity is None:
            result = kdb.Region()
            for (h, _), part in self.parts.items():
                if h == half:
                    result += part
            return result
        return self.parts.get((half, polarity), kdb.Region())

    def pairs(self, figure):
        if figure == "any":
            return [(self.get("lower"), self.get("upper"))]
        return [(self.get("lower", "n"), self.get("upper", "p")), (self.get("lower", "p"), self.get("upper", "n"))]


# -----------------------------------------------------------------------------
# Double-rail cells
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("figure", ["any", "opposite_polarity"])
def test_half_spacing(rail_cell, figure):
    # Reported figure D
    data = rail_cell.load()
    spacing = data.get("half_spacing_nm")
    assert isinstance(spacing, dict) and figure in spacing, f"{rail_cell.name}: half_spacing_nm lacks {figure!r}"
    reported_nm = spacing[figure]
    assert isinstance(reported_nm, (int, float)) and reported_nm > 0, f"{rail_cell.name}: {figure} = {reported_nm!r}"

    halves = Halves(rail_cell.gds_path, rail_cell.name)
    pairs = halves.pairs(figure)
    for a, b in pairs:
        assert not a.is_empty() and not b.is_empty(), f"{rail_cell.name}: a half has no diffusion for {figure}"

    # Edge pairs below D + 1 dbu, none below D
    reported = reported_nm / halves.dbu_nm  # database units
    below = math.floor(reported + 1e-9)  # D itself when D is a whole number of database units
    near = count_within(pairs, below + 1)
    assert near >= 1, (f"{rail_cell.name}: {figure}: no separation edge pair below {below + 1} dbu, "
                       f"core reports {reported_nm} nm")
    far = count_within(pairs, below)
    assert far == 0, f"{rail_cell.name}: {figure}: {far} edge pairs below {below} dbu, core reports {reported_nm} nm"

    # Least distance equals D
    generous = halves.box.width() + halves.box.height()
    measured_nm = least_distance(pairs, generous) * halves.dbu_nm
    if float(reported_nm).is_integer():
        assert measured_nm == reported_nm, f"{rail_cell.name}: {figure}: KLayout {measured_nm} nm, core {reported_nm} nm"
    else:
        # The report prints a non-integer spacing with "%.10g"
        assert f"{measured_nm:.10g}" == f"{reported_nm:.10g}", \
            f"{rail_cell.name}: {figure}: KLayout {measured_nm} nm, core {reported_nm} nm"
    print(f"{rail_cell.name} {figure}: KLayout {measured_nm:g} nm, core {reported_nm} nm")


def test_halves_found(rail_cell):
    rail_cell.load()
    halves = Halves(rail_cell.gds_path, rail_cell.name)

    # n and p in each half, ties left out
    found = sorted(key for key, part in halves.parts.items() if not part.is_empty())
    assert found == [("lower", "n"), ("lower", "p"), ("upper", "n"), ("upper", "p")], \
        f"{rail_cell.name}: device diffusion found in {found}"
    assert halves.ties >= 1, f"{rail_cell.name}: no tie diffusion found"


# -----------------------------------------------------------------------------
# Distance helper
# -----------------------------------------------------------------------------
def boxes(*items):
    region = kdb.Region()
    for item in items:
        region.insert(kdb.Box(*item))
    return region


A        = (0, 0, 100, 100)
NEAR     = (300, 0, 400, 100)    # 200 from A
FAR      = (0, 700, 100, 800)    # 600 from A
DIAGONAL = (300, 400, 400, 500)  # hypot(200, 300) from A


@pytest.mark.parametrize("order", ["nearer first", "nearer last"])
def test_least_distance_one_region(order):
    items = [NEAR, FAR] if order == "nearer first" else [FAR, NEAR]
    assert least_distance([(boxes(A), boxes(*items))], 10000) == 200
    assert least_distance([(boxes(*items), boxes(A))], 10000) == 200


@pytest.mark.parametrize("order", ["nearer first", "nearer last"])
def test_least_distance_over_pairs(order):
    pairs = [(boxes(A), boxes(NEAR)), (boxes(A), boxes(FAR))]
    if order == "nearer last":
        pairs.reverse()
    assert least_distance(pairs, 10000) == 200


@pytest.mark.parametrize("order", ["nearer first", "nearer last"])
def test_least_distance_diagonal(order):
    items = [DIAGONAL, FAR] if order == "nearer first" else [FAR, DIAGONAL]
    assert least_distance([(boxes(A), boxes(*items))], 10000) == pytest.approx(math.hypot(200, 300), abs=1e-9)
    assert count_within([(boxes(A), boxes(DIAGONAL))], 360) == 0
    assert count_within([(boxes(A), boxes(DIAGONAL))], 361) >= 1


def test_least_distance_empty_raises():
    with pytest.raises(ValueError):
        least_distance([(boxes(A), kdb.Region())], 10000)
    with pytest.raises(ValueError):
        least_distance([(kdb.Region(), boxes(A))], 10000)
    with pytest.raises(ValueError):  # one good pair does not hide an empty one
        least_distance([(boxes(A), boxes(NEAR)), (boxes(A), kdb.Region())], 10000)


def test_least_distance_out_of_reach_raises():
    with pytest.raises(ValueError):
        least_distance([(boxes(A), boxes(FAR))], 600)
    assert least_distance([(boxes(A), boxes(FAR))], 601) == 600
