# =============================================================================
# test_lef_order.py : library LEF in name order, double-height cell legalised
# =============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ROW_NM = 3780


def legalise(lef_dir):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    return subprocess.run([openroad, "-exit", "-no_init", "tests/flow/lef_order.tcl"], cwd=ROOT,
                          env=dict(os.environ, LEF_DIR=str(lef_dir)), capture_output=True, text=True)


@pytest.fixture(scope="module")
def legalised():
    done = legalise(ROOT / "lef")
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    placed = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["placed"] and len(words) == 6:
            placed[words[1]] = {"site": words[2], "orient": words[3], "x": int(words[4]), "y": int(words[5])}
    assert set(placed) == {"gate", "inv_b", "inv_d"}, output[-2000:]
    return placed, output


def test_lef_files_read_in_name_order(legalised):
    _, output = legalised
    read = [line.split()[1] for line in output.splitlines() if line.startswith("read ")]
    assert read == sorted(read)
    assert any(path.endswith("lef/zurad.lef") for path in read)
    assert "ODB-0186" not in output


def test_double_height_cell_is_legalised(legalised):
    placed, output = legalised
    assert "DPL-0036" not in output
    assert "check_placement clean" in output
    gate = placed["gate"]
    assert gate["site"] == "zr_dh_site"
    assert (gate["y"] - ROW_NM) % (2 * ROW_NM) == 0, gate
    assert placed["inv_b"]["site"] == "CoreSite"


# Control: the shipped LEF cut into a file a macro and the site on its own, as
# the library once shipped it. Name order then reads the D2RA macro ahead of
# its site, and legalisation fails.
def test_site_after_its_macro_fails(tmp_path):
    text = (ROOT / "lef" / "zurad.lef").read_text()
    head = text[:text.index("SITE ")]
    for block in text[text.index("SITE "):text.rindex("END LIBRARY")].split("\n\n"):
        if not block.strip():
            continue
        kind, name = block.split()[:2]
        (tmp_path / f"{name}.lef").write_text(head + block + "\n\nEND LIBRARY\n")
    names = sorted(path.name for path in tmp_path.iterdir())
    d2ra = [name for name in names if name.startswith("zr_d2ra_")]
    assert "zr_d2ra_andnand2_1.lef" in d2ra
    assert all(names.index(name) < names.index("zr_dh_site.lef") for name in d2ra)
    done = legalise(tmp_path)
    output = done.stdout + done.stderr
    assert "ODB-0186" in output
    assert "DPL-0036" in output
    assert "check_placement clean" not in output
