#!/usr/bin/env python3
# =============================================================================
# liberty_diff.py : two Liberty files compared table by table
# =============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import LibertyError, Table, read_library  # noqa: E402

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


class Difference:
    """One figure of both files, and how far apart they are."""

    def __init__(self, kind, where, reference, value, percent, floor):
        self.kind = kind
        self.where = where
        self.reference = reference
        self.value = value
        self.gap = abs(value - reference)
        self.relative = self.gap / abs(reference) if reference else (0.0 if value == reference else float("inf"))
        self.allowed = max(percent / 100 * abs(reference), floor)

    @property
    def fails(self):
        return self.gap > self.allowed

    def line(self):
        unit = "ns" if self.kind in ("delay", "transition") else ("pF" if self.kind == "capacitance" else "pJ")
        return (f"{self.kind:<12} {self.where}: {self.value:.6g} against {self.reference:.6g} {unit}, "
                f"{self.relative:.2%} ({self.gap:.3g} {unit})")


# ---- walking both files ------------------------------------------------------------
def keyed(groups, key, what):
    found = {}
    for group in groups:
        name = key(group)
        if name in found:
            raise LibertyError(f"{what}: {name} is given twice")
        found[name] = group
    return found


def same_keys(reference, other, what):
    missing = sorted(set(reference) ^ set(other))
    if missing:
        raise LibertyError(f"{what}: {', '.join(missing)} lies in one file only")


def table_points(reference, other, what):
    ours = Table(reference, what)
    theirs = Table(other, what)
    if ours.index_1 != theirs.index_1 or ours.index_2 != theirs.index_2:
        raise LibertyError(f"{what}: the index grids differ")
    for row, (expected_row, found_row) in enumerate(zip(ours.values, theirs.values)):
        for column, (expected, found) in enumerate(zip(expected_row, found_row)):
            yield f"{what} at {ours.index_1[row]} ns, {ours.index_2[column]} pF", expected, found


def compare(reference_path, other_path, percent, floor_ns):
    reference = read_library(reference_path)
    other = read_library(other_path)
    cells_ref = keyed(reference.groups("cell"), lambda group: group.name, "cells")
    cells_other = keyed(other.groups("cell"), lambda group: group.name, "cells")
    same_keys(cells_ref, cells_other, "cells")

    differences = []
    for cell_name, cell in cells_ref.items():
        pins_ref = keyed(cell.groups("pin"), lambda group: group.name, cell_name)
        pins_other = keyed(cells_other[cell_name].groups("pin"), lambda group: group.name, cell_name)
        same_keys(pins_ref, pins_other, f"{cell_name} pins")
        for pin_name, pin in pins_ref.items():
            twin = pins_other[pin_name]
            where = f"{cell_name} {pin_name}"
            for attribute in CAPACITANCES:
                if (attribute in pin.attributes) != (attribute in twin.attributes):
                    raise LibertyError(f"{where}: {attribute} lies in one file only")
                if attribute in pin.attributes:
                    differences.append(Difference("capacitance", f"{where} {attribute}", float(pin.attributes[attribute]),
                                                  float(twin.attributes[attribute]), percent, 0.0))

            for kind, names, label, floor in (("timing", TIME_TABLES, None, floor_ns),
                                              ("internal_power", POWER_TABLES, "energy", 0.0)):
                arcs_ref = keyed(pin.groups(kind), lambda group: group.attributes.get("related_pin", ""), f"{where} {kind}")
                arcs_other = keyed(twin.groups(kind), lambda group: group.attributes.get("related_pin", ""), f"{where} {kind}")
                same_keys(arcs_ref, arcs_other, f"{where} {kind}")
                for related, arc in arcs_ref.items():
                    for table in names:
                        mine = arc.groups(table)
                        theirs = arcs_other[related].groups(table)
                        if len(mine) != len(theirs) or len(mine) > 1:
                            raise LibertyError(f"{where} from {related}: {table} differs in count")
                        if not mine:
                            continue
                        figure = label or ("delay" if table.startswith("cell_") else "transition")
                        for point, expected, found in table_points(mine[0], theirs[0], f"{where} from {related} {table}"):
                            differences.append(Difference(figure, point, expected, found, percent, floor))
    if not differences:
        raise LibertyError(f"{reference_path}: no figure to compare")
    return differences


# ---- report ---------------------------------------------------------------------------
def report(differences):
    lines = []
    for kind in ("delay", "transition", "capacitance", "energy"):
        of_kind = [difference for difference in differences if difference.kind == kind]
        if not of_kind:
            continue
        largest = max(of_kind, key=lambda difference: (difference.gap / difference.allowed, difference.relative))
        lines.append(f"largest {largest.line()}")
        # an energy near zero can miss 2% by a few aJ, so its largest gap is given too
        if kind == "energy":
            widest = max(of_kind, key=lambda difference: difference.gap)
            lines.append(f"widest  {widest.line()}")
    failing = [difference for difference in differences if difference.fails]
    lines.extend(f"outside  {difference.line()}" for difference in failing)
    lines.append(f"{len(differences)} figures compared, {len(failing)} outside the tolerance")
    return lines, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the figures of two Liberty files")
    parser.add_argument("reference")
    parser.add_argument("other")
    parser.add_argument("--percent", type=float, default=2.0, help="relative tolerance (default 2)")
    parser.add_argument("--ps", type=float, default=2.0, help="absolute tolerance of delays and transitions (default 2)")
    arguments = parser.parse_args(argv)
    try:
        differences = compare(arguments.reference, arguments.other, arguments.percent, arguments.ps * 1e-3)
    except LibertyError as error:
        print(f"liberty_diff: {error}", file=sys.stderr)
        return 1
    lines, failing = report(differences)
    print("\n".join(lines))
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
