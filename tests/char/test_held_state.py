# =============================================================================
# test_held_state.py : D2RA arc timed from a held input state
# =============================================================================
from pathlib import Path

import pytest

from conftest import spec_corners
from liberty_reader import read_library, timing_table

REPO       = Path(__file__).resolve().parents[2]
D2RA       = "zr_d2ra_andnand2_1"
TRANSITION = 0.0186   # ns, 20% to 80%
LOAD       = 0.001    # pF on Y and on Z
SHARE      = 0.05
FLOOR_NS   = 0.002

START_NS = 0.5
STOP_NS  = 2.0
STEP_PS  = 0.5


def within_limit(measured_ns, booked_ns):
    """Whether a delay agrees with its Liberty entry within 5% or 2 ps, the larger."""
    return abs(measured_ns - booked_ns) <= max(SHARE * booked_ns, FLOOR_NS)


# ---- deck -----------------------------------------------------------------------
# A=1 and B=0 are held, C falls while D rises, so Y rises and Z falls. The
# analysis starts from the operating point of A=1, B=0, C=1, D=0, which is
# where the cell sits after that input has been held.
def held_state_deck(netlist, vdd):
    ramp = TRANSITION / 0.6
    start, end = START_NS, START_NS + ramp
    return f"""\
.include {netlist}
va    a   0 {vdd}
vb    b   0 0
vc    c   0 pwl(0 {vdd} {start}n {vdd} {end}n 0)
vd    d   0 pwl(0 0     {start}n 0     {end}n {vdd})
vdd   vdd 0 {vdd}
cy    y   0 {LOAD}p
cz    z   0 {LOAD}p
x1    a b c d y z vdd 0 {D2RA}
.tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p
.meas tran delay   trig v(c) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.meas tran y_start find v(y) at={start / 2}n
.meas tran z_start find v(z) at={start / 2}n
.meas tran y_end   find v(y) at={STOP_NS - 0.01}n
.meas tran z_end   find v(z) at={STOP_NS - 0.01}n"""


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_c_to_y_rise_from_the_held_state(tmp_path, build, ngspice, corner):
    """The C to Y rise from the held state A=1 B=0 C=1 D=0 agrees with the committed Liberty."""
    spec = spec_corners()[corner]
    vdd = spec["vdd"]
    library = read_library(REPO / spec["lib"][0])
    booked = timing_table(library, D2RA, "Y", "C", "cell_rise").at(TRANSITION, LOAD)

    netlist = build / "extracted" / f"{D2RA}.spice"
    assert netlist.is_file(), f"{netlist} is missing"
    folder = tmp_path / corner
    results = ngspice.run(folder, f"{D2RA}: C falls, D rises from the held state at {corner}",
                          held_state_deck(netlist, vdd), corner)
    missing = [name for name in ("delay", "y_start", "z_start", "y_end", "z_end") if name not in results]
    assert not missing, f"ngspice left {missing} unread, see {folder / 'run.log'}"
    assert results["y_start"] < 0.1 * vdd and results["z_start"] > 0.9 * vdd, "the cell did not start in Y=0 Z=1"
    assert results["y_end"] > 0.9 * vdd and results["z_end"] < 0.1 * vdd, "the outputs did not switch"

    measured = results["delay"] * 1e9
    print(f"{corner}: held state {measured * 1e3:.2f} ps, Liberty {booked * 1e3:.2f} ps, "
          f"error {(booked - measured) / measured:+.1%}")
    assert within_limit(measured, booked), \
        f"{corner}: Liberty C to Y cell_rise {booked * 1e3:.2f} ps against {measured * 1e3:.2f} ps from the held state"


# ---- limit ------------------------------------------------------------------------
@pytest.mark.parametrize("measured, booked, inside", [
    (0.1000, 0.0951, False),   # 5% of a large entry, just past, Liberty fast
    (0.1000, 0.1054, False),   # and Liberty slow
    (0.1000, 0.0953, True),
    (0.1000, 0.1049, True),
    (0.0300, 0.0279, False),   # 2 ps of a small entry, just past, both ways
    (0.0300, 0.0321, False),
    (0.0300, 0.0281, True),
    (0.0300, 0.0319, True),
], ids=["share fast", "share slow", "share inside fast", "share inside slow",
        "floor fast", "floor slow", "floor inside fast", "floor inside slow"])
def test_limit_is_five_percent_or_two_picoseconds(measured, booked, inside):
    """The limit is 5% of the Liberty entry or 2 ps, whichever is larger, on either side."""
    assert within_limit(measured, booked) == inside


def test_held_state_needs_the_extracted_netlist(tmp_path, ngspice):
    """A deck on a netlist that does not exist makes ngspice fail, and the test with it."""
    with pytest.raises(AssertionError):
        ngspice.run(tmp_path / "absent", "no netlist", held_state_deck(tmp_path / "absent.spice", 1.2))
