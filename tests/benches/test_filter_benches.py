# =============================================================================
# test_filter_benches.py : filter benches run on ideal stand-in cells
# =============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
STANDINS = ROOT / "tests" / "cases" / "filter_standins"
VDD = 1.2

# The bisection of filter_short stops 1.4 ps from the edge and prints the
# widest width it saw rejected, so a rejection figure errs low by that much.
SEARCH_STEP_PS = 1.4
# The bench's 2 ps time step, Rout and the 23.4 fF load place each output
# edge of a stand-in within 2 ps.
EDGE_PS = 2.0


def run_bench(tmp_path, bench, standin):
    """Runs a bench deck in ngspice with a stand-in cell, as signoff would
    give it the supply and the cell, and returns (exit code, output)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / bench).read_text().splitlines()
    cell = STANDINS / standin
    if not cell.is_file():
        pytest.fail(f"stand-in {cell} is missing")
    text = "\n".join([deck[0], f".param vdd={VDD}", f".include {cell}"] + deck[1:]) + "\n"
    (tmp_path / bench).write_text(text)
    done = subprocess.run([ngspice, "-b", bench], cwd=tmp_path, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(output, name):
    values = [float(v) for v in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]
    assert values, f"no line '{name} = number' in the output:\n{output[-2000:]}"
    return values


# ---- filter_short ---------------------------------------------------------------
# Printed in the order high-going, then low-going.
@pytest.mark.parametrize("standin, reject, passed", [
    ("delay_and.sp", (250, 150), (300, 500)),
    ("delay_or.sp", (150, 250), (500, 300)),
], ids=["late rise", "late fall"])
def test_filter_short_reads_both_senses(tmp_path, standin, reject, passed):
    code, output = run_bench(tmp_path, "filter_short.sp", standin)
    assert code == 0, output[-2000:]
    for measured, expected in zip(figures(output, "reject_ps"), reject):
        assert expected - SEARCH_STEP_PS - EDGE_PS <= measured <= expected + EDGE_PS
    for measured, expected in zip(figures(output, "pass_width_ps"), passed):
        assert abs(measured - expected) <= EDGE_PS
    assert len(figures(output, "reject_ps")) == 2
    assert len(figures(output, "pass_width_ps")) == 2


def test_filter_short_just_over_its_floor(tmp_path):
    code, output = run_bench(tmp_path, "filter_short.sp", "delay_55.sp")
    assert code == 0, output[-2000:]
    for measured in figures(output, "reject_ps"):
        assert 55 - SEARCH_STEP_PS - EDGE_PS <= measured <= 55 + EDGE_PS


def test_filter_short_fails_under_its_floor(tmp_path):
    code, output = run_bench(tmp_path, "filter_short.sp", "delay_45.sp")
    assert code != 0
    assert "a 50 ps pulse from low already moves the output" in output
    assert "reject_ps =" not in output


def test_filter_short_fails_on_a_dead_output(tmp_path):
    code, output = run_bench(tmp_path, "filter_short.sp", "stuck_low.sp")
    assert code != 0
    assert "never reached the output" in output
    assert "pass_width_ps =" not in output


@pytest.mark.parametrize("bench", ["filter_short.sp", "filter_hold.sp"])
@pytest.mark.parametrize("standin", ["no_cell.sp", "garbled.sp"], ids=["missing cell", "garbled cell"])
def test_bench_fails_on_a_bad_cell(tmp_path, bench, standin):
    code, output = run_bench(tmp_path, bench, standin)
    assert code != 0, output[-2000:]
    assert "_ps =" not in output and "_pct =" not in output


# ---- filter_hold ------------------------------------------------------------------
# X held high sits 10% under VDD and X held low 30% over VSS.
def test_filter_hold_reads_both_rails(tmp_path):
    code, output = run_bench(tmp_path, "filter_hold.sp", "hold_mix.sp")
    assert code == 0, output[-2000:]
    high, low = figures(output, "short_droop_pct")
    assert abs(high - 10.0) < 0.01
    assert abs(low - 30.0) < 0.01
