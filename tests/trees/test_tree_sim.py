# =============================================================================
# test_tree_sim.py : tree runner inputs and kit diagnostics
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNNER = ROOT / "tests" / "trees" / "run_trees.py"
GENERATOR = ROOT / "flow" / "trees" / "trees.py"


def run_trees(*arguments):
    done = subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# ---- generator ----------------------------------------------------------------------
def test_committed_trees_match_generator():
    done = subprocess.run([sys.executable, str(GENERATOR), "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ---- missing inputs -------------------------------------------------------------------
def test_missing_kit_model_fails(tmp_path):
    missing = tmp_path / "sg13g2_stdcell.v"
    code, output = run_trees("--kit-model", str(missing))
    assert code != 0
    assert f"kit model {missing} is missing" in output
    assert "passed" not in output


def test_missing_library_model_fails(tmp_path):
    for model in (ROOT / "verilog").glob("*.v"):
        if model.name != "zr_inv3_1.v":
            shutil.copy(model, tmp_path)
    code, output = run_trees("--models", str(tmp_path), "tmr")
    assert code != 0
    assert f"model {tmp_path / 'zr_inv3_1.v'} of zr_tree_tmr is missing" in output
    assert "passed" not in output


# ---- kit diagnostics ------------------------------------------------------------------
# A stand-in kit model holds the three cells of the kit tree. The runner drops
# Icarus's ifnone lines only in cells that the tree does not place.
STANDIN_CELL = """
module {name} ({output}, A{inputs});
  output {output};
  input A{inputs};
  {gate} ({output}, A{inputs});
  specify
{paths}
  endspecify
endmodule
"""

IFNONE = """    if (B == 1'b1) (posedge A => ({output} : A)) = (0.0, 0.0);
    ifnone (posedge A => ({output} : A)) = (0.0, 0.0);"""


def standin_kit(path, ifnone_in):
    cells = [("sg13g2_inv_1", "Y", "", "not"), ("sg13g2_and2_1", "X", ", B", "and"),
             ("sg13g2_nand2_1", "Y", ", B", "nand"), ("sg13g2_or2_1", "X", ", B", "or")]
    text = "`timescale 1ns/10ps\n"
    for name, output, inputs, gate in cells:
        paths = IFNONE if name == ifnone_in else "    (A => {output}) = (0.0, 0.0);"
        text += STANDIN_CELL.format(name=name, output=output, inputs=inputs, gate=gate,
                                    paths=paths.format(output=output))
    path.write_text(text)


def test_ifnone_outside_placed_cells_is_dropped(tmp_path):
    kit = tmp_path / "standin.v"
    standin_kit(kit, "sg13g2_or2_1")
    code, output = run_trees("--kit-model", str(kit), "kit")
    assert code == 0, output
    assert "sorry" not in output
    assert "tree-sim: 1 passed, 0 failed" in output


def test_ifnone_in_placed_cell_fails(tmp_path):
    kit = tmp_path / "standin.v"
    standin_kit(kit, "sg13g2_and2_1")
    code, output = run_trees("--kit-model", str(kit), "kit")
    assert code != 0
    assert "sorry: ifnone with an edge-sensitive path is not supported" in output
    assert "tree-sim: 0 passed, 1 failed" in output
