# =============================================================================
# test_orfs.py : the library through ORFS's own flow to detailed placement
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from build_folder import build_dir  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
DESIGN = "zr_orfs_test"

# instances of tests/orfs/zr_orfs_test.v
DRAWN = {
    "d2ra_gate": "zr_d2ra_andnand2_1",
    "tmr_nand_0": "zr_nand2_1",
    "tmr_nand_1": "zr_nand2_1",
    "tmr_nand_2": "zr_nand2_1",
    "tmr_vote": "zr_maj3_1",
    "tmr_inv": "zr_inv3_1",
    "filter_short": "zr_filter_short_1",
    "filter_long": "zr_filter_long_1",
}
FILTERS = {name for name, master in DRAWN.items() if master.startswith("zr_filter_")}
LIBERTY = {"typ": "zurad_typ_1p20V_25C.lib", "slow": "zurad_slow_1p08V_125C.lib",
           "fast": "zurad_fast_1p32V_m40C.lib"}
# OpenROAD steps of the flow that load the design ahead of and at detailed placement
PLACE_STEPS = ["2_1_floorplan", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp"]


class FlowError(RuntimeError):
    pass


# ---- runner -------------------------------------------------------------------------
def flow_home(environment):
    home = environment.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={home} holds no ORFS Makefile")
    if not (Path(home) / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"FLOW_HOME={home} has no platform {PLATFORM}")
    return Path(home)


def run_flow(work, environment, settings=()):
    """ORFS's Makefile on tests/orfs/config.mk to 3_place.odb in work."""
    home = flow_home(environment)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'tests/orfs/config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={len(os.sched_getaffinity(0))}", *settings, "place"]
    done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / "flow.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"ORFS stopped with {done.returncode}:\n{(done.stdout + done.stderr)[-3000:]}")
    placed = work / "results" / PLATFORM / DESIGN / "base" / "3_place.odb"
    if not placed.is_file():
        raise FlowError(f"ORFS wrote no {placed}")
    return placed, done.stdout + done.stderr


def read_placed(placed):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    done = subprocess.run([openroad, "-exit", "-no_init", str(ROOT / "tests/orfs/placed.tcl")],
                          env=dict(os.environ, PLACED_ODB=str(placed)), capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise FlowError(f"placed.tcl stopped with {done.returncode}:\n{output[-2000:]}")

    found = {"instances": {}, "supplies": {}, "legal": None}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["instance"] and len(words) == 5:
            found["instances"][words[1]] = {"master": words[2], "status": words[3], "dont_touch": words[4] == "1"}
        elif words[:1] == ["supply"] and len(words) == 4:
            found["supplies"][(words[1], words[2])] = words[3]
        elif line.startswith("check_placement "):
            found["legal"] = line
    if not found["instances"]:
        raise FlowError(f"placed.tcl listed no instance:\n{output[-2000:]}")
    if found["legal"] is None:
        raise FlowError(f"placed.tcl gave no check_placement verdict:\n{output[-2000:]}")
    return found


def step_logs(work):
    """{step: text} of every step log of the flow run in work."""
    folder = work / "logs" / PLATFORM / DESIGN / "base"
    logs = {path.stem: path.read_text() for path in sorted(folder.glob("*.log"))}
    missing = [step for step in PLACE_STEPS if step not in logs]
    if missing:
        raise FlowError(f"no log of {', '.join(missing)} in {folder}")
    return logs


def liberty_reads(text):
    """(corner or None, file name) of each read_liberty that the flow logs."""
    reads = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["read_liberty"]:
            continue
        corner = words[words.index("-corner") + 1] if "-corner" in words else None
        reads.append((corner, Path(words[-1]).name))
    return reads


def messages(text):
    """Codes of the warnings and errors in a log, such as STA-1240."""
    return set(re.findall(r"\[(?:WARNING|ERROR) (\w+-\d+)\]", text))


@pytest.fixture(scope="module")
def flow():
    placed, log = run_flow(build_dir() / "orfs" / "test", dict(os.environ))
    return read_placed(placed), log


# Control: the same design with the drop-in's hooks emptied on the command
# line, which overrides the fragment. The filters are then deleted.
@pytest.fixture(scope="module")
def control():
    hooks = ["POST_SYNTH_TCL=", "PRE_PDN_TCL=", "POST_PDN_TCL="]
    placed, log = run_flow(build_dir() / "orfs" / "control", dict(os.environ), hooks)
    return read_placed(placed), log


# The platform reads FAST_LIB_FILES only for a design whose CORNERS names fast.
@pytest.fixture(scope="module")
def corners():
    work = build_dir() / "orfs" / "corners"
    placed, _ = run_flow(work, dict(os.environ), ["CORNERS=slow fast"])
    return read_placed(placed), step_logs(work)


@pytest.fixture(scope="module")
def flow_logs(flow):
    return step_logs(build_dir() / "orfs" / "test")


# ---- placed design ----------------------------------------------------------------
def test_every_drawn_instance_is_placed(flow):
    found, _ = flow
    for name, master in DRAWN.items():
        assert name in found["instances"], f"{name} ({master}) is gone from the placed netlist"
        assert found["instances"][name]["master"] == master
        assert found["instances"][name]["status"] == "PLACED", name


def test_synthesis_maps_nothing_onto_the_library(flow):
    found, _ = flow
    placed = Counter(entry["master"] for entry in found["instances"].values() if entry["master"].startswith("zr_"))
    assert placed == Counter(DRAWN.values())


def test_filter_supplies_are_connected(flow):
    found, _ = flow
    for name in FILTERS:
        assert found["supplies"].get((name, "VDD")) == "VDD", name
        assert found["supplies"].get((name, "VSS")) == "VSS", name


def test_filters_stay_dont_touch(flow):
    found, _ = flow
    for name in FILTERS:
        assert found["instances"][name]["dont_touch"], name


def test_no_buffer_removed_and_no_site_unknown(flow):
    _, log = flow
    removed = [int(count) for count in re.findall(r"RSZ-0026\] Removed (\d+) buffers", log)]
    assert removed and max(removed) == 0, removed
    assert "ODB-0186" not in log
    assert "ODB-0383" not in log


def test_check_placement_is_clean(flow):
    found, _ = flow
    assert found["legal"] == "check_placement clean", found["legal"]


def test_without_hooks_the_filters_are_deleted(control):
    found, log = control
    assert not FILTERS & set(found["instances"]), "a filter survived with no hook"
    assert re.search(r"RSZ-0026\] Removed [1-9]\d* buffers", log)
    for name, master in DRAWN.items():
        if name not in FILTERS:
            assert found["instances"][name]["master"] == master


# ---- Liberty corners ----------------------------------------------------------------
def test_default_flow_reads_the_typ_liberty_alone(flow_logs):
    for step in PLACE_STEPS:
        reads = liberty_reads(flow_logs[step])
        assert (None, LIBERTY["typ"]) in reads, f"{step}: {reads}"
        assert not [read for read in reads if read[1] in (LIBERTY["slow"], LIBERTY["fast"])], f"{step}: {reads}"


def test_corners_read_the_fast_liberty_up_to_detailed_placement(corners):
    _, logs = corners
    for step in PLACE_STEPS:
        reads = liberty_reads(logs[step])
        assert ("fast", LIBERTY["fast"]) in reads, f"{step}: {reads}"
        assert ("slow", LIBERTY["slow"]) in reads, f"{step}: {reads}"
        assert ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib") in reads, f"{step}: {reads}"


def test_corners_warn_on_no_library_liberty(corners):
    _, logs = corners
    for step, text in logs.items():
        flagged = [line for line in text.splitlines()
                   if re.search(r"\b(WARNING|ERROR)\b", line) and re.search(r"zurad_\w+\.lib", line)]
        assert not flagged, f"{step}: {flagged[:5]}"


def test_corners_add_no_warning(flow_logs, corners):
    _, logs = corners
    for step in PLACE_STEPS:
        added = messages(logs[step]) - messages(flow_logs[step])
        assert not added, f"{step}: {sorted(added)}"


def test_corners_place_every_drawn_instance(corners):
    found, _ = corners
    for name, master in DRAWN.items():
        assert found["instances"].get(name, {}).get("master") == master, name
        assert found["instances"][name]["status"] == "PLACED", name
    assert found["legal"] == "check_placement clean", found["legal"]


# ---- runner and fragment refusals -------------------------------------------------
def test_missing_flow_home_fails(tmp_path):
    with pytest.raises(FlowError, match="FLOW_HOME is not set"):
        run_flow(tmp_path / "work", {key: value for key, value in os.environ.items() if key != "FLOW_HOME"})
    with pytest.raises(FlowError, match="holds no ORFS Makefile"):
        run_flow(tmp_path / "work", dict(os.environ, FLOW_HOME=str(tmp_path / "none")))
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    with pytest.raises(FlowError, match=f"has no platform {PLATFORM}"):
        run_flow(tmp_path / "work", dict(os.environ, FLOW_HOME=str(tmp_path / "flow")))


def test_messages_are_read_by_code():
    log = ("[WARNING STA-1240] /lib/zurad_fast_1p32V_m40C.lib line 380, unknown port direction.\n"
           "[ERROR GPL-0302] placement failed\nWARNING without a code\n")
    assert messages(log) == {"STA-1240", "GPL-0302"}


def test_missing_step_log_fails(tmp_path):
    folder = tmp_path / "logs" / PLATFORM / DESIGN / "base"
    folder.mkdir(parents=True)
    for step in PLACE_STEPS[:-1]:
        (folder / f"{step}.log").write_text(f"read_liberty -corner fast /lib/{LIBERTY['fast']}\n")
    with pytest.raises(FlowError, match=f"no log of {PLACE_STEPS[-1]}"):
        step_logs(tmp_path)


def fragment(tmp_path, lines):
    design = tmp_path / "config.mk"
    show = ["show:", "\t@echo $(ADDITIONAL_SITES) $(notdir $(ADDITIONAL_LEFS))",
            *[f"\t@echo {corner} $(notdir $(ADDITIONAL_{corner.upper()}_LIBS))" for corner in LIBERTY]]
    design.write_text("\n".join(lines + [f"include {ROOT / 'flow/orfs/zurad.mk'}", *show, ""]))
    done = subprocess.run(["make", "-s", "-f", str(design), "show"], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if not key.endswith("_TCL")})
    return done.returncode, done.stdout + done.stderr


def test_fragment_sets_the_library(tmp_path):
    code, output = fragment(tmp_path, ["PLATFORM = ihp-sg13g2"])
    assert code == 0, output
    lines = output.splitlines()
    assert lines[0].split() == ["zr_dh_site", "zurad.lef"]
    assert lines[1:] == [f"{corner} {name}" for corner, name in LIBERTY.items()]


# ORFS's own print target, so the platform's FAST_LIB_FILES is as the flow sees it.
def test_fast_liberty_reaches_the_flow(tmp_path):
    home = flow_home(os.environ)
    done = subprocess.run(["make", "-s", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'tests/orfs/config.mk'}",
                           f"WORK_HOME={tmp_path}", "print-FAST_LIB_FILES"],
                          cwd=tmp_path, capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "MAKEFLAGS"})
    assert done.returncode == 0, done.stderr[-2000:]
    lines = [line for line in done.stdout.splitlines() if line.startswith("FAST_LIB_FILES:")]
    assert len(lines) == 1, done.stdout[-2000:]
    files = lines[0].split()[1:]
    assert [Path(name).name for name in files] == ["sg13g2_stdcell_fast_1p32V_m40C.lib", LIBERTY["fast"]]
    assert Path(files[1]) == ROOT / "lib" / LIBERTY["fast"]


def test_fragment_refuses_another_platform(tmp_path):
    code, output = fragment(tmp_path, ["PLATFORM = nokit"])
    assert code != 0
    assert "drawn for PLATFORM = ihp-sg13g2, not 'nokit'" in output


def test_fragment_refuses_a_hook_already_set(tmp_path):
    code, output = fragment(tmp_path, ["PLATFORM = ihp-sg13g2", "PRE_PDN_TCL = own.tcl"])
    assert code != 0
    assert "PRE_PDN_TCL is already set to 'own.tcl'" in output


def test_fragment_refuses_a_missing_library(tmp_path):
    code, output = fragment(tmp_path, ["PLATFORM = ihp-sg13g2", f"ZURAD_HOME = {tmp_path}"])
    assert code != 0
    assert "lef/zurad.lef is missing" in output


@pytest.mark.parametrize("corner", list(LIBERTY))
def test_fragment_refuses_a_missing_liberty(tmp_path, corner):
    home = tmp_path / "zurad"
    (home / "lef").mkdir(parents=True)
    (home / "lib").mkdir()
    shutil.copy(ROOT / "lef" / "zurad.lef", home / "lef")
    for name in LIBERTY.values():
        if name != LIBERTY[corner]:
            (home / "lib" / name).write_text("library (stand_in) {\n}\n")
    code, output = fragment(tmp_path, ["PLATFORM = ihp-sg13g2", f"ZURAD_HOME = {home}"])
    assert code != 0
    assert f"{home / 'lib' / LIBERTY[corner]} is missing" in output
