# =============================================================================
# lef_reader.py : macro sizes from a LEF file
# =============================================================================
import re


def lef_size(path, macro):
    """Area in um2 of MACRO's SIZE in the LEF file at path."""
    text = path.read_text()
    found = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}$", text, re.MULTILINE | re.DOTALL)
    assert found, f"{path}: no MACRO {macro}"
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.MULTILINE)
    assert size, f"{path}: MACRO {macro} has no SIZE"
    return float(size.group(1)) * float(size.group(2))
