# =============================================================================
# conftest.py : cell cases from the build folder
# =============================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from build_folder import build_dir  # noqa: E402

REPO = Path(__file__).resolve().parents[2]


def discover(build):
    # library cells, then the test plans of tests/cases
    return sorted((build / "layout").glob("*.json")) + sorted((build / "cases" / "layout").glob("*.json"))


def double_rail(path):
    try:
        return "half_spacing_nm" in json.loads(path.read_text())
    except (OSError, ValueError):
        return True  # let the test report the broken file


# -----------------------------------------------------------------------------
# Cell cases
# -----------------------------------------------------------------------------
class CellCase:
    def __init__(self, build, json_path=None, problem=None):
        self.build = build
        self.json_path = json_path
        self.problem = problem
        self.name = json_path.stem if json_path is not None else "<no cell>"
        self.gds_path = json_path.parents[1] / "gds" / (self.name + ".gds") if json_path is not None else None

    def __repr__(self):
        return self.name

    def load(self):
        """Parsed layout JSON. Fails the test for a placeholder, a bad JSON or a missing GDS."""
        if self.problem:
            pytest.fail(self.problem)
        try:
            data = json.loads(self.json_path.read_text())
        except (OSError, ValueError) as error:
            pytest.fail(f"{self.json_path}: cannot read the layout JSON: {error}")
        if not self.gds_path.is_file():
            pytest.fail(f"{self.json_path}: its GDS {self.gds_path} is missing")
        return data


def pytest_generate_tests(metafunc):
    build = build_dir()
    found = discover(build)

    # An empty or wrong build folder gets one placeholder case that fails
    # rather than skips, because zero cases would let the run pass.
    if "cell" in metafunc.fixturenames:
        cases = [CellCase(build, path) for path in found]
        if not cases:
            cases = [CellCase(build, problem=f"no cell found: no {build}/layout/*.json (ZURAD_BUILD={build})")]
        metafunc.parametrize("cell", cases, ids=[case.name for case in cases])

    if "rail_cell" in metafunc.fixturenames:
        cases = [CellCase(build, path) for path in found if double_rail(path)]
        if not cases:
            cases = [CellCase(build, problem=f"no double-rail cell (JSON with half_spacing_nm) in {build}/layout")]
        metafunc.parametrize("rail_cell", cases, ids=[case.name for case in cases])


@pytest.fixture
def build():
    return build_dir()
