"""Write the views of every swept cell and the SPICE of the sampler's blocks: python -m odegen.build [OUT]."""

import sys
from pathlib import Path

from odegen.blocks.switches import probes
from odegen.sweep import BLOCKS, CELLS, NETWORK


def main(argv):
    out = argv[1] if len(argv) > 1 else "build"
    for cell in CELLS:
        cell.emit(out)
        print(f"built {cell.name}")

    # blocks: SPICE only until they are laid out
    for block in BLOCKS:
        block.emit(out)
        print(f"built {block.name}")
    saves = Path(out) / "benches" / "network_saves.sp"
    saves.parent.mkdir(parents=True, exist_ok=True)
    saves.write_text("* saved by the network bench, written by odegen.build\n" + "\n".join(probes(NETWORK)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
