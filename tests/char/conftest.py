# =============================================================================
# conftest.py : build folder, kit and ngspice for the char tests
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from build_folder import build_dir  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = REPO / "signoff" / "zurad.limits.toml"
# model sections by library file; {p} is the corner's process
MODEL_SECTIONS = [
    ("cornerMOSlv.lib",  "mos_{p}"),
    ("cornerMOShv.lib",  "mos_{p}"),
    ("cornerRES.lib",    "res_typ"),
    ("cornerCAP.lib",    "cap_typ"),
    ("cornerHBT.lib",    "hbt_typ"),
    ("cornerDIO.lib",    "dio_{p}"),
]


def spec_corners():
    """The corners of the specification by name, as the limits file gives them."""
    with open(LIMITS, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


@pytest.fixture
def build():
    return build_dir()


@pytest.fixture
def zurad(build):
    tool = build / "cmake" / "zurad"
    if not os.access(tool, os.X_OK):
        pytest.fail(f"{tool} is missing, run make tools")
    return tool


# ---- kit ----------------------------------------------------------------------
@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


@pytest.fixture
def kit_liberty(pdk_root):
    return pdk_root / KIT_LIBERTY


# ---- ngspice ------------------------------------------------------------------
class Ngspice:
    def __init__(self, program, pdk_root):
        self.program = program
        self.pdk_root = pdk_root

    def header(self, corner):
        lines = [f".lib {self.pdk_root / MODELS / name} {section.format(p=corner['process'])}"
                 for name, section in MODEL_SECTIONS]
        return "\n".join(lines + [f".temp {corner['temp']}"])

    def run(self, folder, title, body, corner="typ"):
        """Runs one deck at a corner of the specification and returns its .meas results."""
        models = spec_corners()[corner]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n"
            f"osdi {self.pdk_root / OSDI / 'psp103.osdi'}\n"
            f"osdi {self.pdk_root / OSDI / 'psp103_nqs.osdi'}\n")
        (folder / "deck.sp").write_text(f"* {title}\n{self.header(models)}\n{body}\n.end\n")
        done = subprocess.run([self.program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (folder / "run.log").write_text(output)
        assert done.returncode == 0, f"ngspice failed in {folder}:\n{output[-2000:]}"
        return {name.lower(): float(value) for name, value in
                re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}


@pytest.fixture
def ngspice(pdk_root):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    return Ngspice(program, pdk_root)
