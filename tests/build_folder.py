# =============================================================================
# build_folder.py : the build folder that the Python tests read
# =============================================================================
import os
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def build_dir():
    # A relative ZURAD_BUILD is looked up in the current folder first and then at
    # the repository root, so a run from the root and one from elsewhere agree.
    name = os.environ.get("ZURAD_BUILD", "build") or "build"
    path = Path(name)
    if path.is_absolute():
        return path
    here = Path.cwd() / path
    return (here if here.exists() else REPO / path).resolve()
