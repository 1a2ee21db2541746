#!/usr/bin/env python3
# =============================================================================
# char_bench.py : characterisation cost, fixed against adaptive steps
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_diff import compare, report  # noqa: E402
from liberty_reader import LibertyError  # noqa: E402

SUMMARY = re.compile(r"^zurad char: (?P<runs>\d+) ngspice runs on (?P<workers>\d+) workers in (?P<wall>[0-9.]+) s, "
                     r"(?P<cpu>[0-9.]+) ngspice CPU s, (?P<stepping>fixed|adaptive) steps, (?P<cores>\d+) cores$")


class BenchError(Exception):
    pass


def summary(log, stepping):
    path = Path(log)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = [SUMMARY.match(line) for line in path.read_text().splitlines() if line.startswith("zurad char: ")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"{path}: no single readable 'zurad char:' summary line")
    figures = found[0].groupdict()
    if figures["stepping"] != stepping:
        raise BenchError(f"{path}: a run with {figures['stepping']} steps, not {stepping}")
    if float(figures["cpu"]) <= 0:
        raise BenchError(f"{path}: no CPU time was counted")
    return figures


def libraries(folder):
    found = sorted(Path(folder).glob("lib/*.lib")) + sorted(Path(folder).glob("ref/lib/*.lib"))
    if not found:
        raise BenchError(f"{folder}: no Liberty under lib/ or ref/lib/")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice CPU seconds of one corner, fixed against adaptive steps")
    parser.add_argument("fixed", help="out folder of zurad char --stepping fixed, holding char.txt")
    parser.add_argument("adaptive", help="out folder of zurad char, holding char.txt")
    arguments = parser.parse_args(argv)
    try:
        fixed = summary(Path(arguments.fixed) / "char.txt", "fixed")
        adaptive = summary(Path(arguments.adaptive) / "char.txt", "adaptive")
        if fixed["runs"] == "0" or adaptive["runs"] == "0":
            raise BenchError("a run without decks")
        ratio = float(fixed["cpu"]) / float(adaptive["cpu"])
        print(f"{'steps':<10} {'runs':>5} {'workers':>8} {'wall s':>8} {'CPU s':>9}")
        for name, figures in (("fixed", fixed), ("adaptive", adaptive)):
            print(f"{name:<10} {figures['runs']:>5} {figures['workers']:>8} {float(figures['wall']):>8.1f} "
                  f"{float(figures['cpu']):>9.1f}")
        print(f"ratio {ratio:.2f}, on {adaptive['cores']} cores")

        # each Liberty of the adaptive run against its fixed-step twin
        for path in libraries(arguments.fixed):
            twin = Path(arguments.adaptive) / path.relative_to(arguments.fixed)
            lines, _ = report(compare(path, twin, 2.0, 2e-3))
            print(f"{path.name}, adaptive against fixed (2% or 2 ps):")
            print("\n".join(f"  {line}" for line in lines if not line.startswith("outside")))
    except (BenchError, LibertyError) as error:
        print(f"char_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
