"""Write the SPICE, GDS and LEF views of every swept cell, and the SPICE of every block: python -m odegen.build [OUT]."""

import sys

from odegen.blocks.ota import Ota
from odegen.sweep import CELLS

# blocks at schematic level: SPICE and the benches' probe lists
BLOCKS = [Ota()]


def main(argv):
    out = argv[1] if len(argv) > 1 else "build"
    for cell in CELLS:
        cell.emit(out)
        print(f"built {cell.name}")
    for block in BLOCKS:
        block.emit(out)
        print(f"built {block.name}")


if __name__ == "__main__":
    main(sys.argv)
