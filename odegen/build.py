"""Write the SPICE, GDS and LEF views of every swept cell, and the SPICE of every block: python -m odegen.build [OUT]."""

import json
import sys
from pathlib import Path

from odegen.blocks.clocks import bench_saves, switch_groups
from odegen.sweep import BLOCKS, CELLS, CLOCKS, NETWORK, OTA_CLOCK_LOAD

# where each bench places the network, the clock generator and the OTA's clock switches
BENCH_PATHS = {
    "network": dict(network="xdut", generator="xclk", load="xota"),
    "clocks": dict(network="xnet", generator="xdut", load="xota"),
}


def main(argv):
    out = argv[1] if len(argv) > 1 else "build"
    for cell in CELLS:
        cell.emit(out)
        print(f"built {cell.name}")

    # blocks at schematic level: SPICE and the benches' probe lists
    for block in BLOCKS:
        block.emit(out)
        print(f"built {block.name}")

    # what each clocked bench saves, and its switches by phase for analysis.clocks
    folder = Path(out) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for bench, paths in BENCH_PATHS.items():
        lines = bench_saves(NETWORK, CLOCKS, OTA_CLOCK_LOAD, paths)
        (folder / f"{bench}_saves.sp").write_text(f"* saved by the {bench} bench, written by odegen.build\n"
                                                  + "\n".join(lines) + "\n")
        groups = switch_groups(NETWORK, OTA_CLOCK_LOAD, paths["network"], paths["load"])
        (folder / f"{bench}_switches.json").write_text(json.dumps(groups, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
