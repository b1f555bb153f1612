"""Write the SPICE, GDS and LEF views of every swept cell, and the SPICE of every block: python -m odegen.build [OUT]."""

import sys
from pathlib import Path

from odegen.blocks.switches import probes
from odegen.sweep import BLOCKS, CELLS, NETWORK


def main(argv):
    out = argv[1] if len(argv) > 1 else "build"
    for cell in CELLS:
        cell.emit(out)
        print(f"built {cell.name}")

    # blocks at schematic level: SPICE and the benches' probe lists
    for block in BLOCKS:
        block.emit(out)
        print(f"built {block.name}")
    saves = Path(out) / "benches" / "network_saves.sp"
    saves.parent.mkdir(parents=True, exist_ok=True)
    saves.write_text("* saved by the network bench, written by odegen.build\n" + "\n".join(probes(NETWORK)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
