# =============================================================================
# test_trees.py : tree table against netlists, LEF and routed DEF
# =============================================================================
import csv
import os
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from build_folder import build_dir  # noqa: E402
from lef_reader import lef_size  # noqa: E402

REPO    = Path(__file__).resolve().parents[2]
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TREES   = ["kit", "d2ra", "tmr", "filter_short", "filter_long"]
CORNERS = ["typ", "slow"]

# the routed length is written in um to two decimals a net
WIRE_TOLERANCE_UM = 0.01


@pytest.fixture(scope="module")
def table():
    path = build_dir() / "study" / "trees.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make trees study")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        pytest.fail(f"{path} holds no row")
    return rows


def test_table_holds_every_tree_at_both_corners(table):
    assert sorted((line["corner"], line["row"]) for line in table) == sorted(
        (corner, tree) for corner in CORNERS for tree in TREES)


# ---- netlists -----------------------------------------------------------------------
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(\.", re.MULTILINE)


def instances(tree):
    """{instance: cell} of the tree's structural netlist."""
    text = (REPO / "flow" / "trees" / f"zr_tree_{tree}.v").read_text()
    found = {name: cell for cell, name in INSTANCE.findall(text)}
    if not found:
        pytest.fail(f"zr_tree_{tree}.v holds no instance")
    return found


def test_trees_hold_seven_gates_of_their_row():
    expected = {
        "kit":          Counter({"sg13g2_and2_1": 7, "sg13g2_nand2_1": 1}),
        "d2ra":         Counter({"zr_d2ra_andnand2_1": 7}),
        "tmr":          Counter({"zr_nand2_1": 21, "zr_maj3_1": 7, "zr_inv3_1": 7}),
        "filter_short": Counter({"zr_nand2_1": 7, "zr_filter_short_1": 7, "zr_inv3_1": 7}),
        "filter_long":  Counter({"zr_nand2_1": 7, "zr_filter_long_1": 7, "zr_inv3_1": 7}),
    }
    for tree in TREES:
        cells = instances(tree)
        drivers = [name for name in cells if name.startswith("drv")]
        assert len(drivers) == (16 if tree == "d2ra" else 8), tree
        assert {cells[name] for name in drivers} == {"sg13g2_inv_1"}, tree
        assert Counter(cell for name, cell in cells.items() if not name.startswith("drv")) == expected[tree], tree


# ---- area -----------------------------------------------------------------------------
def test_cell_area_is_the_sum_of_lef_sizes_without_drivers(table):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    for line in table:
        expected = 0.0
        for name, cell in instances(line["row"]).items():
            if name.startswith("drv"):
                continue
            lef = Path(root) / KIT_LEF if cell.startswith("sg13g2_") else build_dir() / "lef" / "zurad.lef"
            expected += lef_size(lef, cell)
        assert float(line["cell_area_um2"]) == pytest.approx(expected, abs=1e-3), line["row"]


# ---- routed wire ------------------------------------------------------------------------
def routed_lengths(path):
    """{net: (pins, um)} from the NETS section of a routed DEF, adding the
    Manhattan length between successive points of every path."""
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    section = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.MULTILINE | re.DOTALL)
    if not units or not section:
        raise ValueError(f"{path}: no UNITS or NETS section")
    per_um = float(units.group(1))
    nets = {}
    for statement in section.group(1).split(";"):
        if not statement.strip():
            continue
        header = re.match(r"\s*-\s+(\S+)\s+(.*?)(\+.*)?$", statement, re.DOTALL)
        if not header:
            raise ValueError(f"{path}: unread net statement {statement.strip()[:60]!r}")
        name, pins, routing = header.group(1), header.group(2), header.group(3) or ""
        length = 0
        for path_text in re.split(r"\+ ROUTED|\bNEW\b", routing)[1:]:
            point = None
            for token in re.finditer(r"\(\s*([-\d*]+)\s+([-\d*]+)(?:\s+[-\d]+)?\s*\)|RECT\s*\([^)]*\)|(\S+)", path_text):
                if token.group(0).startswith("RECT"):
                    continue
                if token.group(1) is None:
                    word = token.group(3)
                    if word.startswith("+"):
                        break
                    continue
                x = point[0] if token.group(1) == "*" else int(token.group(1))
                y = point[1] if token.group(2) == "*" else int(token.group(2))
                if point is not None:
                    length += abs(x - point[0]) + abs(y - point[1])
                point = (x, y)
        nets[name] = (re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", pins), length / per_um)
    return nets


def test_wire_is_the_routed_length_of_internal_nets(table):
    for tree in TREES:
        nets = routed_lengths(build_dir() / "trees" / tree / f"zr_tree_{tree}.def")
        internal = {name: um for name, (pins, um) in nets.items()
                    if pins and all(owner != "PIN" and not owner.startswith("drv") for owner, _ in pins)
                    and name not in ("VDD", "VSS")}
        reported = [float(line["wire_um"]) for line in table if line["row"] == tree]
        counts = [int(line["internal_nets"]) for line in table if line["row"] == tree]
        assert counts == [len(internal)] * len(CORNERS), tree
        assert all(um > 0 for um in internal.values()), tree
        tolerance = WIRE_TOLERANCE_UM * len(internal)
        assert reported == [pytest.approx(sum(internal.values()), abs=tolerance)] * len(CORNERS), tree


def test_def_reader_adds_manhattan_steps(tmp_path):
    def_file = tmp_path / "case.def"
    def_file.write_text(
        "UNITS DISTANCE MICRONS 1000 ;\n"
        "NETS 2 ;\n"
        "    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL\n"
        "      + ROUTED Metal1 ( 1000 2000 ) Via1_YY ( 4000 * ) ( * 500 0 ) Via1_XY\n"
        "      NEW Metal2 ( 4000 500 ) ( 4000 1500 ) ;\n"
        "    - n2 ( PIN a ) ( u1 A ) + USE SIGNAL ;\n"
        "END NETS\n")
    nets = routed_lengths(def_file)
    assert nets["n1"] == ([("u1", "Y"), ("u2", "A")], pytest.approx(3.0 + 1.5 + 1.0))
    assert nets["n2"][1] == 0


def test_def_reader_refuses_a_file_without_nets(tmp_path):
    def_file = tmp_path / "empty.def"
    def_file.write_text("UNITS DISTANCE MICRONS 1000 ;\n")
    with pytest.raises(ValueError, match="no UNITS or NETS section"):
        routed_lengths(def_file)


# ---- ratios -------------------------------------------------------------------------------
def test_ratios_divide_by_the_kit_tree(table):
    for corner in CORNERS:
        lines = {line["row"]: line for line in table if line["corner"] == corner}
        for key in ("cell_area_um2", "wire_um", "delay_ps"):
            base = float(lines["kit"][key])
            for tree, line in lines.items():
                assert float(line[f"{key}_ratio"]) == pytest.approx(float(line[key]) / base, rel=1e-5), (tree, key)


def test_slow_corner_is_slower(table):
    delays = {(line["corner"], line["row"]): float(line["delay_ps"]) for line in table}
    for tree in TREES:
        assert delays[("slow", tree)] > delays[("typ", tree)], tree
