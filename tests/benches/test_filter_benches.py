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

# The bench's 2 ps time step, Rout and the 23.4 fF load place each output
# edge of a stand-in within 2 ps.
EDGE_PS = 2.0


def run_bench(tmp_path, bench, *standins):
    """Runs a bench deck in ngspice with stand-in cells, as signoff would
    give it the supply and the cells, and returns (exit code, output)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / bench).read_text().splitlines()
    includes = []
    for standin in standins:
        cell = STANDINS / standin
        if not cell.is_file():
            pytest.fail(f"stand-in {cell} is missing")
        includes.append(f".include {cell}")
    text = "\n".join([deck[0], f".param vdd={VDD}"] + includes + deck[1:]) + "\n"
    (tmp_path / bench).write_text(text)
    done = subprocess.run([ngspice, "-b", bench], cwd=tmp_path, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(output, name):
    values = [float(v) for v in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]
    assert values, f"no line '{name} = number' in the output:\n{output[-2000:]}"
    return values


# ---- rejection and pass width ---------------------------------------------------
# Each bisection stops `step` ps from the edge and prints the widest width it
# saw rejected, so a rejection figure errs low by that much. Its first trial
# is the floor.
class Bench:
    def __init__(self, deck, step, floor, senses, over, under, dead):
        self.deck = deck
        self.step = step
        self.floor = floor
        self.senses = senses  # (stand-in, reject, pass), high-going first
        self.over = over      # (stand-in, its delay in ps)
        self.under = under
        self.dead = dead


PULSE_BENCHES = {
    "short": Bench("filter_short.sp", 1.4, 50,
                   [("delay_and.sp", (250, 150), (300, 500)), ("delay_or.sp", (150, 250), (500, 300))],
                   ("delay_55.sp", 55), "delay_45.sp", "stuck_low.sp"),
    "long": Bench("filter_long.sp", 1.7, 125,
                  [("long_delay_and.sp", (600, 400), (800, 1200)), ("long_delay_or.sp", (400, 600), (1200, 800))],
                  ("long_delay_130.sp", 130), "long_delay_120.sp", "long_stuck_low.sp"),
}


@pytest.mark.parametrize("name", PULSE_BENCHES)
@pytest.mark.parametrize("sense", [0, 1], ids=["late rise", "late fall"])
def test_bench_reads_both_senses(tmp_path, name, sense):
    bench = PULSE_BENCHES[name]
    standin, reject, passed = bench.senses[sense]
    code, output = run_bench(tmp_path, bench.deck, standin)
    assert code == 0, output[-2000:]
    for measured, expected in zip(figures(output, "reject_ps"), reject):
        assert expected - bench.step - EDGE_PS <= measured <= expected + EDGE_PS
    for measured, expected in zip(figures(output, "pass_width_ps"), passed):
        assert abs(measured - expected) <= EDGE_PS
    assert len(figures(output, "reject_ps")) == 2
    assert len(figures(output, "pass_width_ps")) == 2


@pytest.mark.parametrize("name", PULSE_BENCHES)
def test_bench_just_over_its_floor(tmp_path, name):
    bench = PULSE_BENCHES[name]
    standin, delay = bench.over
    code, output = run_bench(tmp_path, bench.deck, standin)
    assert code == 0, output[-2000:]
    for measured in figures(output, "reject_ps"):
        assert delay - bench.step - EDGE_PS <= measured <= delay + EDGE_PS


@pytest.mark.parametrize("name", PULSE_BENCHES)
def test_bench_fails_under_its_floor(tmp_path, name):
    bench = PULSE_BENCHES[name]
    code, output = run_bench(tmp_path, bench.deck, bench.under)
    assert code != 0
    assert f"a {bench.floor} ps pulse from low already moves the output" in output
    assert "reject_ps =" not in output


@pytest.mark.parametrize("name", PULSE_BENCHES)
def test_bench_fails_on_a_dead_output(tmp_path, name):
    bench = PULSE_BENCHES[name]
    code, output = run_bench(tmp_path, bench.deck, bench.dead)
    assert code != 0
    assert "never reached the output" in output
    assert "pass_width_ps =" not in output


# ---- bad cells --------------------------------------------------------------------
# The hold bench holds both filters, so each of its cases gives it one good cell
# beside the bad one.
@pytest.mark.parametrize("bench, standins", [
    ("filter_short.sp", ["no_cell.sp"]),
    ("filter_short.sp", ["garbled.sp"]),
    ("filter_long.sp", ["no_cell.sp"]),
    ("filter_long.sp", ["long_garbled.sp"]),
    ("filter_hold.sp", ["long_hold_mix.sp"]),
    ("filter_hold.sp", ["garbled.sp", "long_hold_mix.sp"]),
    ("filter_hold.sp", ["hold_mix.sp"]),
    ("filter_hold.sp", ["hold_mix.sp", "long_garbled.sp"]),
], ids=[
    "short, missing cell", "short, garbled cell", "long, missing cell", "long, garbled cell",
    "hold, short missing", "hold, short garbled", "hold, long missing", "hold, long garbled",
])
def test_bench_fails_on_a_bad_cell(tmp_path, bench, standins):
    code, output = run_bench(tmp_path, bench, *standins)
    assert code != 0, output[-2000:]
    assert "_ps =" not in output and "_pct =" not in output


# ---- filter_hold ------------------------------------------------------------------
# The short filter's X held high sits 10% under VDD and held low 30% over VSS,
# the long filter's 20% and 25%.
def test_filter_hold_reads_both_rails(tmp_path):
    code, output = run_bench(tmp_path, "filter_hold.sp", "hold_mix.sp", "long_hold_mix.sp")
    assert code == 0, output[-2000:]
    high, low = figures(output, "short_droop_pct")
    assert abs(high - 10.0) < 0.01
    assert abs(low - 30.0) < 0.01
    high, low = figures(output, "long_droop_pct")
    assert abs(high - 20.0) < 0.01
    assert abs(low - 25.0) < 0.01
