# =============================================================================
# test_second_sources.py : study table against OpenSTA, LEF and kit data
# =============================================================================
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from build_folder import build_dir  # noqa: E402
from lef_reader import lef_size  # noqa: E402
from liberty_reader import cell, read_library  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}

# cells of each row, as the study's plan lists them
ROWS = {
    "kit":          ["sg13g2_nand2_1", "sg13g2_and2_1"],
    "d2ra":         ["zr_d2ra_andnand2_1"],
    "tmr":          ["zr_nand2_1"] * 3 + ["zr_maj3_1", "zr_inv3_1"],
    "filter_short": ["zr_nand2_1", "zr_filter_short_1", "zr_inv3_1"],
    "filter_long":  ["zr_nand2_1", "zr_filter_long_1", "zr_inv3_1"],
}

KIT_ROW = """
module kit_row (ramp_a, ramp_c, y, z);
  input  ramp_a, ramp_c;
  output y, z;
  wire   a, c;
  sg13g2_inv_1   driver_a (.A(ramp_a), .Y(a));
  sg13g2_inv_1   driver_c (.A(ramp_c), .Y(c));
  sg13g2_nand2_1 nand     (.A(a), .B(c), .Y(y));
  sg13g2_and2_1  and_     (.A(a), .B(c), .X(z));
endmodule
"""


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def read_csv(name):
    path = build_dir() / "study" / name
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make study")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        pytest.fail(f"{path} holds no row")
    return rows


@pytest.fixture(scope="module")
def table():
    return read_csv("study.csv")


@pytest.fixture(scope="module")
def delays():
    return read_csv("delays.csv")


def test_table_holds_every_row_at_both_corners(table):
    seen = {(line["corner"], line["row"]) for line in table}
    assert seen == {(corner, row) for corner in CORNERS for row in ROWS}


# ---- area ---------------------------------------------------------------------
def test_area_is_the_sum_of_lef_sizes(table, pdk_root):
    kit_lef = pdk_root / KIT / "lef" / "sg13g2_stdcell.lef"
    for line in table:
        expected = 0.0
        for name in ROWS[line["row"]]:
            lef = kit_lef if name.startswith("sg13g2_") else build_dir() / "lef" / "zurad.lef"
            expected += lef_size(lef, name)
        assert float(line["area_um2"]) == pytest.approx(expected, rel=1e-9, abs=0), line["row"]


# ---- devices ------------------------------------------------------------------
def schematic_devices(path, name):
    text = path.read_text()
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert found, f"{path}: no .subckt {name}"
    return len(re.findall(r"^[MX]\S*\s.*\bsg13_lv_[np]mos\b", found.group(0), re.MULTILINE | re.IGNORECASE))


def test_devices_are_those_of_the_schematics(table, pdk_root):
    kit_cdl = pdk_root / KIT / "cdl" / "sg13g2_stdcell.cdl"
    for line in table:
        expected = 0
        for name in ROWS[line["row"]]:
            path = kit_cdl if name.startswith("sg13g2_") else REPO / "cells" / f"{name}.spice"
            expected += schematic_devices(path, name)
        assert int(float(line["devices"])) == expected, line["row"]


# ---- input capacitance --------------------------------------------------------
# Each study input of the kit row drives one pin of the NAND2 and one of the AND2.
@pytest.mark.parametrize("corner", CORNERS)
def test_kit_input_capacitance_against_the_kit_liberty(table, pdk_root, corner):
    library = read_library(pdk_root / KIT / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib")
    assert library.complex.get("capacitive_load_unit").replace(" ", "") == "1,pf"
    largest = 0.0
    for pin in ("A", "B"):
        total = sum(float(cell(library, name).only("pin", pin).attributes["capacitance"])
                    for name in ("sg13g2_nand2_1", "sg13g2_and2_1"))
        largest = max(largest, total * 1e3)
    measured = [float(line["input_cap_ff"]) for line in table if line["corner"] == corner and line["row"] == "kit"]
    assert measured == [pytest.approx(largest, rel=0.10)]


# ---- leakage --------------------------------------------------------------------
# The kit's Liberty gives each cell's leakage in every input state, and the
# study reads the mean over the four states of both cells.
@pytest.mark.parametrize("corner", CORNERS)
def test_kit_leakage_against_the_kit_liberty(table, pdk_root, corner):
    library = read_library(pdk_root / KIT / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib")
    assert library.attributes.get("leakage_power_unit") == "1pW"
    expected = 0.0
    for name in ("sg13g2_nand2_1", "sg13g2_and2_1"):
        states = [float(group.attributes["value"]) for group in cell(library, name).groups("leakage_power")]
        assert len(states) == 4, name
        expected += sum(states) / len(states)
    measured = [float(line["leakage_pw"]) for line in table if line["corner"] == corner and line["row"] == "kit"]
    assert measured == [pytest.approx(expected, rel=0.20)]


# ---- delay ----------------------------------------------------------------------
def opensta_delays(pdk_root, corner, folder):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    (folder / "kit_row.v").write_text(KIT_ROW)
    liberty = pdk_root / KIT / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"
    script = [
        f"read_liberty {liberty}",
        "read_verilog kit_row.v",
        "link_design kit_row",
        "set_input_transition 0.0966 [all_inputs]",
        "set_load 0.0234 [all_outputs]",
    ]
    for ramp in ("ramp_a", "ramp_c"):
        for edge in ("rise", "fall"):
            for output in ("y", "z"):
                script.append(f'puts "path {ramp} {edge} {output}"')
                script.append(f"report_checks -unconstrained -{edge}_from [get_ports {ramp}] "
                              f"-to [get_ports {output}] -format end -digits 5")
    (folder / "kit_row.tcl").write_text("\n".join(script) + "\n")
    done = subprocess.run([sta, "-no_init", "-exit", "kit_row.tcl"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    found = {}
    key = None
    for text in done.stdout.splitlines():
        words = text.split()
        if words[:1] == ["path"]:
            key = tuple(words[1:])
        elif key and words[:2] == [key[2], "(output)"]:
            found[key] = float(words[3]) * 1e3
            key = None
    assert len(found) == 8, done.stdout
    return found


# The ramp feeds an inverter, so a rising study input is a falling ramp.
@pytest.mark.parametrize("corner", CORNERS)
def test_kit_delays_against_opensta(delays, pdk_root, corner, tmp_path):
    expected = opensta_delays(pdk_root, corner, tmp_path)
    measured = [line for line in delays if line["corner"] == corner and line["row"] == "kit"]
    assert len(measured) == 8
    for line in measured:
        ramp_edge = "fall" if line["input_edge"] == "rise" else "rise"
        sta = expected[(f"ramp_{line['input']}", ramp_edge, line["output"])]
        assert float(line["delay_ps"]) == pytest.approx(sta, rel=0.10), line
