# =============================================================================
# test_liberty_diff.py : Liberty comparison and the characterisation benchmark
# =============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from char_bench import BenchError, summary  # noqa: E402
from liberty_diff import compare, report  # noqa: E402
from liberty_reader import LibertyError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet" / "zr_case_typ.lib"
GARBLED = ROOT / "tests" / "cases" / "datasheet" / "zr_case_slow_garbled.lib"
MISSING_CELL = ROOT / "tests" / "cases" / "datasheet" / "zr_case_slow_missing_cell.lib"


def with_value(tmp_path, old, new, name="other.lib"):
    """A copy of the case Liberty with its first line holding old changed to new."""
    text = CASE.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def outside(differences):
    return [difference for difference in differences if difference.fails]


# ---- tolerance --------------------------------------------------------------------
def test_identical_files_agree():
    differences = compare(CASE, CASE, 2.0, 2e-3)
    assert differences and not outside(differences)
    kinds = {difference.kind for difference in differences}
    assert kinds == {"delay", "capacitance", "energy"}


@pytest.mark.parametrize("value, fails", [("0.2039", False), ("0.2041", True), ("0.1961", False), ("0.1959", True)])
def test_a_long_delay_at_two_percent(tmp_path, value, fails):
    """0.2 ns: 2% (4 ps) is the wider bound, so 1.95% passes and 2.05% fails, on either side."""
    other = with_value(tmp_path, 'values ("0.1, 0.1", "0.2, 0.1")', f'values ("0.1, 0.1", "{value}, 0.1")')
    assert bool(outside(compare(CASE, other, 2.0, 2e-3))) == fails


@pytest.mark.parametrize("value, fails", [("0.1019", False), ("0.1021", True), ("0.0981", False), ("0.0979", True)])
def test_a_short_delay_at_two_picoseconds(tmp_path, value, fails):
    """0.1 ns: 2 ps is the wider bound, so 1.9 ps passes and 2.1 ps fails, on either side."""
    other = with_value(tmp_path, 'values ("0.1, 0.1", "0.2, 0.1")', f'values ("{value}, 0.1", "0.2, 0.1")')
    assert bool(outside(compare(CASE, other, 2.0, 2e-3))) == fails


@pytest.mark.parametrize("value, fails", [("0.004079", False), ("0.004081", True)])
def test_a_capacitance_at_two_percent(tmp_path, value, fails):
    other = with_value(tmp_path, "capacitance : 0.004;", f"capacitance : {value};")
    assert bool(outside(compare(CASE, other, 2.0, 2e-3))) == fails


@pytest.mark.parametrize("value, fails", [("0.00306", False), ("0.003061", True)])
def test_an_energy_at_two_percent_with_no_picosecond_floor(tmp_path, value, fails):
    other = with_value(tmp_path, 'values ("0.001, 0.001", "0.003, 0.001")', f'values ("0.001, 0.001", "{value}, 0.001")')
    assert bool(outside(compare(CASE, other, 2.0, 2e-3))) == fails


# ---- the largest difference, in both orders --------------------------------------
@pytest.mark.parametrize("first, second, largest", [("0.2030", "0.1010", "0.2030"), ("0.2010", "0.1015", "0.1015")])
def test_the_largest_delay_difference_is_named(tmp_path, first, second, largest):
    """Two delays inside their bounds by unequal shares (3 of 4 ps against 1 of 2 ps), in both orders."""
    other = with_value(tmp_path, 'values ("0.1, 0.1", "0.2, 0.1")', f'values ("{second}, 0.1", "{first}, 0.1")')
    lines, failing = report(compare(CASE, other, 2.0, 2e-3))
    named = [line for line in lines if line.startswith("largest delay")]
    assert len(named) == 1 and f": {float(largest):.6g} against" in named[0], lines
    assert not failing


# ---- refusals ---------------------------------------------------------------------
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        compare(CASE, tmp_path / "none.lib", 2.0, 2e-3)


def test_a_garbled_table_fails():
    with pytest.raises(LibertyError):
        compare(CASE, GARBLED, 2.0, 2e-3)


def test_a_missing_cell_fails():
    with pytest.raises(LibertyError, match="lies in one file only"):
        compare(CASE, MISSING_CELL, 2.0, 2e-3)


def test_a_missing_table_fails(tmp_path):
    text = CASE.read_text()
    start = text.index("        cell_fall (delay_2x2) {")
    end = text.index("        }\n", start) + len("        }\n")
    other = tmp_path / "other.lib"
    other.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="cell_fall differs in count"):
        compare(CASE, other, 2.0, 2e-3)


def test_the_command_exits_one_outside_the_tolerance(tmp_path):
    other = with_value(tmp_path, "capacitance : 0.004;", "capacitance : 0.005;")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "liberty_diff.py"), str(CASE), str(other)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "outside  capacitance  zr_case_first_1 A capacitance" in done.stdout


# ---- benchmark summary lines --------------------------------------------------------
LINE = "zurad char: 72 ngspice runs on 6 workers in 40.5 s, 190.25 ngspice CPU s, adaptive steps, 8 cores\n"


def test_a_summary_line_is_read(tmp_path):
    log = tmp_path / "char.txt"
    log.write_text("wrote build/lib/x.lib\n" + LINE)
    figures = summary(log, "adaptive")
    assert figures["cpu"] == "190.25" and figures["runs"] == "72" and figures["cores"] == "8"


@pytest.mark.parametrize("text, message", [
    ("", "no single readable"),
    (LINE.replace("190.25", "19O.25"), "no single readable"),
    (LINE + LINE, "no single readable"),
    (LINE.replace("190.25", "0"), "no CPU time"),
    (LINE.replace("adaptive steps", "fixed steps"), "not adaptive"),
])
def test_a_missing_or_garbled_summary_fails(tmp_path, text, message):
    log = tmp_path / "char.txt"
    log.write_text(text)
    with pytest.raises(BenchError, match=message):
        summary(log, "adaptive")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no such log"):
        summary(tmp_path / "char.txt", "fixed")


def test_the_ratio_is_fixed_over_adaptive(tmp_path):
    """400 CPU s with fixed steps and 80 with adaptive ones is a ratio of 5.00."""
    for name, stepping, cpu in (("fixed", "fixed", "400"), ("adaptive", "adaptive", "80")):
        folder = tmp_path / name
        (folder / "lib").mkdir(parents=True)
        shutil.copy(CASE, folder / "lib" / "zr_case_typ.lib")
        (folder / "char.txt").write_text(LINE.replace("190.25", cpu).replace("adaptive steps", f"{stepping} steps"))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "char_bench.py"), str(tmp_path / "fixed"),
                           str(tmp_path / "adaptive")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^ratio 5\.00, on 8 cores$", done.stdout, re.MULTILINE), done.stdout


@pytest.mark.parametrize("first, second, widest", [("0.00302", "0.000999", "0.00302"), ("0.00301", "0.00098", "0.00098")])
def test_the_widest_energy_gap_is_named(tmp_path, first, second, widest):
    """Two energies off by unequal absolute gaps (20 against 1 aJ, and 10 against 20 aJ), in both orders."""
    text = CASE.read_text()
    text = text.replace('values ("0.001, 0.001", "0.003, 0.001")', f'values ("0.001, 0.001", "{first}, 0.001")', 1)
    text = text.replace('values ("0.001, 0.001", "0.001, 0.001")', f'values ("{second}, 0.001", "0.001, 0.001")', 1)
    other = tmp_path / "other.lib"
    other.write_text(text)
    lines, _ = report(compare(CASE, other, 2.0, 2e-3))
    named = [line for line in lines if line.startswith("widest  energy")]
    assert len(named) == 1 and f": {float(widest):.6g} against" in named[0], lines
