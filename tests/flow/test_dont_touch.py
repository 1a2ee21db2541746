# =============================================================================
# test_dont_touch.py : filter instances kept through OpenROAD optimisation
# =============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
# every gate of both placed filter trees, g0 to g6
FILTERS = {f"{tree}/g{gate}_filter": f"zr_filter_{tree}_1" for tree in ("short", "long") for gate in range(7)}


def optimise(step, dont_touch):
    """Runs tests/flow/dont_touch.tcl and returns {instance: master} before and after."""
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, STEP=step, DONT_TOUCH="1" if dont_touch else "0")
    done = subprocess.run([openroad, "-exit", "-no_init", "tests/flow/dont_touch.tcl"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]

    instances = {"linked": {}, "optimised": {}}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in instances:
            instances[words[0]][words[1]] = words[2]
    assert instances["linked"], f"no instance list after link_design:\n{output[-2000:]}"
    assert instances["optimised"], f"no instance list after {step}:\n{output[-2000:]}"
    return instances["linked"], instances["optimised"]


def filters(instances):
    return {name: master for name, master in instances.items() if master.startswith("zr_filter_")}


@pytest.mark.parametrize("step", ["remove_buffers", "repair_timing"])
def test_script_keeps_every_filter(step):
    linked, optimised = optimise(step, dont_touch=True)
    assert filters(linked) == FILTERS
    assert filters(optimised) == FILTERS


# The control shows that the Liberty alone (dont_use) does not protect a placed filter.
def test_without_script_remove_buffers_deletes_filters():
    linked, optimised = optimise("remove_buffers", dont_touch=False)
    assert filters(linked) == FILTERS
    assert filters(optimised) != FILTERS
