# odegen-sampler

odegen-sampler is a set of analog blocks for SKY130 and the Python library that draws them. The central block will be a fully differential flip-around sample-and-hold with charge-exchanging compensation (CEC), after the sample-and-hold paper (section 3), followed by a source-degenerated CTLE, a CML driver and a bang-bang phase detector.

Every block is drawn from our own primitives in `odegen`. A primitive is a frozen dataclass that checks its parameters against the kit's rules when it is made, and `emit()` writes its SPICE subcircuit, GDS cell and LEF abstract from the same object, so the three views cannot disagree.

| Primitive | What it draws | Pins |
|---|---|---|
| `Mosfet` | one device as rows of fingers, dummies at both ends of each row, a tap ring for the body | D, G, S on met3, B on the met1 ring |
| `DiffPair` | two matched devices A and B in common centroid (ABBA, or ABBA over BAAB), sharing the source | DA, GA, S, GB, DB on met3, B on the met1 ring |
| `CascodeMirror` | a low-voltage cascoded mirror, 1:1 to 1:4, units in a centred palindrome | IN, OUT, VB, S on met3, B on the met1 ring |
| `MimArray` | cap_mim_m3_1 units in up to four common-centroid groups with a dummy ring | each group's top and bottom plate, and DUM, on met3 |
| `XhighPoString` | res_xhigh_po segments in series with dummies at both ends and a tap ring | P, N on met2, B on the met1 ring |
| `PnpArray` | nine pnp_05v5 units of one kit size in 3 x 3 in one n-well, the centre unit one device and the eight around it the other | E1, E2 on met3, B and C on met1 rings |
| `GuardRing` | any of the cells above in closed tap rings, in deep n-well (VPW, VNW and VSUB rings) or not (VSUB, and VNW around an n-well cell), the cell's body tied to the ring that holds it | the cell's own pins, and each ring on met1 |
| `ShieldedRoute` | a signal wire along a Manhattan path on met1 to met4 between two shield wires, over a plane (and optionally under one), stitched by cuts | the signal's two ends on its layer, the shield net |

Any value that the kit or the library does not allow raises `DesignError` before anything is drawn. Every cell's outline (the prBoundary of its GDS and the size of its LEF) keeps each layer half its spacing inside, and a deep n-well 4.5 um, so any two cells placed outline to outline are clean. `Abutment` places cells that way, and the sweep holds two cells of every kind side by side and stacked for sign-off's DRC. The Primitives document describes the layouts and their measured figures, with a labelled picture of one cell of each kind.

The sampler's blocks are built from the primitives through a small block base that checks each netlist. Three exist so far, at schematic level only: the two-stage OTA `odegen.blocks.ota.Ota` (doc/ota.md), the switches of the sampling network in `odegen.blocks.switches` (doc/switches.md), and the non-overlapping clock generator `odegen.blocks.clocks.ClockGenerator` with its logic gates (doc/clocks.md).

The sample-and-hold's sizes come from analysis first. doc/cec_analysis.md derives the compensated transfer of the CEC network with lcapy, checks it against ngspice, and reports the sampling-network study that chose Cs = 2 pF, k = 1 and a 2 um sampling switch.

## Set-up and use

On a fresh machine with the kit under `PDK_ROOT` and the EDA tools on `PATH`:

    make          # builds the SPICE, GDS and LEF of every cell in the sweep (build/)
    make check    # unit tests, then sign-off of the primitive sweep and of the sampler

`make` creates a Python environment in `.venv` from the pinned `requirements.txt` (klayout for geometry, lcapy, numpy and matplotlib for the analysis, pytest), and then installs the library into it in editable mode (`pip install -e .`, from `pyproject.toml`). So `.venv/bin/python` imports `odegen` from any folder without `PYTHONPATH`, and a change to the sources takes effect at once. The analysis scripts in `analysis/` and the benches' scripts in `benches/` are not installed, and are run with `-m` from the project's root. `.ci/run` installs what is missing and calls `make check`.

### A first cell

This example draws the reference pair in deep n-well rings, writes its views into `out/` under the current folder, and draws its picture with the net name at every pin and a legend of the layers. Run it with `.venv/bin/python` from any folder (a unit test runs exactly this code in an empty folder).

```python
from odegen import DiffPair, GuardRing
from odegen.picture import draw

# two nfets of eight 4 um by 1 um fingers in common centroid, in deep n-well rings
pair = DiffPair("nfet_01v8", 4.0, 1.0, 8, rows=2)
cell = GuardRing(pair)
spice, gds, lef, rings = cell.emit("out")
draw(gds, f"out/{cell.name}.png", 1200, labels=True, legend=True)
print(cell.name, *cell.ports)
```

It prints the cell's name and its pins:

```text
guard_dnw_w0p5_pair_nfet_01v8_w4_l1_f8_d1_r2 DA GA S GB DB VNW VPW VSUB
```

`out/` then holds the cell's SPICE, GDS and LEF in `spice/`, `gds/` and `lef/`, its ring list for the rings check in `rings/`, and the picture. A value that the kit or the library does not allow raises `DesignError` when the object is made, before anything is drawn. For example `DiffPair("nfet_01v8", 4.0, 1.0, 6)` is refused, because one row of a pair holds its fingers in groups of four.

### Make targets

Every target first makes what it needs, so `make rings` builds the views before it checks them. `make check` runs the build, `make rings`, `make shields`, `make test` and `make cec-check`, then signs off both configurations (see Sign-off) and prints the open items. The times below are the wall times of `make TARGET` on this machine (8 cores, the run held to two of them with `taskset -c 0,1`) on 2026-12-23, with `.venv` in place. The targets that need the build rebuild every cell first, which is about 4 s of their time.

| Target | What it does | Run time |
|---|---|---|
| `make`, `make build` | creates `.venv` if it is missing or older than `requirements.txt` and installs the library into it, then writes the views of every swept cell, the ring and route lists and the blocks' SPICE into `build/` | 4 s, and 39 s in a fresh clone with an empty HOME, which fetches the packages from PyPI |
| `make lef` | builds, then copies the built LEFs over the committed ones in `lef/`, after a layout change | 4 s |
| `make rings` | checks that every guard ring is one closed loop with contacts all along each side, round a deep n-well it overlaps by the kit's rules | 4 s |
| `make shields` | checks that every shielded route is whole over its plane, its signal joined to no shield or plane, and each end label on its own wire | 4 s |
| `make test` | the unit tests | 36 s |
| `make cec-check` | the CEC transfer against ngspice AC on ideal elements | 2 s |
| `make picture` | redraws the guard-ring picture of the Primitives document | 4 s |
| `make pictures` | draws one labelled picture of a small swept cell of each primitive kind into `doc/pictures/` | 5 s |
| `make study` | runs the sampling-network study with the kit's switches and redraws its plots and the CEC plots | about 6 min on 5 cores (CEC sampling network, section Sampling-network study), not measured here |
| `make crossing-switches` | on-resistance of the switches at the slow and cold crossing (ss, -40 C, 1.62 V), outside CI | 14 s |
| `make crossing-clocks` | the clock generator at the slow and cold crossing and at fast and hot with low supply (ff, 125 C, 1.62 V), outside CI | 60 s |
| `make ota-noise` | hold-phase noise of the OTA by device group, from the ota bench's own decks at tt and ss_hot | 49 s |
| `make check` | the build, both layout checks, the unit tests and the CEC check, then `signoff run` on both configurations, and the open items | 7 min 55 s on all 8 cores, from a clean clone with an empty HOME (`.ci/run`, 2026-12-23, before the measurement tests of the same day) |
| `make clean` | removes `build/` | under 0.1 s |

## Sign-off

The project needs the machine's `signoff` command. It runs the kit's DRC decks, Magic extraction with netgen LVS, the LEF checks and our benches on the extracted netlists, and compares the project with the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which `make check` prints after the run.

| Configuration | What it judges |
|---|---|
| `signoff/primitives.toml` | every swept primitive cell and the abutment cells (drc, lvs, pex, lef, committed LEFs against rebuilt ones), the `pair`, `mirror` and `pnp` benches, the two mirror faults, and the ring and shield faults that our own checks must catch |
| `signoff/sampler.toml` | the sample-and-hold's parts at schematic level: the OTA with its `ota` bench (doc/ota.md), the sampling network's switches with the `network` and `switches` benches (doc/switches.md), and the clock generator with its `clocks` bench (doc/clocks.md) |

The specification's limits are in the locked `signoff/*.limits.toml` files, which are never edited here.
