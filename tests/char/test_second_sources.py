# =============================================================================
# test_second_sources.py : characteriser against kit tables and supply energy
# =============================================================================
import subprocess
from pathlib import Path

import pytest

from liberty_reader import LibertyError, parse, power_tables, read_library, timing_table

REPO        = Path(__file__).resolve().parents[2]
VDD         = 1.2
TYP_LIBRARY = "zurad_typ_1p20V_25C.lib"

FASTEST  = 0.0186
LARGEST  = 0.3
SMALLEST = 0.001

DELAY_TOLERANCE  = 0.10
EDGE_SPLIT       = 0.20
ENERGY_TOLERANCE = 0.05


def load_energy(load_pf):
    return 0.5 * load_pf * VDD ** 2


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# ---- reference Liberty of kit cells --------------------------------------------
REFERENCE_LIBRARY = "zurad_kitref_typ_1p20V_25C.lib"
# the kit's six Liberty corners, each named as the kit's own file ends
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C"]
REFERENCE_CORNERS = [f"zurad_kitref_{corner}.lib" for corner in CORNERS]
KIT_OUTPUTS = {
    "sg13g2_and2_1":  "X",
    "sg13g2_nand2_1": "Y",
    "sg13g2_inv_1":   "Y",
}


def reference_library(build):
    return read_library(build / "ref" / "lib" / REFERENCE_LIBRARY)


def arc_delays(ours, kit, cell, transition, load):
    """cell_rise and cell_fall of the A arc at one grid point, as (ours, kit)."""
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        measured = timing_table(ours, cell, KIT_OUTPUTS[cell], "A", kind).at(transition, load)
        expected = timing_table(kit, cell, KIT_OUTPUTS[cell], "A", kind).at(transition, load)
        delays[kind] = (measured, expected)
    return delays


def check_delays(cell, delays):
    # A swapped edge only fails if the kit's own rise and fall are well apart.
    kit_rise, kit_fall = delays["cell_rise"][1], delays["cell_fall"][1]
    split = abs(kit_fall - kit_rise) / min(kit_rise, kit_fall)
    assert split > EDGE_SPLIT, f"{cell}: kit rise {kit_rise} ns and fall {kit_fall} ns are only {split:.1%} apart"
    for kind, (measured, expected) in delays.items():
        assert relative(measured, expected) <= DELAY_TOLERANCE, f"{cell} {kind}: {measured} ns, kit {expected} ns"


@pytest.mark.parametrize("cell", KIT_OUTPUTS)
def test_reference_delay_against_kit_liberty(cell, build, kit_liberty):
    """The A arc of each reference cell at 0.0186 ns and 0.3 pF is within 10% of the kit Liberty, rise and fall."""
    delays = arc_delays(reference_library(build), read_library(kit_liberty), cell, FASTEST, LARGEST)
    for kind, (measured, expected) in delays.items():
        print(f"{cell} {kind}: {measured:.5f} ns, kit {expected:.5f} ns, off by {relative(measured, expected):.1%}")
    check_delays(cell, delays)


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_nand2_delay_against_kit_liberty_at_every_corner(corner, build, pdk_root):
    """The kit NAND2's A arc at 0.0186 ns and 0.3 pF is within 10% of the kit's Liberty of the same corner, rise and fall."""
    kit = read_library(pdk_root / f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")
    ours = read_library(build / "ref" / "lib" / f"zurad_kitref_{corner}.lib")
    delays = arc_delays(ours, kit, "sg13g2_nand2_1", FASTEST, LARGEST)
    for kind, (measured, expected) in delays.items():
        print(f"{corner} {kind}: {measured:.5f} ns, kit {expected:.5f} ns, off by {relative(measured, expected):.1%}")
    check_delays("sg13g2_nand2_1", delays)


def test_reference_library_is_kept_apart(build):
    """The reference Liberty holds the three kit cells under its own name, and no shipped view holds one."""
    for name in REFERENCE_CORNERS:
        reference = read_library(build / "ref" / "lib" / name)
        assert reference.name == Path(name).stem
        assert sorted(cell.name for cell in reference.groups("cell")) == sorted(KIT_OUTPUTS)

    shipped = read_library(build / "lib" / TYP_LIBRARY)
    assert shipped.name != reference_library(build).name
    for folder in (build / "lib", build / "verilog", REPO / "lib", REPO / "verilog"):
        strays = [path.name for path in folder.iterdir() if "kitref" in path.name or "sg13g2" in path.name]
        assert not strays, f"{folder} holds {strays}"
    assert not [cell.name for cell in shipped.groups("cell") if cell.name.startswith("sg13g2")]


def test_kit_char_refuses_an_unknown_cell(tmp_path, zurad):
    """zurad char --kit refuses a kit cell whose function it does not know, before any run."""
    done = subprocess.run([str(zurad), "char", "--kit", "sg13g2_nor2_1", "--out", str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no function known for kit cell sg13g2_nor2_1" in done.stderr
    assert not (tmp_path / "ref").exists() and not (tmp_path / "runs").exists()


# ---- the delay check itself ---------------------------------------------------
KIT_RISE = 0.85
KIT_FALL = 1.25


def delays_off_by(rise_factor, fall_factor, kit_rise=KIT_RISE, kit_fall=KIT_FALL):
    return {"cell_rise": (kit_rise * rise_factor, kit_rise), "cell_fall": (kit_fall * fall_factor, kit_fall)}


@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_delay_check_passes_inside_the_tolerance(factor):
    """Delays 9.9% off the kit pass, on either side."""
    check_delays("sample", delays_off_by(factor, factor))


@pytest.mark.parametrize("rise_factor, fall_factor", [(1.101, 1.0), (0.899, 1.0), (1.0, 1.101), (1.0, 0.899)],
                         ids=["rise slow", "rise fast", "fall slow", "fall fast"])
def test_delay_check_fails_past_the_tolerance(rise_factor, fall_factor):
    """A rise or a fall 10.1% off the kit fails."""
    with pytest.raises(AssertionError):
        check_delays("sample", delays_off_by(rise_factor, fall_factor))


def test_delay_check_fails_on_swapped_edges():
    """Our rise given as fall and our fall as rise fails."""
    with pytest.raises(AssertionError):
        check_delays("sample", {"cell_rise": (KIT_FALL, KIT_RISE), "cell_fall": (KIT_RISE, KIT_FALL)})


@pytest.mark.parametrize("kit_rise, kit_fall", [(1.0, 1.19), (1.19, 1.0)], ids=["fall slower", "rise slower"])
def test_delay_check_fails_when_the_kit_edges_are_close(kit_rise, kit_fall):
    """Kit rise and fall 19% apart fail the guard, whichever is slower."""
    with pytest.raises(AssertionError):
        check_delays("sample", delays_off_by(1.0, 1.0, kit_rise, kit_fall))


@pytest.mark.parametrize("kit_rise, kit_fall", [(1.0, 1.21), (1.21, 1.0)], ids=["fall slower", "rise slower"])
def test_delay_check_passes_when_the_kit_edges_are_apart(kit_rise, kit_fall):
    """Kit rise and fall 21% apart pass the guard, whichever is slower."""
    check_delays("sample", delays_off_by(1.0, 1.0, kit_rise, kit_fall))


def test_delay_check_fails_without_the_reference_liberty(tmp_path):
    """A build folder without the reference Liberty raises rather than skipping."""
    with pytest.raises(LibertyError):
        reference_library(tmp_path)


# ---- D2RA energy of one A edge ------------------------------------------------
D2RA            = "zr_d2ra_andnand2_1"
EDGE_TRANSITION = 0.0966
EDGE_LOAD       = 0.0234
# A rises and B falls with C=1, D=0, so Y falls and Z rises.
OUTPUT_EDGES = {"Y": "fall_power", "Z": "rise_power"}

EDGE_START_NS  = 1.0
EDGE_WINDOW_NS = 5.0
STEP_PS        = 1


def d2ra_edge_deck(netlist):
    ramp = EDGE_TRANSITION / 0.6
    start, stop = EDGE_START_NS, EDGE_START_NS + EDGE_WINDOW_NS
    # ngspice finds no value at exactly the stop time, so the end state is read 10 ps earlier.
    end = stop - 0.01
    return f"""\
.include {netlist}
vhi   hi  0 {VDD}
vlo   lo  0 0
va    a   0 pwl(0 0    {start}n 0    {start + ramp}n {VDD})
vb    b   0 pwl(0 {VDD} {start}n {VDD} {start + ramp}n 0)
vdd   vdd 0 {VDD}
cy    y   0 {EDGE_LOAD}p
cz    z   0 {EDGE_LOAD}p
x1    a b hi lo y z vdd 0 {D2RA}
.tran {STEP_PS}p {stop}n 0 {STEP_PS}p
.meas tran charge    integ i(vdd) from={start}n to={stop}n
.meas tran i_before  find  i(vdd) at={start - 0.05}n
.meas tran y_after   find  v(y)   at={end}n
.meas tran z_after   find  v(z)   at={end}n"""


def test_d2ra_a_edge_energy_is_one_supply_integral(tmp_path, build, ngspice):
    """One A edge of the D2RA cell books its supply integral, less both load terms, within 5%."""
    library = read_library(build / "lib" / TYP_LIBRARY)
    cell = library.only("cell", D2RA)
    outputs = {pin.name for pin in cell.groups("pin") if pin.attributes.get("direction") == "output"}
    assert outputs == set(OUTPUT_EDGES)

    entries = []
    for pin, kind in OUTPUT_EDGES.items():
        for related in ("A", "B"):
            for table in power_tables(library, D2RA, pin, related, kind):
                entries.append((table.what, table.at(EDGE_TRANSITION, EDGE_LOAD)))
    assert entries, f"{D2RA} books no energy for the A edge"
    internal = sum(value for _, value in entries)
    loads = 2 * load_energy(EDGE_LOAD)

    # supply energy
    netlist = build / "extracted" / f"{D2RA}.spice"
    assert netlist.is_file(), f"{netlist} is missing"
    results = ngspice.run(tmp_path / "edge", f"{D2RA}: A rises, B falls, C=1, D=0", d2ra_edge_deck(netlist))
    missing = [name for name in ("charge", "i_before", "y_after", "z_after") if name not in results]
    assert not missing, f"ngspice left {missing} unread, see {tmp_path / 'edge' / 'run.log'}"
    assert results["y_after"] < 0.01 * VDD and results["z_after"] > 0.99 * VDD, "the outputs have not settled"

    # Leakage is read before the edge. After it the supply current carries a
    # tail of about 1.5 nA for tens of ns, which is no leakage and holds under
    # 0.1% of the event's charge.
    window = EDGE_WINDOW_NS * 1e-9
    leakage = -VDD * results["i_before"] * window
    measured = (-VDD * results["charge"] - leakage) * 1e12

    booked = internal + loads
    twice = 2 * internal + loads
    for what, value in entries:
        print(f"{what}: {value:.6f} pJ")
    print(f"load terms {loads:.6f} pJ, leakage {leakage * 1e12:.3e} pJ")
    print(f"supply {measured:.6f} pJ, booked {booked:.6f} pJ ({relative(booked, measured):.2%}), "
          f"booked twice {twice:.6f} pJ ({relative(twice, measured):.2%})")

    assert relative(booked, measured) <= ENERGY_TOLERANCE
    assert relative(twice, measured) > ENERGY_TOLERANCE, "a double booking would pass as well"


# ---- switching energy against C*V^2 -------------------------------------------
def test_nand2_switching_energy_is_half_cv2(build):
    """The zr_nand2_1 A energies rise by 1/2*C*V^2 of an added load and fall by as much."""
    library = read_library(build / "lib" / TYP_LIBRARY)
    expected = load_energy(LARGEST - SMALLEST)
    for kind, sign in (("rise_power", 1), ("fall_power", -1)):
        tables = power_tables(library, "zr_nand2_1", "Y", "A", kind)
        assert len(tables) == 1, f"zr_nand2_1 Y has {len(tables)} {kind} tables related to A"
        step = tables[0].at(FASTEST, LARGEST) - tables[0].at(FASTEST, SMALLEST)
        print(f"{kind}: {step:.6f} pJ, expected {sign * expected:.6f} pJ, "
              f"off by {relative(step, sign * expected):.2%}")
        assert relative(step, sign * expected) <= ENERGY_TOLERANCE


# ---- reader -------------------------------------------------------------------
SAMPLE = """\
library (sample) {
  time_unit : "1ns";
  cell (sample_nand2) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \\
            "0.02, 0.85", \\
            "0.10, 2.05" \\
          );
        }
      }
    }
  }
}
"""

GARBLES = {
    "truncated":     lambda text: text[:len(text) // 2],
    "stray line":    lambda text: text.replace("    pin (Y) {", "    pin (Y) {\n    not liberty at all"),
    "short row":     lambda text: text.replace('"0.10, 2.05"', '"0.10"'),
    "missing row":   lambda text: text.replace('"0.02, 0.85", \\\n', ""),
    "bad number":    lambda text: text.replace("0.85", "0.8.5"),
    "extra brace":   lambda text: text + "}\n",
    "no values":     lambda text: text.replace("values", "numbers"),
}


def sample_delay(text, transition=0.0186, load=0.3):
    return timing_table(parse(text), "sample_nand2", "Y", "A", "cell_rise").at(transition, load)


def test_reader_reads_the_sample():
    """The sample Liberty that the reader cases garble reads back its corner value."""
    assert sample_delay(SAMPLE) == 0.85


def test_reader_refuses_a_missing_file(tmp_path):
    """A Liberty file that does not exist raises."""
    with pytest.raises(LibertyError):
        read_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_reader_refuses_a_garbled_file(garble):
    """A garbled Liberty file raises rather than giving a value."""
    with pytest.raises(LibertyError):
        sample_delay(GARBLES[garble](SAMPLE))


@pytest.mark.parametrize("transition, load", [(0.05, 0.3), (0.0186, 0.2), (0.3, 0.0186)],
                         ids=["transition", "load", "swapped axes"])
def test_reader_refuses_a_point_off_the_grid(transition, load):
    """A lookup that is not on the table's grid raises and never interpolates."""
    with pytest.raises(LibertyError):
        sample_delay(SAMPLE, transition, load)


def test_reader_refuses_an_absent_arc():
    """An arc that the file does not hold raises."""
    with pytest.raises(LibertyError):
        timing_table(parse(SAMPLE), "sample_nand2", "Y", "B", "cell_rise")
