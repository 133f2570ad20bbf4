"""Build the layouts and views of the cells"""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

from . import lef

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["wb_tap_1", "wb_fill_1", "wb_fill_2", "wb_fill_4", "wb_fill_8", "wb_tiehi_1", "wb_tielo_1", "wb_inv_1",
         "wb_inv_2", "wb_inv_4", "wb_buf_1", "wb_buf_4", "wb_pulsegen_1", "wb_pulselatch_1", "wb_detff_1",
         "wb_launch_1", "wb_racestage_1", "wb_pufbit_1"]
KIT_TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"


def load(name, folder=ROOT / "cells"):
    path = folder / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"no drawing for {name} at {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gds(names, out):
    for name in names:
        print(f"draw {name}", flush=True)
        load(name).draw().write(out / "gds")


def views(names, out):
    print("write tech LEF", flush=True)
    lef.write_tech_lef(KIT_TECH_LEF, out / "views/lef/wb_tech.lef")
    for name in names:
        print(f"abstract {name}", flush=True)
        lef.write_abstract(out / "gds" / f"{name}.gds", ROOT / "cells" / f"{name}.v", name, out / "views/lef" / f"{name}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wanderbits.build")
    parser.add_argument("step", choices=["gds", "views", "all"])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.step in ("gds", "all"):
        gds(args.cells, out)
    if args.step in ("views", "all"):
        views(args.cells, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
