#!/usr/bin/env python3
# =============================================================================
# run_trees.py : gate-level simulation of the AND-NAND trees
# =============================================================================
"""Simulates the trees of flow/trees in Icarus Verilog with tests/trees/tree_tb.v."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTBENCH = HERE / "tree_tb.v"
ROWS = ["kit", "d2ra", "tmr", "filter_short", "filter_long"]
KIT_MODEL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")

LEGAL_VECTORS  = 256
BROKEN_VECTORS = 8 * 2 * 128

INSTANCE = re.compile(r"^\s*(\w+)\s+\w+\s*\(\s*\.", re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)")
DIAGNOSTIC = re.compile(r"^(.+?):(\d+): (.*)$")


class Failure(Exception):
    pass


def tree_name(row):
    return f"zr_tree_{row}"


def vector_count(row):
    return LEGAL_VECTORS + (BROKEN_VECTORS if row == "d2ra" else 0)


def placed_cells(netlist):
    return sorted(set(INSTANCE.findall(netlist.read_text())))


def kit_modules(kit_model):
    """Returns the module that holds each line of the kit model, by line number."""
    owners = []
    current = None
    for line in kit_model.read_text(errors="replace").splitlines():
        match = MODULE.match(line)
        if match:
            current = match.group(1)
        owners.append(current)
    return owners


# ---- inputs -----------------------------------------------------------------------
def check_inputs(rows, arguments):
    """Returns the list of models to compile for each row, or raises Failure
    naming every input that is missing."""
    problems = []
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            problems.append(f"{tool} is not on PATH")
    if not TESTBENCH.is_file():
        problems.append(f"testbench {TESTBENCH} is missing")
    if arguments.kit_model is None:
        problems.append("PDK_ROOT is not set and no --kit-model was given")
        kit_text = None
    elif not arguments.kit_model.is_file():
        problems.append(f"kit model {arguments.kit_model} is missing")
        kit_text = None
    else:
        kit_text = arguments.kit_model.read_text(errors="replace")

    models = {}
    for row in rows:
        netlist = arguments.netlists / f"{tree_name(row)}.v"
        if not netlist.is_file():
            problems.append(f"netlist {netlist} is missing")
            continue
        models[row] = []
        for cell in placed_cells(netlist):
            if cell.startswith("zr_"):
                model = arguments.models / f"{cell}.v"
                if model.is_file():
                    models[row].append(model)
                else:
                    problems.append(f"model {model} of {tree_name(row)} is missing")
            elif kit_text is not None and not re.search(rf"^\s*module\s+{cell}\b", kit_text, re.MULTILINE):
                problems.append(f"kit model {arguments.kit_model} holds no module {cell} of {tree_name(row)}")
    if problems:
        raise Failure("\n".join(problems))
    return models


# ---- compile ----------------------------------------------------------------------
# Icarus parses every cell of the kit model and prints a line for each ifnone
# edge path and timing check that it drops ("sorry: ifnone with an
# edge-sensitive path is not supported"). Those lines lie in cells that no
# tree places (a21o, flip-flops, muxes), and every kit path delay is 0.0, so
# they are dropped here. Any line inside a placed cell, or from another file,
# fails the tree instead.
def compile_tree(row, models, arguments, folder):
    name = tree_name(row)
    netlist = arguments.netlists / f"{name}.v"
    image = folder / f"{name}.vvp"

    # Without -gspecify Icarus ignores the specify delays of verilog/. Models
    # given with -l are elaborated only where a tree places them, so the kit's
    # UDP file is not needed for the cells the trees use.
    command = ["iverilog", "-gspecify", "-s", "tree_tb", f"-DTREE={name}", f'-DTREE_NAME="{name}"']
    if row == "d2ra":
        command.append("-DDUAL_RAIL")
    command += ["-o", str(image), str(TESTBENCH), str(netlist), "-l", str(arguments.kit_model)]
    for model in models:
        command += ["-l", str(model)]
    done = run(command, f"iverilog on {name}")

    placed = set(placed_cells(netlist))
    owners = kit_modules(arguments.kit_model)
    kit = arguments.kit_model.resolve()
    unexpected = []
    for line in (done.stdout + done.stderr).splitlines():
        match = DIAGNOSTIC.match(line)
        if match and Path(match.group(1)).resolve() == kit:
            number = int(match.group(2))
            owner = owners[number - 1] if 0 < number <= len(owners) else None
            if owner is not None and owner not in placed:
                continue
        unexpected.append(line)
    if done.returncode != 0 or unexpected:
        raise Failure(f"iverilog on {name} exited {done.returncode}:\n" + "\n".join(unexpected))
    return image


# ---- simulate ---------------------------------------------------------------------
def simulate(row, image):
    name = tree_name(row)
    done = run(["vvp", "-n", str(image)], f"vvp on {name}")
    output = (done.stdout + done.stderr).strip()
    verdict = f"{name}: {vector_count(row)} vectors checked, none wrong"
    if done.returncode != 0 or verdict not in output.splitlines():
        raise Failure(f"vvp on {name} exited {done.returncode} without '{verdict}':\n{output}")


def run(command, what):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"{what} did not start: {error}")


# ---- main -------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rows", nargs="*", metavar="ROW",
                        help="kit, d2ra, tmr, filter_short or filter_long (default: all)")
    parser.add_argument("--kit-model", type=Path, help="default: $PDK_ROOT/" + str(KIT_MODEL))
    parser.add_argument("--models", type=Path, default=ROOT / "verilog", help="folder of the library's models")
    parser.add_argument("--netlists", type=Path, default=ROOT / "flow" / "trees", help="folder of the trees")
    arguments = parser.parse_args()
    rows = arguments.rows or ROWS
    unknown = [row for row in rows if row not in ROWS]
    if unknown:
        parser.error("unknown row " + " ".join(unknown))
    if arguments.kit_model is None and os.environ.get("PDK_ROOT"):
        arguments.kit_model = Path(os.environ["PDK_ROOT"]) / KIT_MODEL

    try:
        models = check_inputs(rows, arguments)
    except Failure as failure:
        for line in str(failure).splitlines():
            print(f"run_trees.py: {line}", file=sys.stderr)
        return 1

    passed = 0
    with tempfile.TemporaryDirectory(prefix="tree-sim-") as folder:
        for row in rows:
            start = time.monotonic()
            try:
                simulate(row, compile_tree(row, models[row], arguments, Path(folder)))
            except Failure as failure:
                print(f"{tree_name(row)}: FAIL\n{failure}", flush=True)
                continue
            passed += 1
            print(f"{tree_name(row)}: pass, {vector_count(row)} vectors in {time.monotonic() - start:.1f} s",
                  flush=True)
    print(f"tree-sim: {passed} passed, {len(rows) - passed} failed")
    return 0 if passed == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
