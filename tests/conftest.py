"""Shared test setup"""

import sys
from pathlib import Path

# Import the package from this checkout, since it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def bench_environment(folder, header, cells, runs=None):
    """The settings that signoff gives a command bench, with the header and cells written into folder."""
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return {
        "SIGNOFF_CORNER": "tt_025C_1v80",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(runs or folder),
        "SIGNOFF_SEED": "",
    }
