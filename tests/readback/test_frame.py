# =============================================================================
# test_frame.py : single-row frames against kit cells of equal width
# =============================================================================
import os
from pathlib import Path

import klayout.db as kdb
import pytest

ACTIV      = (1, 0)
CONT       = (6, 0)
METAL1_PIN = (8, 2)
PSD        = (14, 0)
NWELL      = (31, 0)
PRBOUNDARY = (189, 4)

ROW_UM = 3.78
TIE_HALF_UM = 0.15


def kit_gds():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not root or not path.is_file():
        pytest.fail(f"the kit's cell library is missing: no {path} (PDK_ROOT={root!r})")
    return path


def shapes(path, cell_name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path}: no cell {cell_name}"
    dbu = layout.dbu

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return []
        merged = kdb.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((round(b.left * dbu, 3), round(b.bottom * dbu, 3), round(b.right * dbu, 3),
                       round(b.top * dbu, 3)) for b in (p.bbox() for p in merged.each()))
    return region


def on_rails(boxes):
    # shapes of the tie bands, centred on the two row edges
    return [b for b in boxes if abs(b[1] + b[3]) < 1e-6 or abs((b[1] + b[3]) / 2 - ROW_UM) < TIE_HALF_UM]


# ---- cells beside kit cells of their width ---------------------------------
# The test inverter of tests/cases is held to sg13g2_inv_1, and each
# single-height library cell to a kit cell of its width. sg13g2_buf_8 is 6.24 um
# wide too, but its pSD runs 0.24 um past its sides where most kit cells stop
# at 0.07 um, so the filter is held to einvn_4. No kit cell is 6.72 um wide, so
# zr_filter_long_1 has no twin.
TWINS = [
    ("cases", "zr_case_inv_1", "sg13g2_inv_1"),
    (".", "zr_nand2_1", "sg13g2_nand2_1"),
    (".", "zr_maj3_1", "sg13g2_dlygate4sd3_1"),
    (".", "zr_filter_short_1", "sg13g2_einvn_4"),
    (".", "zr_inv3_1", "sg13g2_nand3_1"),
]


@pytest.fixture(params=TWINS, ids=[ours for _, ours, _ in TWINS])
def twins(request, build):
    folder, ours_name, kit_name = request.param
    ours = build / folder / "gds" / f"{ours_name}.gds"
    if not ours.is_file():
        pytest.fail(f"{ours} is missing (make views, make cases)")
    return shapes(kit_gds(), kit_name), shapes(ours, ours_name)


@pytest.mark.parametrize("layer", [NWELL, PSD, PRBOUNDARY], ids=["NWell", "pSD", "prBoundary"])
def test_wells_and_implants_match_the_kit(twins, layer):
    kit, ours = twins
    assert ours(layer) == kit(layer), f"{layer}: ours {ours(layer)}, kit {kit(layer)}"


@pytest.mark.parametrize("layer", [ACTIV, CONT, METAL1_PIN], ids=["Activ", "Cont", "Metal1 pin"])
def test_ties_and_rails_match_the_kit(twins, layer):
    kit, ours = twins
    kit_rails = on_rails(kit(layer))
    assert kit_rails, f"{layer}: the kit cell has no shape on its rails"
    assert on_rails(ours(layer)) == kit_rails, f"{layer}: ours {on_rails(ours(layer))}, kit {kit_rails}"


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(pytest.fail.Exception, match="cell library is missing"):
        kit_gds()
