# =============================================================================
# test_flow_home.py : routed goals refused without FLOW_HOME
# =============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
GOALS = [["trees"], ["block"], []]


def make(goals, build, flow_home, dry_run=False):
    """Runs make in the checkout with FLOW_HOME unset (None) or set as given."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("FLOW_HOME", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if flow_home is not None:
        environment["FLOW_HOME"] = flow_home
    command = ["make", *(["-n"] if dry_run else []), f"BUILD={build}", "JOBS=1", *goals]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


# ---- refusals -----------------------------------------------------------------------
@pytest.mark.parametrize("flow_home", [None, "", "  "], ids=["unset", "empty", "blank"])
@pytest.mark.parametrize("goals", GOALS, ids=["trees", "block", "all"])
def test_goal_without_flow_home_stops(tmp_path, goals, flow_home):
    build = tmp_path / "build"
    code, output = make(goals, build, flow_home)
    assert code != 0, output[-2000:]
    assert "FLOW_HOME is not set" in output, output[-2000:]
    assert not build.exists(), sorted(str(path) for path in build.rglob("*"))[:20]


@pytest.mark.parametrize("goals", GOALS, ids=["trees", "block", "all"])
def test_goal_with_a_flow_home_lacking_the_platform_stops(tmp_path, goals):
    build = tmp_path / "build"
    code, output = make(goals, build, str(tmp_path / "orfs"))
    assert code != 0, output[-2000:]
    assert f"FLOW_HOME={tmp_path / 'orfs'} holds no platforms/ihp-sg13g2/make_tracks.tcl" in output
    assert not build.exists()


# ---- controls -----------------------------------------------------------------------
# A goal that does not route reads no FLOW_HOME.
def test_other_goal_runs_without_flow_home(tmp_path):
    code, output = make(["bench-tests"], tmp_path / "build", None, dry_run=True)
    assert code == 0, output[-2000:]
    assert "FLOW_HOME" not in output


@pytest.mark.parametrize("goals", GOALS, ids=["trees", "block", "all"])
def test_goal_with_flow_home_is_accepted(tmp_path, goals):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        pytest.fail("FLOW_HOME is not set in the test's environment")
    code, output = make(goals, tmp_path / "build", flow_home, dry_run=True)
    assert code == 0, output[-2000:]
    assert "FLOW_HOME is not set" not in output
    assert "make_tracks.tcl" not in output
