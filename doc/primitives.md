# Primitives

Every primitive is a frozen dataclass in `odegen`. It checks its parameters when it is made and raises `DesignError` for any value that the kit or the library does not allow, so no geometry exists for a bad object. `emit(out)` then writes `out/spice/NAME.spice`, `out/gds/NAME.gds` and `out/lef/NAME.lef` from the same object. The cell name carries every parameter, for example `pair_nfet_01v8_w4_l1_f8_d1_r2` is a pair of nfet_01v8 devices with 4 um by 1 um fingers, 8 fingers per device, one dummy at each row end and two rows. Each primitive's section shows one small cell of the sweep, drawn by `make pictures` with the net name at every pin and a legend of the layers shown.

## Outlines and abutment

Blocks place our cells side by side, so every cell must be clean beside any other. The outline of a cell (the prBoundary shape on 235/4 in its GDS, and the SIZE of its LEF) is the bounding box of its shapes, each grown by its layer's margin in `tech.OUTLINE_MARGIN`. A layer keeps half its own spacing rule inside the outline, so two cells placed outline to outline keep the whole spacing between them. Where a rule spaces a layer from one that may lie on a neighbour's outline, the layer keeps the whole rule.

| Layer | Margin (um) | Reason |
|---|---|---|
| tap | 0.135 | half of difftap.3 (0.27), and over diff/tap.11 (0.13) to a neighbour's n-well |
| diff | 0.34 | n+ diffusion to a neighbour's n-well (difftap.9) |
| poly, npc, li, cuts | half their spacing | |
| met1, met2 | 0.14 | half the spacing of metal wider than 3 um (m1.3ab, m2.3ab) |
| met3, met4 | 0.2 | half the wide-metal spacing (m3.3cd, m4.5ab) |
| met5 | 0.8 | half of m5.2 |
| capm | 1.14 | Magic's 1.34 um from capm to another plate's met3, less a neighbour's met3 margin (KLayout's capm.2b_a gives the same) |
| dnwell | 4.5 | deep n-well to a neighbour's n-well (nwell.7); two such cells then stand 9 um apart against the 6.3 um of dnwell.3 |

Wells and implants lie either on the outline, where they merge with a neighbour's, or a whole spacing inside it (n-well 1.27 um, nsdm, psdm and lvtn 0.38 um). The implant of a cell's outer tap ring therefore reaches the outline: a p+ ring's tap, li and met1 share its edge and stand 0.14 um inside, and an n+ ring's implant meets the n-well's edge, which is the outline of a pfet cell. `emit()` raises `DesignError` for a well or implant that ends between the outline and a whole spacing inside it, naming the layer and the side. A `GuardRing` places its rings around its inner cell's bounding box, not its outline, so wrapping costs no more area than before.

Two cells side by side therefore keep at least 0.28 um between their taps, their metals at the wide-metal spacing, and a deep n-well 4.5 um from any n-well of the other cell. Two pfet cells share an n-well where they meet, so their bodies join. A block that places two n-well cells with different bodies side by side must keep them 1.27 um apart. Taps in the substrate are one net in any case.

The margins cost area in three places. A deep n-well cell's outline grows by 2.9 um on each side, because its VSUB ring stood only 1.46 um to 1.55 um outside the deep n-well (`guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2` went from 31.59 um by 30.05 um to 37.45 um by 35.91 um). A MIM array grows by 1.0 um on each side along x, where its plates stood 0.14 um inside, and by 0.2 um along y. The other cells grow by at most 0.2 um on a side, but for a route with a met5 plane, whose outline keeps the plane 0.8 um in.

### Abutment cells

`Abutment(cells, along)` places two to four cells of ours outline to outline along x or y, with their outlines' lower (along x) or left (along y) edges in line, and flattens their drawings into one cell. Its netlist instantiates each cell with its ports renamed by its place (`D_1`, `B_2`). Every tap in the substrate becomes the one port VSUB, and two pfet cells whose n-wells meet share the first one's body. The sweep holds, for each of the eight primitives, two different cells side by side and stacked, in both orders (32 cells), the case below, and a pfet row stacked under a pfet mirror in deep n-well. So sign-off's DRC judges abutment on every run, and LVS holds the joins that the placement makes. A unit test holds that no metal or cut of one cell touches another cell's, so the placement joins no nets of the cells' own.

The case that showed the problem is `abut_x_guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2_guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2_mos_pfet_01v8_w4_l1_f16_d2_r2`, two copies of the pair in deep n-well with a pfet row beside them. With the outlines as they were (the bounding box of the shapes), sign-off's DRC gave these markers (`signoff run --only drc,lvs` on a scratch configuration of that cell, built from the same `Abutment` on the older primitives). LVS matched.

| Deck | Rule | Markers |
|---|---|---|
| KLayout | dnwell.2 (deep n-well spacing, 6.3 um) | 1 |
| KLayout | nwell.2a (n-well spacing, 1.27 um) | 2 |
| KLayout | difftap.3 (0.27 um) | 1 |
| Magic | dnwell.3 | 1 |
| Magic | nwell.7 (deep n-well to n-well, 4.5 um) | 9 |
| Magic | nwell.2a | 3 |
| Magic | diff/tap.3 | 175 |
| Magic | diff/tap.10 (n-well overlap of n-tap) | 210 |

With the outline margins the same cell, and every other cell of the sweep, passes DRC (`signoff run signoff/primitives.toml` of 2026-12-23, 92 cells). A first version of the margins, with half the narrow-metal spacing for met1 and met2, failed the route pairs on m1.3ab and Magic's met1.3a and met1.3b, because a route's met1 plane is wider than 3 um. The margins now use the wide-metal spacing.

## Transistor row (`Mosfet`)

| Parameter | Allowed values |
|---|---|
| `device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |
| `w` | width of one finger, 0.42 um to 20 um on the 5 nm grid |
| `l` | 0.15 um (0.35 um for pfet_01v8_lvt) to 20 um on the 5 nm grid |
| `fingers` | 1 to 64 active fingers in all, an equal number in each row |
| `dummies` | 1 to 4 at each end of every row |
| `rows` | 1 to 4 |
| `kit` | sky130A |

![A transistor row with its pin names](pictures/Mosfet.png)

The picture shows `mos_nfet_01v8_w2_l0p5_f8_d2_r2`, two rows of four fingers with two dummies at each end and a tap strip between the rows.

A row is one diffusion strip with vertical poly fingers. Source and drain strips alternate from a source at the left end. With an even count of fingers in a row the row also ends on a source. With an odd count it ends on a drain, and the dummies at that end share the drain strip (`mos_nfet_01v8_lvt_w1_l0p15_f3_d1_r1` in the sweep is such a row), so D then carries their gate overlap and junction. An even count is the better choice where D is a sensitive node. Each strip has a column of contacts up to a met1 strap. Drain straps run up to a met2 bus above the diffusion and source straps down to a bus below it, each through two vias stacked in the 0.6 um bus. The gates meet a poly bar above the drain bus, contacted to met1 along its length. The dummy strips carry the edge strip's net, so each dummy has its drain and source on one net, and the dummy gates join a short poly bar that is wired in li to the body ring. A tap ring with li and met1 surrounds the cell, and a pfet cell sits in an n-well that encloses the ring.

Rows are stacked with a contacted tap strip between every two of them, joined to the ring at both ends. The ring alone left the middle of a tall cell too far from a tap. `Mosfet("nfet_01v8_lvt", 17.73, 13.72, 22, dummies=3, rows=2)` failed Magic's LU.2 (32 markers, n-diffusion more than 15 um from a p-tap) and `Mosfet("pfet_01v8_lvt", 19.53, 2.76, 21, dummies=4, rows=3)` failed LU.3 (18 markers). With the strips, no diffusion point is more than about 13 um from a tap contact at any accepted size, because a single row is at most 20 um wide. Each row has its own implant and, for the lvt devices, its own lvtn, so that the strips between rows keep the tap implant. Both cells, `mos_nfet_01v8_w20_l2_f64_d1_r4` (the widest finger in the most rows, 37 um long) and two 2-row pairs of 13 um and 20 um fingers are in the sweep.

The strip's mcon keep 0.07 um from its ends, not the usual 0.06 um, because the mcon of the ring's sides stand 0.12 um beyond those ends. With 0.06 um, a strip whose row of cuts left less than 20 nm over the 0.36 um pitch put its end cuts 0.18 to 0.185 um from the ring's, under the 0.19 um of ct.2. The strip's length follows from the row's length alone (the fingers and dummies in a row and l, not w), so about one multi-row size in eighteen was hit. `DiffPair("pfet_01v8", 8.645, 14.475, 24, rows=2)` is one of them. It failed ct.2 at both row ends (mcon.2 in Magic, 4 markers) and is in the sweep. The wider margin moves no other swept cell.

Pins are vertical met3 strips beside the rows, outside the device area, so no pin runs over a gate. D and G stand on the left and S on the right. The buses and the metal of the gate bars run out to the pins, and each bus or bar meets each pin of its net through two via2 side by side. The body is the met1 ring, pin B.

The LEF closes li1 to met5 over the device area (diffusion, gates and dummy bars, between the two pin columns), so a block router can't run a wire over a gate. The pins stay open, and a unit test holds both on every swept cell.

## Common-centroid pair (`DiffPair`)

`DiffPair` takes the same parameters, with `fingers` counted for each device. A unit is two fingers of one device around its drain (S g D g S), and neighbouring units share their sources. One row reads ABBA, repeated as often as the fingers require, and a second row reads BAAB, so `fingers` must be a multiple of 4 x `rows` and `rows` is 1 or 2.

![The reference pair with its pin names](pictures/DiffPair.png)

The picture shows the reference pair `pair_nfet_01v8_w4_l1_f8_d1_r2`, ABBA over BAAB, with DA, GA and S on the left and S, GB and DB on the right.

The wiring is mirror-symmetric between A and B. A's drain bus and gate bar lie above the diffusion and B's lie below, and the source has a bus on each side between the drain bus and the gate bar, so it also screens each drain bus from its gate bar. The pins stand in mirrored columns, DA, GA and S on the left (from the outside in) and S, GB and DB on the right, with B on the met1 ring.

No metal of the cell lies over a gate of either device on li, met1, met2, met3 or met4, and a unit test compares the share of each device's gate area under each layer for every pair and mirror in the sweep. Before the pins moved beside the rows, the met3 pin strips ran over the centre fingers of one-row pairs. They covered 21 % of A's gate area and none of B's in `pair_pfet_01v8_w1_l0p5_f8_d1_r1`, and 50 % against 70 % in `pair_nfet_01v8_w1_l0p15_f4_d1_r1`. Metal over a gate is a systematic mismatch term.

The extracted reference pair shows the symmetry (run `signoff extract signoff/primitives.toml pair_nfet_01v8_w4_l1_f8_d1_r2`, Magic's coupling capacitances, on the layout with the pins beside the rows):

| Coupling | A side | B side |
|---|---|---|
| drain to own gate | 4.981 fF (DA-GA) | 4.986 fF (DB-GB) |
| drain to the other gate | 0.615 fF (DA-GB) | 0.615 fF (DB-GA) |
| drain to source | 8.491 fF | 8.491 fF |
| drain to body | 2.548 fF | 2.416 fF |

Drain to drain is 0.886 fF. The drain-to-body figures differ by 5 %, because the dummy bars, which are wired to the body, sit just above the diffusion in both rows, next to A's drain bus. An earlier arrangement with both drain buses above the diffusion gave 3.34 fF from drain to drain and 2.88 fF against 0.73 fF across the two cross couplings, which is why the buses were split (the same extract command, run on that layout before the change).

## Cascoded mirror (`CascodeMirror`)

| Parameter | Allowed values |
|---|---|
| `device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |
| `w` | width of every finger, 0.42 um to 10 um |
| `l` | mirror length, the device's least length to 10 um |
| `l_cascode` | cascode length, the device's least length to 10 um |
| `fingers` | fingers of the reference mirror device, a multiple of 4 |
| `ratio` | output over reference, 1 to 4, with at most 32 units in all |
| `dummies` | 1 to 4 at each row end |

![The smallest mirror with its pin names](pictures/CascodeMirror.png)

The picture shows `mirror_nfet_01v8_w0p42_l0p15_lc0p15_f4_x1_d1`, the smallest mirror of the sweep, with the IN bar above the row and the VB bar below it.

The 10 um limit on both lengths is the library's own. The kit's model bins go on to 20 um, but the reference mirror below is the longest we need, because it must hold its mismatch under 1% at 3 sigma (see Mismatch below).

The mirror is a low-voltage cascode. The mirror gates connect to IN, the cascode gates to a bias VB, and IN is the reference cascode's drain, so both mirror devices see the same drain voltage VB - Vgs(cascode) and the output can swing down to about two overdrives. A unit is four fingers stacked around one drain, S, mirror, inner node, cascode, drain, cascode, inner node, mirror, S. The mirror and cascode of one side share the inner strip (N1 for the reference, N2 for the output), and neighbouring units share their sources. The units form a palindrome with each kind spread evenly (BAAB at 1:1, BABBAB at 1:2), so both sides have the row's centre as their centroid. The mirror gates meet the IN bar above the row and the cascode gates the VB bar below it. The pins stand in mirrored columns beside the row, as in the pair, so the reference and the output see the same metal (none) over their gates. The whole source current leaves each S bus through two via2 at each of the two S pins.

| Pin | Metal | Place | Net |
|---|---|---|---|
| IN | met3 | left, outermost | reference input, mirror gates and reference cascode drain |
| OUT | met3 | right, outermost | output cascode drain |
| VB | met3 | both sides | cascode gates |
| S | met3 | both sides, next to the row | mirror sources |
| B | met1 ring | around the cell | body |

### Reference mirror and its bench

The reference cell is `mirror_nfet_01v8_w10_l10_lc1_f8_x1_d1`. Each side has eight mirror fingers of 10 um by 10 um and eight cascode fingers of 10 um by 1 um, and the cell measures 208.8 um by 16.5 um. The `mirror` bench (`benches/mirror.sp`) drives 20 uA into IN and holds OUT at half the supply. It then sweeps OUT in 5 mV steps from 0.5 V to vdd - 0.4 V, which is the range the OTA will ask of a mirror of this style.

VB comes from our own cell `mos_nfet_01v8_w2p8_l1_f1_d1_r1`, one 2.8 um by 1 um finger of the transistor row, diode-connected and fed with another 20 uA. Because it is a swept cell, it has its own DRC, LVS and LEF, and the deck holds no kit device. Its length equals the cascodes' 1 um, so the two thresholds move together over the corners. The voltage across the mirror devices is then the difference of the two overdrives less the cascodes' body effect. Both overdrives grow as the mobility falls with temperature, so this voltage runs from 164 mV at ff_cold to 240 mV at ss_hot, and it is highest where the mirror needs the most. The width of 2.8 um puts it at 195 mV at tt. At the bottom of the range the cascodes keep 0.26 V (ss_hot) to 0.34 V (ff_cold) across them, against a saturation voltage of 63 mV at tt (`analysis/mirror_rout.sp`, below).

| Figure | Meaning |
|---|---|
| `ratio_error_pct` | 100 x abs(Iout/Iin - 1) with OUT at half supply |
| `ratio_offset_pct` | 100 x (Iout/Iin - 1) with OUT at half supply, the signed error |
| `iout_ua` | Iout at half supply |
| `vds_mirror_in_mv`, `vds_mirror_out_mv` | voltage on N1 and N2, the drains of the reference and output mirror devices |
| `vin_v` | voltage on IN |
| `range_error_pct` | the largest 100 x abs(Iout/Iin - 1) over the sweep of OUT |
| `range_worst_v` | the output voltage where that largest error lies |

| Row | Figure | Limit | Kind |
|---|---|---|---|
| `mirror_ratio` | `ratio_error_pct` | at most 1% | locked, binding |
| `mirror_range` | `range_error_pct` | at most 1% | own, binding |
| `mirror_mismatch` | `ratio_offset_pct` | mean - 3 sigma and mean + 3 sigma within -1% and 1% over 30 samples | own, stretch |

`ratio_error_pct` is a magnitude, so an output that is low fails the locked row as surely as one that is high. Two faults hold this. Each replaces the measured output by an ideal mirror, once 1.1% low and once 1.1% high, and `signoff run` must see the row fail under both (`tests/faults/mirror_output_low.patch` and `mirror_output_high.patch`). The mismatch row reads the signed figure instead, because a magnitude folds the distribution at zero and its sigma reads low. Over the same 300 samples (the 300-sample run under Mismatch) the magnitude has a sigma of 0.124% and the signed figure 0.208%. The unit tests run the bench on an ideal mirror with a known output resistance and check every figure above.

The cascode's error vanishes where the output voltage meets the input voltage (0.64 V to 0.68 V), which is not far from half supply. A single point at half supply therefore says little about the cascode, and the range row sweeps the output.

### Results at the corners

The table is from `signoff sim signoff/primitives.toml mirror --corner tt,ss_hot,ff_cold --samples 0` on the extracted netlists. Iin is the bench's 20 uA source. With `--schematic` the figures agree within 0.0001% (0.036983% against 0.036997% at tt), because no parasitic matters at DC.

| Corner | Iout (uA) | ratio_error_pct | range_error_pct | Worst at (V) | Vds reference, output (mV) | V(IN) (V) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 20.007 | 0.037 | 0.105 | 1.40 | 195.3, 196.5 | 0.667 |
| ss_hot, 1.62 V, 125 C | 20.005 | 0.024 | 0.073 | 1.22 | 239.8, 240.8 | 0.643 |
| ff_cold, 1.98 V, -40 C | 20.012 | 0.058 | 0.156 | 1.58 | 164.2, 165.7 | 0.684 |

The largest error over the range lies at its top at every corner, where the output is furthest from IN.

### Mismatch

The kit's nfet_01v8 model (the combined models) varies vth0 for each instance with a sigma of 3.356 mV / sqrt(w l), w and l in um, times a geometry factor of the model, (0.008 x 8 / l + 0.992)(0.035 x 7 / w + 0.965)(0.001 x 56 / (w l) + 0.999). The factor is 0.988 for a 10 um by 10 um finger. The model has no other active mismatch term for this device, so there is no separate beta term. The oxide-thickness term is commented out, and the kit's separate mismatch parameters (voff and toxe among them) are not part of the models that signoff loads.

By hand, one mirror finger gets 0.331 mV, eight in parallel give 0.117 mV per side, and the difference of the two sides is 0.166 mV. The mirror runs at gm/Id = 12.7 /V at tt (`analysis/mirror_rout.sp`, below), so the sigma of Iout/Iin is 12.7 /V x 0.166 mV = 0.211%, or 0.633% at 3 sigma. The cascodes add a threshold difference of 0.557 mV (eight 10 um by 1 um fingers per side). It shifts the mirrors' drain voltages against each other and, through the mirror's output resistance of 160.6 kOhm at 20 uA, moves the ratio by 0.557 mV / 3.21 V = 0.017%, which is lost in quadrature.

| Run | Netlist | Samples | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |
|---|---|---|---|---|---|---|
| `signoff run signoff/primitives.toml` | extracted | 30 | 0.020 | 0.197 | -0.570 | 0.610 |
| `signoff sim signoff/primitives.toml mirror --corner tt --samples 300` | extracted | 300 | 0.043 | 0.208 | -0.581 | 0.667 |
| hand estimate | | | | 0.211 | -0.633 | 0.633 |

The stretch row is met with about 0.4% to spare. The 300-sample sigma lies 1.7% under the hand figure.

At a fixed current the spread goes as (gm/Id) / sqrt(W L). In strong inversion gm/Id grows as sqrt(W/L), so the spread falls as 1/L, and length is what buys matching. Widening at a fixed length drives the mirror toward weak inversion instead, where gm/Id stops near 1/(n Ut), about 28 /V with n = 1.4. At the earlier limit of 4 um even the largest 1:1 mirror the class allows (32 fingers of 10 um on each side, 1280 um2) has a threshold difference of 0.132 mV. With gm/Id between 20 /V and 28 /V its 3 sigma comes to 0.8% to 1.1% by hand, too close to the row for a 30-sample figure. Eight fingers of 10 um by 10 um give each side 800 um2 at W/L = 8. The mirror's saturation voltage is then 137 mV at tt against the 195 mV across it. A longer mirror would match better still, but its saturation voltage grows with the square root of its length and would close on the voltage across it at ss_hot. For comparison, the earlier reference cell (2 um by 1 um mirror fingers, 0.5 um cascodes) gave a sigma of 0.41 uA (2.0%) in Iout (`signoff sim signoff/primitives.toml mirror --corner tt --schematic --samples 30` at commit 27c79ae).

### Hand check of the output resistance

Over the range the error is close to a straight line in the output voltage, with a slope of 1 / (Iin Rout). For a cascode over a mirror, Rout = (gm + gmb) ro_c ro_m + ro_c + ro_m. `analysis/mirror_rout.sp` holds OUT at 0.9 V at tt, reads gm, gmb and gds of one output cascode finger and one output mirror finger, and multiplies them by the eight fingers of each. It compares that Rout with the slope of a sweep 10 mV either side of 0.9 V, and the line through the half-supply error with the sweep's error at both ends of the range (run `make build`, then `ngspice -b analysis/mirror_rout.sp` from the repository root, 4 s).

| Quantity | Operating point, by hand | Sweep |
|---|---|---|
| (gm + gmb) ro of the cascodes | 206.6 | |
| ro of the mirror devices | 160.6 kOhm | |
| Rout | 33.72 MOhm | 33.72 MOhm |
| error at 0.5 V | -0.022% | -0.032% |
| error at 1.4 V | +0.111% | +0.105% |

With 20 uA x 33.72 MOhm = 674 V, the line rises by 0.148% per volt from the 0.037% at half supply. It meets the swept range figure at the top within 6%, so a factor of 2 in Rout would show at once. At the bottom the swept error is steeper than the line, because the cascodes have less voltage across them there and their gain falls.

### Hand check of the ratio

`analysis/mirror_ratio.sp` feeds 10 uA into the extracted 1:3 nfet_01v8_lvt mirror and the extracted 1:2 pfet_01v8 mirror, each with its output at 0.9 V and a diode bias for VB (run `signoff extract signoff/primitives.toml mirror_nfet_01v8_lvt_w1_l0p5_lc0p5_f8_x3_d1 mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2`, then `ngspice -b analysis/mirror_ratio.sp` from the repository root). The output over input reads 3.0044 and 1.9998, against 3 and 2 from the finger counts.

## MIM capacitor array (`MimArray`)

`MimArray` draws equal units of the kit's sky130_fd_pr__cap_mim_m3_1 in rows and columns and shares them among up to four groups in common centroid, inside a ring of dummy units. It is meant for the sampling capacitors Cs and the error capacitors Ce of the sample-and-hold, so a typical call reads

    MimArray(8.0, 8.0, 6, 8, (("CSP", 14), ("CEP", 10), ("CEN", 10), ("CSN", 14)))

which gives 14 units of 8 um by 8 um for each Cs (1.86 pF) and 10 for each Ce (1.33 pF, k = 0.71). In the kit's model a unit of w by l um is 2.0 fF/um2 x (w + 0.15)(l + 0.15), so a 20 um unit is 812 fF and the largest array holds 52 pF.

| Parameter | Allowed values |
|---|---|
| `w`, `l` | x and y sides of one unit's capm, 2 um to 20 um on the 5 nm grid |
| `rows`, `columns` | active units, 1 to 8 each |
| `groups` | 1 to 4 pairs of (name, units), P groups first and their N partners in reverse order |
| `dummies` | width of the dummy ring in units, 0 or 1 (default 1), and 1 for more than one group |
| `kit` | sky130A |

![A MIM array of four groups with its pin names](pictures/MimArray.png)

The picture shows `mim_w4p38_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1`, four groups of four units in the dummy ring, with the buses in the order that the Layout section gives.

The order of `groups` sets the partners. Group i of n is the partner of group n-1-i, so in (CSP, CEP, CEN, CSN) CSP pairs with CSN and CEP with CEN, and the middle group of an odd count has no partner. The layout is drawn so that a half turn about the array centre takes every group's wiring onto its partner's. In the sampler the top plates are the OTA's summing nodes, and this keeps the parasitics of the P side equal to those of the N side.

The least side of 2 um is the least that the kit's device generator for cap_mim_m3_1 draws, although capm.1 alone would allow 1 um. A group name is 1 to 8 capitals and digits, starting with a capital, and may not be DUM. The units of all groups must add up to rows x columns. Every count must be even, except that in an array with an odd number of units exactly one group is odd and takes the middle unit. An array of two or more groups needs the dummy ring, because its net DUM shields the groups from each other (see below), so `dummies=0` is accepted for a single group only. A unit must also be wide enough for the strips over it, which needs w of at least 0.65 um x (strips - 1) + 0.48 um. A column carries 2n - 1 strips for n groups, so the least w is 1.78 um for two groups, 3.08 um for three and 4.38 um for four, and `MimArray(4.375, 2.0, 4, 4, ...)` with four groups is refused.

The cell name carries every parameter, for example `mim_w8_l8_r6_c8_cspx14_cepx10_cenx10_csnx14_d1`. Group names are written in lower case with the count after an x.

### Placement

Each unit is paired with the unit that is point-symmetric to it about the array centre, and both go to the same group. So the centroid of each group lies at the array centre with no error, whatever the counts, and `centroids()` and `centre()` report both in um for a test to hold. The pairs are handed out along a serpentine through the lower half of the array. At each cell, the groups that are due for their share of the pairs so far compete, and the one with the fewest units beside the cell or in its row and column wins. This spreads the groups over rows and columns, but only the centroid is guaranteed. The example above is placed as follows (top row first):

    CEN CEP CSN CSP CEN CEP CSN CSP
    CSN CSP CEN CEP CSN CSP CEN CEP
    CSN CSP CSN CEP CEN CSP CSN CSP
    CSP CSN CSP CEN CEP CSN CSP CSN
    CEP CEN CSP CSN CEP CEN CSP CSN
    CSP CSN CEP CEN CSP CSN CEP CEN

### Layout

A unit is a capm rectangle of w by l over a met3 bottom plate of its own. The plate encloses the capm by 0.14 um on three sides and reaches 0.43 um below it, where the bottom-plate cuts sit. Units repeat at w + 1.48 um across and l + 1.77 um up. The first is set by capm.2b (bottom plates 1.2 um apart) and the second by Magic's 1.34 um from a capm to any other plate's met3 (capm.11), measured from the lower unit's capm to the upper unit's plate.

The top plates are wired on met4 and the bottom plates on met2, and neither layer carries a crossing. Each column of units has vertical met4 strips, 0.35 um wide at a pitch of at least 0.65 um, spread evenly across the capm. In a column the strips read g0, DUM, g1, DUM, ..., g(n-1) for the groups in the order of `groups`, so a DUM strip stands between every two groups and no two groups' strips are neighbours. A single group has its strip and one DUM strip, and the columns of the dummy ring carry one DUM strip each. A unit has a column of via3 inside its capm under its own group's strip only, and the other strips pass over it without contact. Under each group's met4 strip runs a met2 strip of the same group. Each active unit takes its bottom plate onto that strip through two via2 side by side in its tab, on a met2 pad of 0.68 um by 0.37 um under the strip, 0.14 um below the capm (Magic's capm to via2 spacing).

Columns j and C-1-j of the C drawn columns (dummy ring included) take their strips in the same orientation, and the orientation alternates from one column to the next towards the centre. A column j is reversed when the smaller of j and C-1-j is odd. A half turn about the centre then takes column j onto column C-1-j with its strip order reversed, which puts every group's strips onto its partner's. Across the gap between two alternating columns, strips of one group face each other. When C is even, the two middle columns have the same orientation, and across the gap between them the last group's strip faces the first group's (CSN faces CSP in the example), 1.61 um apart or more. These two are partners, so this coupling is the same seen from either side.

The strips end on met3 buses, 0.8 um wide at a pitch of 1.1 um, that span the whole cell width and begin 1.34 um from the nearest capm. Each bus is itself a pin. The top-plate buses of the first half of the groups lie above the array and those of the second half below it, while the bottom-plate buses go the other way. A DUM bus lies next to the array on each side and beside every top-plate bus that is not the outermost. For the example the buses read, from the array outward,

| Side | Buses |
|---|---|
| above | DUM, CSP_TOP, DUM, CEP_TOP, DUM, CSN_BOT, CEN_BOT |
| below | DUM, CSN_TOP, DUM, CEN_TOP, DUM, CSP_BOT, CEP_BOT |

With an odd count the middle group's top-plate bus comes after the first half above, and its bottom-plate bus after the second half's top-plate buses below. A single group has its top-plate bus above and its bottom-plate bus below. A group's met4 strips run from 0.43 um beyond the far edge of the array (counted from the outermost capm) to its top-plate bus, and its met2 strips run the other way, from 0.43 um beyond the opposite edge to its bottom-plate bus. So CSP's met4 strips rise from below the array to CSP_TOP above it, and CSN's come down from above the array to CSN_TOP below it. The DUM strips run from the outermost DUM bus below to the outermost DUM bus above, and each strip has two cuts on each of its buses.

A half turn about the array centre maps every group's met4 and met2 strips and its buses exactly onto its partner's. Only the tabs break the symmetry, with their met2 pads and via2, because every tab lies below its capm. When w leaves an odd number of 5 nm steps, the middle strip of a column (DUM, or the middle group's) also sits 5 nm off the column's centre.

The dummy ring holds whole units of the same size. Each dummy has via3 columns in its capm under every DUM strip of its column and a via3 in its tab under each of them, so both plates of a dummy are on DUM. DUM is a pin and should be tied at the level above to a quiet net, normally ground. The schematic lists each dummy as a unit with both terminals on DUM, and LVS drops them as shorted devices.

The LEF closes the array to routing. The area of all capm and plates, dummy ring included, is a blockage on every routing layer from li1 to met5, and the buses outside it are the pins.

| Pin | Layer | Place | Net |
|---|---|---|---|
| `G_TOP` | met3 | bus above the array for the first half of `groups` and the middle group, below it for the second half | top plates (capm) of group G |
| `G_BOT` | met3 | bus on the other side from `G_TOP` | bottom plates (met3) of group G |
| `DUM` | met3 | buses next to the array and beside each top-plate bus | both plates of the dummies and the shields (only with `dummies=1`) |

The SPICE view has one line for each unit, top plate first, for example `X12 CSP_TOP CSP_BOT sky130_fd_pr__cap_mim_m3_1 w=8 l=8`, and no `m=`.

The sweep's MIM cells run from the smallest array the class accepts (`mim_w2_l2_r1_c1_cx1_d0`, one 2 um unit with no dummies) to the largest (`mim_w20_l20_r8_c8_cspx16_cepx16_cenx16_csnx16_d1`, 8 x 8 units of 20 um in four groups with the dummy ring), and hold the narrowest four-group array (`mim_w4p38_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1`). LVS checks plate order unit by unit. A schematic of the 6 x 8 array with the plates of one CSP unit exchanged fails it ("port CSP_TOP lacks 1 cap_mim_m3_1 bottom plate"), in a scratch configuration that pointed the schematic at such a copy.

### Coupling between the groups

Before the shields, each column carried the groups' met4 strips side by side at the least spacing, and all top-plate buses lay above the array in the order CSP, CEP, DUM, CEN, CSN. The figures below compare that arrangement (commit 27c79ae) with the present one. Each was made with `signoff extract signoff/primitives.toml CELL` followed by `python -m analysis.coupling build/extracted/CELL.spice`, which sums Magic's coupling capacitors between every two nets and to the substrate. The narrowest four-group cell moved from w = 3.08 um to 4.38 um with the change, so its two columns compare `mim_w3p08_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1` with `mim_w4p38_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1`.

Top plate to top plate, in fF:

| Pair | 4 x 4, before | 4 x 4, after | 6 x 8, before | 6 x 8, after | 8 x 8, before | 8 x 8, after |
|---|---|---|---|---|---|---|
| CSP_TOP and CEP_TOP | 13.21 | 0.27 | 39.24 | 0.84 | 56.01 | 1.06 |
| CEN_TOP and CSN_TOP | 14.74 | 0.27 | 40.40 | 0.84 | 56.40 | 1.06 |
| CSP_TOP and CSN_TOP | 0.41 | 0.95 | 1.02 | 3.32 | 1.10 | 9.28 |
| CSP_TOP and CEN_TOP | 0.29 | 0.006 | 1.01 | 0.013 | 1.14 | 0.013 |
| CEP_TOP and CSN_TOP | 0.39 | 0.006 | 0.98 | 0.013 | 1.05 | 0.013 |
| CEP_TOP and CEN_TOP | 0.27 | 0.003 | 0.97 | 0.006 | 1.10 | 0.006 |

Each plate to the substrate, P and N side by side, in fF:

| Plate | 4 x 4, before | 4 x 4, after | 6 x 8, before | 6 x 8, after | 8 x 8, before | 8 x 8, after |
|---|---|---|---|---|---|---|
| CSP_TOP / CSN_TOP | 1.35 / 2.28 | 1.12 / 1.12 | 5.87 / 9.28 | 4.83 / 4.83 | 14.38 / 28.63 | 15.80 / 15.80 |
| CEP_TOP / CEN_TOP | 0.60 / 0.62 | 0.65 / 0.65 | 2.49 / 2.72 | 2.03 / 2.03 | 6.32 / 6.50 | 5.28 / 5.28 |
| CSP_BOT / CSN_BOT | 3.21 / 5.73 | 5.30 / 5.30 | 34.64 / 42.91 | 40.55 / 40.55 | 165.12 / 184.93 | 177.96 / 177.96 |
| CEP_BOT / CEN_BOT | 2.66 / 2.76 | 6.20 / 6.20 | 36.05 / 36.45 | 41.98 / 41.98 | 209.11 / 209.63 | 208.41 / 208.41 |

The coupling between a group and its neighbour on the same side falls by a factor of about 50, to 0.35% of a group's capacitance in the 4 x 4 cell and under 0.07% in the other two. Each plate's capacitance to the substrate now equals its partner's to the printed digit, and the couplings of partners to DUM agree within 0.03 fF. CSP_TOP and CSN_TOP couple more than before, across the gap between the two middle columns, but they are partners. The DUM buses beside the top-plate buses were added because, with the strip shields alone, the CSP_TOP and CEP_TOP buses ran side by side 0.3 um apart over the whole cell width. That layout read 4.41 fF, 11.35 fF and 23.89 fF between CSP_TOP and CEP_TOP in the 4 x 4, 6 x 8 and 8 x 8 cells (the same two commands).

The shields have a cost. Each top plate now sees more capacitance to DUM, 79.9 fF for CSP_TOP in the 6 x 8 array against 19.1 fF before, which adds to the load of the summing node but is the same on both sides. The 6 x 8 array grew from 8271 um2 to 8786 um2 (area figures of `signoff run signoff/primitives.toml` before and after, as listed in the sweep table). The met4 and met2 strips of a group still pass over the units of the other groups in their column, so each top plate keeps some coupling to the other groups' bottom plates (CEP_TOP to CSN_BOT and CEN_TOP to CSP_BOT are 15.25 fF each in the 6 x 8 array).

### Hand check of the capacitance

The example array was extracted with `signoff extract signoff/primitives.toml mim_w8_l8_r6_c8_cspx14_cepx10_cenx10_csnx14_d1`, and the deck `analysis/mim_ac.sp` was run from the repository root with `ngspice -b analysis/mim_ac.sp` (4 s). It drives one group's top plate with 1 V AC at 1 MHz and holds the other ports at 0 V, so the current in the group's bottom-plate source gives the capacitance between its two pins.

By hand, the kit's model in sky130.lib.spice (tt) gives 2.0 fF/um2 x 8.15 um x 8.15 um = 132.85 fF for one unit. The kit's older area and perimeter values (camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um) give 128 fF + 0.19 fF/um x 32 um = 134.08 fF. Magic adds the wiring between the two pins of the group.

| Group | Units | Model, by hand (fF) | Wiring, extracted (fF) | Sum (fF) | Simulated (fF) | Area and perimeter, by hand (fF) |
|---|---|---|---|---|---|---|
| CSP | 14 | 1859.83 | 11.79 | 1871.62 | 1871.62 | 1877.12 |
| CEP | 10 | 1328.45 | 10.89 | 1339.34 | 1339.34 | 1340.80 |

The simulation agrees with the sum to 0.01 fF and with the area and perimeter figure to 0.3%. The simulated ratio CEP / CSP is 0.716 against 10 / 14 = 0.714 by unit count. With the other ports at 0 V, the top plate of CSP sees 1989 fF in all, so 118 fF (6%) goes to other nets. Most of it is DUM (80 fF), and the largest share of another group's plates is CSN_BOT with 12.0 fF.

## res_xhigh_po string (`XhighPoString`)

`XhighPoString` is a string of equal res_xhigh_po segments in series, with dummy segments at both ends of the row and a p+ tap ring as its body. It is meant for the CTLE's load and degeneration resistors and for bias strings. For example `res_xhigh_po_w0p69_l10_s4_d1` is four 0.69 um by 10 um segments in series (about 126 kOhm) with one dummy at each end.

| Parameter | Allowed values |
|---|---|
| `width` | one of the kit's fixed widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| `length` | length of one segment, 0.51 um to 50 um on the 5 nm grid |
| `segments` | 1 to 32 segments in series |
| `dummies` | 1 or 2 dummy segments at each end of the row |
| `kit` | sky130A |

![A resistor string with its pin names](pictures/XhighPoString.png)

The picture shows `res_xhigh_po_w1p41_l5_s3_d2`, three 1.41 um by 5 um segments in series from P to N with two dummies at each end.

The kit has a subcircuit for each fixed width (sky130_fd_pr__res_xhigh_po_0p35 and so on), and each takes `l` alone, so `width` picks the subcircuit and is not free. `length` is the length of the resistor marker (poly_res, 66/13), which is the `l` that Magic extracts. Magic's resistor body stops 0.08 um short of the marker at each end and must itself be 0.35 um long (P+ poly.1a), which sets the least length at 0.51 um. The greatest length of 50 um and the 32 segments are the library's own limits. Longer strings are better made of two cells.

### Layout

Every segment is a vertical poly stripe of the chosen width. The stripes stand side by side, 0.21 um apart (poly.2). The marker covers the body, and the poly runs on for 2.08 um at each end to form the contact head. Each head has contact cuts of 0.19 um by 2.0 um (licon.1b, licon.1c) whose inner edge lies on the marker's edge, spaced 0.52 um apart across a wide head as the kit's Magic generator places them, so the model's head resistance applies as fitted. li and met1 cover every head, joined by a field of mcons.

Neighbouring segments are joined at alternate ends by li and met1 links, so the string runs up the first segment, down the second and so on. P is the bottom head of the first segment. N is the top head of the last segment for an odd count and its bottom head for an even count. The row is covered by urpm (79/20, 0.2 um beyond the poly), npc (0.095 um beyond) and psdm, which is what the kit's decks take as res_xhigh_po. Note that rpm (86/20) in place of urpm would make res_high_po in both the Magic and the KLayout decks.

The dummies are the same size as the segments, with the same heads and metal. Both heads of every dummy are tied in li to the body ring, so a dummy is a resistor from B to B that LVS drops as shorted. A p+ tap ring with li and met1 surrounds the cell 0.4 um outside the urpm, which keeps the tap 0.6 um from the poly (poly.9 asks for 0.48 um). One psdm rectangle covers the whole cell, because separate implants on the resistor and the ring would be closer than psdm.1 allows.

There are no taps between segments. Each tap would add a pin and a route across the row, and the CTLE uses its strings whole. A divider can be drawn as two strings until a cell needs a tap.

| Pin | Layer | Use |
|---|---|---|
| P | met2 over the first segment's head | string end |
| N | met2 over the last segment's exit head | string end |
| B | met1 tap ring | body, ground |

The schematic has one X line per stripe, dummies included, in the order of the row:

    X1 B B B sky130_fd_pr__res_xhigh_po_0p69 l=10
    X2 P n1 B sky130_fd_pr__res_xhigh_po_0p69 l=10
    ...
    X5 n3 N B sky130_fd_pr__res_xhigh_po_0p69 l=10
    X6 B B B sky130_fd_pr__res_xhigh_po_0p69 l=10

The sweep's strings run from the smallest the class accepts (`res_xhigh_po_w0p35_l0p51_s1_d1`) to the largest (`res_xhigh_po_w5p73_l50_s32_d2`, 32 segments of 5.73 um by 50 um), and hold every kit width.

### Hand check of the resistance

The kit's res_xhigh_po model (the combined models, tt) gives each segment a body of 2000 Ohm/sq x (l - 0.0592) / weff and two heads of 188.2 / (weff + 1.41) Ohm, where weff = w - 0.056 um. Below 0.69 um the model also takes 0.0672 x (0.69 - w) off weff in both terms. For `res_xhigh_po_w0p69_l10_s4_d1` this gives a body of 31,359 Ohm and heads of 92.1 Ohm each, so 31,543 Ohm per segment and 126,173 Ohm for the string.

The simulation reads the extracted netlist (`signoff extract signoff/primitives.toml CELL`, which writes build/extracted/CELL.spice) into `analysis/xhigh_po_resistance.sp` and runs it with `ngspice -b` at 25 C, the model's nominal temperature. The deck was run with 10 mV and with 1 V across the string, and for the other two cells with their names in place.


| Cell | Hand (Ohm) | 10 mV (Ohm) | 1 V (Ohm) |
|---|---|---|---|
| `res_xhigh_po_w0p69_l10_s4_d1` | 126,173 | 126,172 | 126,133 (-0.03%) |
| `res_xhigh_po_w5p73_l50_s32_d2` | 565,009 | 565,007 | 564,860 (-0.03%) |
| `res_xhigh_po_w0p35_l0p51_s1_d1` | 3,549.0 | 3,548.9 | 3,505.0 (-1.2%) |

At 10 mV the extracted cells agree with the hand figures to 0.01%. At 1 V the model's voltage coefficient lowers the body, which matters only for a short segment with the whole volt across it (the model's own terms give -1.3% for the 0.51 um segment).

Note that the body's temperature coefficient (tc1 = -2.47e-3 per K in the model) does not show in ngspice-45. The same deck at 85 C gives 126,119 Ohm, which is only the heads' change. The body's value depends on its voltage, and ngspice drops a model's tc1 on such a resistor (a one-resistor deck with `r={1000*(1+0.001*abs(v(a,0)))}` reads 1000 Ohm at 85 C, against 851.8 Ohm with `r=1000`). The CTLE's results over temperature should be read with this in mind.

## Guard ring (`GuardRing`)

`GuardRing` wraps any cell of ours in closed tap rings. The sampler's OTA and capacitors will sit in deep n-well beside digital logic, and the switches and clocks in rings of their own, so every such block is built by wrapping it. For example `GuardRing(DiffPair("nfet_01v8", 4.0, 1.0, 8, rows=2))` is `guard_dnw_w0p5_pair_nfet_01v8_w4_l1_f8_d1_r2`.

| Parameter | Allowed values |
|---|---|
| `inner` | a `Mosfet`, `DiffPair`, `CascodeMirror`, `MimArray` or `XhighPoString` (a block later) |
| `deep_nwell` | True (default) or False |
| `width` | width of every tap ring, 0.41 um (one contact row with 0.12 um of tap on each side, licon.7) to 2 um, on the 5 nm grid |
| `kit` | sky130A |

![The reference pair in deep n-well with its pin names](pictures/GuardRing.png)

The picture shows `guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2`, the reference pair in its VPW, VNW and VSUB rings, with the pair's own ring on VPW.

With deep n-well the inner cell stands in an isolated p-well. From the inside out there are a p+ ring in that p-well (VPW), an n-well ring with its n+ tap (VNW) over the edge of the deep n-well, and a p+ ring in the substrate (VSUB). The n-well ring overlaps the deep n-well's edge by at least 1.03 um inside and 0.4 um outside (nwell.6 and nwell.5a), and its n+ tap sits in the middle of the n-well band. Without deep n-well there is a p+ ring in the substrate (VSUB), and where the inner cell has an n-well of its own (a pfet cell), an n+ ring (VNW) comes first in an n-well that merges with the cell's. Every ring stands 0.65 um from the cell and from the next ring (`tech.guard_gap`), which holds psdm.1 between two p+ rings' implants, difftap.3, diff/tap.11 and nwell.2a.

Each ring is one closed loop of tap, li and met1, drawn as four overlapping sides, with contacts (licon and mcon) along all four sides in as many rows as its width holds. The met1 loop is the ring's pin. The inner cell's body is tied to the ring that holds it by four met2 straps, one across each side, with two vias at each end. An nfet cell or a resistor string in deep n-well joins VPW, without it VSUB, and a pfet cell joins VNW in either case, because an n-well inside the deep n-well is the deep n-well's own net. A MIM array has no body and is tied to nothing.

| Inner cell | With deep n-well | Without |
|---|---|---|
| nfet row, pair or mirror, resistor string | body B to VPW; ports VNW, VPW, VSUB | body B to VSUB; port VSUB |
| pfet row, pair or mirror | body B to VNW; ports VNW, VPW, VSUB | body B to VNW; ports VNW, VSUB |
| MIM array | ports VNW, VPW, VSUB | port VSUB |

The SPICE view holds the inner cell's subcircuit and the wrapper's, which instantiates it with B on its ring's net. LVS holds the ties. A schematic that puts the pfet mirror's body on VPW instead of VNW, or the nfet pair's on VSUB instead of VPW, fails it ("port VNW also has 5 pfet_01v8 body" and "port VPW also has 3 nfet_01v8 body"), in a scratch configuration that pointed the schematic at such copies. The LEF keeps the inner cell's blockages, and the rings are pins of USE POWER (VNW) and GROUND (VPW, VSUB).

`GuardRing` refuses an inner cell that is not one of ours, a width under 0.41 um, over 2 um, off the grid or not a number, a `deep_nwell` that is not True or False, and an n-well cell without a body pin, whose well could not be tied.

`emit()` also writes `build/rings/NAME.json`, the ring list. It names, for each ring and each of its layers, the net and the outer and inner edge of the band the ring must fill, in nm, and the deep n-well's box where there is one. The rings check reads it.

### The wrapped cells

The picture shows `guard_dnw_w0p5_mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2`, the pfet mirror of the sweep in deep n-well. From the inside out we see the VPW ring, the n-well band with the VNW ring in its middle (the deep n-well's edge runs under it), and the VSUB ring. The four met2 straps that tie the mirror's body to VNW cross the VPW ring at the middle of each side.

![The pfet mirror in deep n-well with its three rings](guard_ring.png)

The picture is made by `make picture`, which runs `python -m odegen.picture build/gds/guard_dnw_w0p5_mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2.gds doc/guard_ring.png` on the GDS of `make build`. The script draws any GDS with KLayout, framed on the drawn layers and 1600 pixels wide unless a third argument gives another width. Contacts, implants, markers and labels are left out. A ring's tap, li and met1 lie on top of each other, so a ring shows as one dark green band. `make pictures` draws the picture at the head of each primitive's section in the same colours, 1200 pixels wide, and adds the net name at every pin and a legend of the layers shown. It runs `python -m odegen.picture --kinds build doc/pictures`, which also writes the list of the pictured cells in doc/pictures/README.md.

| Layer | GDS | Colour | Pattern |
|---|---|---|---|
| dnwell | 64/18 | light blue | sparse dots |
| nwell | 64/20 | green | light cross-hatch |
| diff | 65/20 | light green | dense dots |
| tap | 65/44 | dark green | dense dots |
| poly | 66/20 | red | solid |
| li | 67/20 | purple | light right hatch |
| met1 | 68/20 | blue | light left hatch |
| met2 | 69/20 | orange | light cross-hatch |
| met3 | 70/20 | cyan | light right hatch |
| capm | 89/44 | pink | sparse dots |
| met4 | 71/20 | olive | light left hatch |

The sweep holds six wrapped cells, three in deep n-well and three without. The outline keeps 4.5 um around a deep n-well (see Outlines and abutment), and the areas are the `CELL.area_um2` figures of `signoff run signoff/primitives.toml` of 2026-12-23 (SIGNOFF OPEN on the routes' LVS rows only). A ring set in deep n-well about triples a small cell's area, because the n-well band alone is 1.43 um wide, every ring keeps 0.65 um to the next, and the halo adds 2.9 um on each side.

| Cell | Rings, inside out | Ring width (um) | Outline (um) | Area (um2) | Inner cell's area (um2) |
|---|---|---|---|---|---|
| `guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2` | VPW, VNW, VSUB | 0.41 | 37.45 x 35.91 | 1344.8 | 492.2 |
| `guard_dnw_w0p5_mim_w8_l8_r4_c4_cpx8_cnx8_d1` | VPW, VNW, VSUB | 0.5 | 70.34 x 82.39 | 5795.3 | 3929.7 |
| `guard_dnw_w0p5_mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2` | VPW, VNW, VSUB | 0.5 | 79.47 x 24.70 | 1962.9 | 650.7 |
| `guard_sub_w0p5_pair_pfet_01v8_w2_l0p15_f16_d2_r2` | VNW, VSUB | 0.5 | 24.09 x 22.75 | 548.0 | 330.1 |
| `guard_sub_w2_res_xhigh_po_w0p69_l10_s4_d1` | VSUB | 2 | 13.07 x 22.04 | 288.1 | 123.3 |
| `guard_sub_w0p5_mos_nfet_01v8_w2_l0p5_f8_d2_r2` | VSUB | 0.5 | 15.90 x 16.15 | 256.8 | 180.8 |

### Rings check

A guard ring only guards if it is closed, and neither DRC nor LVS asks for that (see the ring fault below). `make rings` builds the views and runs `python -m odegen.rings`, which reads each wrapped cell's GDS and ring list and checks every band of the list. `make check` runs it after `make build`. Without cell names it checks every `GuardRing` of the sweep, and `--build DIR` reads the views from another folder than `build`.

For each band the merged layer is cut to the band, the outer box less the inner box. Shapes that only touch at a corner count as apart. The cut must be exactly one polygon with exactly one hole, and the hole must enclose the inner box, so a gap of one grid step (5 nm) across any side fails, while a notch that leaves 5 nm of the band passes. The check fails with a line naming cell, ring and layer when:

- a band is not one closed loop, on tap, li or met1 of any ring or on the n-well band of a deep n-well cell
- a band that the list names is empty in the GDS
- along one of the four sides of the tap band, counted from both ends of the side and without the corners, a stretch longer than two contact pitches holds no licon centre (0.68 um), or along a side of the met1 band no mcon centre (0.72 um), or the side holds no cut at all
- the met1 band holds no met1 label (68/5) of the ring's net
- the deep n-well is not one box equal to the listed one, or one of its edges is not inside the merged n-well of the listed n-well band, or that band overlaps an edge by less than 1.03 um inside it (nwell.6) or 0.4 um outside it (nwell.5a), or an outer corner by less than 0.4 um, or the list gives a deep n-well that is not drawn, or none while one is drawn
- the GDS or the list is missing or can't be read, the list lacks a key, a box is not four integers, the inner box is not inside the outer one, a layer is not tap, li, met1 or nwell, a tap ring lacks one of its three layers, or a deep n-well has no n-well band

It prints a line for every band and the deep n-well, and on success a last line such as `rings: 6 cells, 42 bands closed`. A failure reads like `FAIL guard_sub_w0p5_mos_nfet_01v8_w2_l0p5_f8_d2_r2 VSUB tap: not one closed loop: 1 polygon with 0 holes in the band`, and the exit status is 1.

Beyond closure, the check holds the contacts and the deep n-well to what DRC does not ask for, or sees only in part. In the table, each case was drawn into a copy of a swept cell's GDS and given to both checks (sign-off's DRC through a scratch configuration, `--only drc`). The unit tests hold each case, with its limit and 5 nm past it, against our check.

| Case | Rings check | Sign-off's DRC |
|---|---|---|
| the VSUB ring's 28.98 um left side of `guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2` cut down to one licon and one mcon (LVS passes it too) | fails, 14.66 um without licon and 14.67 um without mcon | passes |
| deep n-well edge moved 5 nm inwards, so the band overlaps it by 1.025 um inside | fails | KLayout nwell.6, Magic nwell.5a,7 |
| n-well band's inner edge trimmed by 5 nm, overlap 1.025 um inside | fails | KLayout nwell.6, Magic nwell.5a,7 |
| deep n-well edge moved 5 nm outwards, overlap 0.395 um outside | fails | Magic nwell.5a,7 only |
| n-well band's outer edge trimmed by 5 nm, overlap 0.395 um outside | fails | Magic nwell.5a,7 only |
| band's outer corner notched by 5 nm | fails | Magic nwell.5a,7 |
| the mirror cell's deep n-well shrunk so that its right edge lies under the pfet mirror's own n-well, with full overlaps there | fails | Magic dnwell.5, nwell.7, nwell.5a,7 |
| deep n-well edge 5 nm outside the band, under an extra n-well that joins the band | fails | passes |

The last case does no harm on silicon, because the extra n-well joins the band, but the check asks for the listed band itself. Note that an outside overlap 5 nm short is seen by Magic's rules alone, not by the KLayout deck.

### Ring fault

The `ring_segment` fault leaves out the bottom side of every VSUB ring (its tap, li, met1 and contacts, while the implant is drawn for the whole ring) while the ring lists still name the whole band. Its `[[fault]]` entry in the primitives configuration rebuilds the views in signoff's copy with `python -m odegen.build build` and expects the rings check to print "VSUB tap: not one closed loop". The rings check fails on the tap, li and met1 of all six VSUB rings and on their missing bottom contacts (30 problems), and signoff counts the fault as caught.

We also ran DRC and LVS on the broken rings, with `signoff run signoff/primitives.toml --only drc,lvs` on a scratch copy of the tree with the patch applied (2026-12-22, signoff 1.6c). LVS matched all 50 cells, because the three remaining sides still join the ring's pin. DRC passed every cell whose body is tied to VPW or VNW or which has no body, so the C-shaped VSUB rings of `guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2`, `guard_dnw_w0p5_mim_w8_l8_r4_c4_cpx8_cnx8_d1`, `guard_dnw_w0p5_mirror_pfet_01v8_w2_l1_lc0p5_f8_x2_d2` and `guard_sub_w0p5_pair_pfet_01v8_w2_l0p15_f16_d2_r2` were clean. It failed only the two cells tied to VSUB, `guard_sub_w0p5_mos_nfet_01v8_w2_l0p5_f8_d2_r2` and `guard_sub_w2_res_xhigh_po_w0p69_l10_s4_d1`, because the vias of the bottom met2 strap now land where the met1 side is missing (via.4a_a in KLayout, and met1.2, met1.6 and via.5a in Magic, all at those vias). DRC saw the stranded vias, not the open ring.

## pnp array (`PnpArray`)

`PnpArray` draws nine vertical pnp_05v5 units of one kit size in a 3 x 3 array, for a bias circuit or a temperature sensor. The centre unit is one device (emitter E1) and the eight around it are the other (emitter E2), with base and collector shared. Fed with equal emitter currents, the two devices run at a current density ratio of 8, and the difference of their base-emitter voltages is proportional to absolute temperature. For example `PnpArray(3.4)` is `pnp_05v5_w3p4_l3p4_3x3`.

| Parameter | Allowed values |
|---|---|
| `w` | emitter side, 0.68 um or 3.40 um (the kit's W0p68L0p68 and W3p40L3p40) |
| `kit` | sky130A |

![The small pnp array with its pin names](pictures/PnpArray.png)

The picture shows `pnp_05v5_w0p68_l0p68_3x3`, the nine emitters in the base grid B and the collector ring C, with the E1 bars above and below and the E2 bars beside it.

The kit has one subcircuit for each emitter size and neither takes a parameter, so `w` picks the model and is not free. Any other value is refused (0.685 um, 1 um, a string, NaN and so on).

### Layout

Magic's deck reads an n-well under the PNPID marker (82/44) as its pnp layer. A p+ diffusion in it is the emitter, the well is the base and the substrate is the collector, and the subcircuit is chosen by the emitter's area, 0.45 um2 to 0.47 um2 for W0p68L0p68 and 11.55 um2 to 11.57 um2 for W3p40L3p40. Our emitters are squares of 0.4624 um2 and 11.56 um2.

Each emitter carries a full field of contacts, li and a met1 pad over the whole diffusion. The emitters sit in the cells of an n+ tap grid whose strips are 0.41 um wide (one contact row) and stand 0.4 um from every emitter, so the units repeat at w + 1.21 um (1.89 um and 4.61 um). The grid's outer ring is the same tap ring as the body ring of the other primitives, and its met1 is the pin B. The inner strips join it in tap, li and met1. One n-well encloses the grid by 0.18 um, so all nine units share one base.

The PNPID marker is drawn for each unit on its own. It covers the emitter and reaches 0.5 um beyond it, which leaves 0.21 um of unmarked well along the middle of each inner strip. Magic takes a connected piece of marked well as one device, whatever it holds. A draft of this cell with one marker over the whole well extracted a single device, and LVS failed with "1 in the layout, 2 in the schematic" (a scratch configuration pointed at the draft). A p+ tap ring 0.4 um outside the well, with li and met1, takes the collector current and is the pin C.

A met2 loop 0.8 um wide runs through the centres of the eight outer emitters and meets each of their met1 pads through four vias. It leaves the array left and right in met2 and meets the E2 pins through four via2 on each side. The centre emitter rises through four vias to a met2 pad and four via2 to a met3 strip, which runs up and down over the array to the E1 pins. The whole drawing is mirror-symmetric about both axes, and a unit test holds that on every layer.

| Pin | Layer | Place | Net |
|---|---|---|---|
| E1 | met3 | bars above and below the cell | emitter of the centre unit |
| E2 | met3 | bars left and right of the cell | emitters of the eight outer units |
| B | met1 ring | n+ tap ring around the emitters | base, the shared n-well |
| C | met1 ring | p+ tap ring, outermost | collector, the substrate |

The collector is the substrate, so C must be the substrate net of whatever block holds the array, normally ground. The LEF closes li1 to met5 over the area inside the base ring, which holds every emitter and the inner grid, and leaves both rings and the four met3 bars open.

The SPICE view has one line for each unit, bottom row first, in the kit's pin order of collector, base and emitter:

    X1 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
    ...
    X5 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
    ...
    X9 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

LVS compares the model names, and so the sizes. The W3p40L3p40 layout against a schematic that names W0p68L0p68 fails ("pnp_05v5_w0p68l0p68: 0 in the layout, 2 in the schematic"), in a scratch configuration that pointed the schematic at such a copy. Both sizes are in the sweep. `pnp_05v5_w0p68_l0p68_3x3` measures 10.46 um by 10.46 um and `pnp_05v5_w3p4_l3p4_3x3` 18.62 um by 18.62 um, and both pass Magic's full rules (latch-up rules LU.2 and LU.3 included) and the KLayout deck.

### Delta Vbe and its bench

The `pnp` bench (`benches/pnp.sp`) feeds 8 uA into E1 and 8 uA into E2 of `pnp_05v5_w3p4_l3p4_3x3`, with B and C grounded. The centre unit then carries 8 uA and each outer unit 1 uA. It also feeds 1 uA into each emitter of `pnp_05v5_w0p68_l0p68_3x3`. The specification has no row for it. Our own stretch row `pnp_dvbe` holds `dvbe_excess_pct` within 3 % of (kT/q) ln 8, so every `signoff run signoff/primitives.toml` runs the bench at the three corners and prints the figure, and it gates nothing. The run that merged the array read 1.58 % to 2.22 % over the corners.

The currents keep both units well inside the ideal region of the kit's model. The W3p40L3p40 model's high-injection knee (ikf) is 386 uA per unit, so at 8 uA the centre unit's forward current term is 2.4% of it at tt and 3.1% at ss_hot, where ikf falls with temperature. At the other end, the outer units' 1 uA keeps the recombination current (ise = 0.77 fA, ne = 1.64) at 8% of their base current at tt and 11% at ss_hot. Its effect on the emitter current is a few tenths of a percent. The W0p68L0p68 model knees at 33 uA and has 219 Ohm of emitter resistance, so its array runs at 1 uA.

| Figure | Meaning |
|---|---|
| `vbe_centre_mv`, `vbe_outer_mv` | emitter voltage of the centre and the outer device of the W3p40L3p40 array, which is Veb with the base grounded |
| `dvbe_mv` | `vbe_centre_mv` - `vbe_outer_mv` |
| `dvbe_ideal_mv` | (kT/q) ln 8 at the simulation's temperature, with T = t + 273.15 K |
| `dvbe_excess_pct` | 100 x (`dvbe_mv` / `dvbe_ideal_mv` - 1) |
| `vbe_centre_w0p68_mv`, `vbe_outer_w0p68_mv`, `dvbe_w0p68_mv`, `dvbe_excess_w0p68_pct` | the same for the W0p68L0p68 array |

Note that the bench takes T = 300.15 K at 27 C, which gives 53.785 mV. The 53.75 mV often quoted is for kT/q = 25.85 mV (300 K).

The unit tests run the bench on stand-in arrays of ideal pnp devices (nf = 1 and nf = 1.05, no high injection, no recombination current and no series resistance) and check that ΔVbe is nf (kT/q) ln 8 at 27 C, 125 C and -40 C. With the centre and outer units exchanged, ΔVbe comes out as minus (kT/q) ln 8, and a deck without its cells fails.

Each run below was made on the extracted netlists with `signoff sim signoff/primitives.toml pnp --corner CORNER` at the corner in its row.

| Corner | Veb centre (mV) | Veb outer (mV) | ΔVbe (mV) | (kT/q) ln 8 (mV) | Excess |
|---|---|---|---|---|---|
| tt, 27 C | 734.33 | 679.57 | 54.761 | 53.785 | +1.82% |
| ss_hot, 125 C | 562.87 | 489.95 | 72.928 | 71.345 | +2.22% |
| ff_cold, -40 C | 842.68 | 800.24 | 42.441 | 41.779 | +1.58% |

The W0p68L0p68 array at 1 uA reads 56.698 mV (+5.42%) at tt, 75.233 mV (+5.45%) at ss_hot and 43.725 mV (+4.66%) at ff_cold, from the same runs.

### Hand check of delta Vbe

The kit's pnp_05v5 models (the combined models that signoff loads, continuous BJT models) are Gummel-Poon transistors of SPICE level 1. With the base and collector grounded, Vbc is zero, so the collector current is Is exp(Vbe / (nf Vt)) / qb and the base current is Is exp(Vbe / (nf Vt)) / bf + ise exp(Vbe / (ne Vt)). The base charge is qb = q1 (1 + (1 + 4 q2)^nkf) / 2, with q1 = 1 / (1 - Vbe / var) and q2 = Is exp(Vbe / (nf Vt)) / ikf. The emitter resistance re and base resistance rb add their drops to the junction voltage. Each term below is the part of ΔVbe that one effect adds, worked out from these equations and the W3p40L3p40 model's parameters at each corner's temperature (the model's tref is 30 C), not from a simulation.

| Term | Model parameters | tt (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|---|
| (kT/q) ln 8 | | 53.785 | 71.345 | 41.779 |
| emission coefficient, (nf - 1) (kT/q) ln 8 | nf = 1.0009, tnf1 = 5.97e-6 /K, tnf2 = -3.0e-8 /K2 | 0.047 | 0.085 | 0.014 |
| reverse Early voltage in q1, nf Vt ln(q1 centre / q1 outer) | var = 4.3 V | 0.394 | 0.663 | 0.245 |
| high injection in qb | ikf = 386 uA, tikf1 = -2.456e-3 /K, nkf = 0.426 | 0.441 | 0.755 | 0.287 |
| base current | bf = 18.7 x sw_nw_rs_mult^0.95, xtb = 1.69, ise = 0.77 fA, ne = 1.64 | 0.024 | 0.024 | 0.019 |
| emitter resistance, re x 7 uA | re = 5.38 Ohm | 0.038 | 0.038 | 0.038 |
| base resistance, rb x the difference of the base currents | rb = 73.3 Ohm | 0.033 | 0.016 | 0.060 |
| sum, by hand | | 54.761 | 72.928 | 42.441 |
| simulated (`dvbe_mv`) | | 54.761 | 72.928 | 42.441 |

The hand sums agree with the simulations to the last printed digit at every corner, and they are built term by term from (kT/q) ln 8. So a factor of 2 or a swapped sense in the bench would show at once. The excess over (kT/q) ln 8 comes almost wholly from two terms of about 0.4 mV each at tt. The model's reverse Early voltage is only 4.3 V, so q1 grows by about 1.5% between the outer units' Veb and the centre unit's, and the centre unit runs 2.4% of the way into high injection against 0.3% for the outer units. Both terms scale with Vt and grow at ss_hot, where ikf is 23% lower, so the excess rises from 1.58% at ff_cold to 2.22% at ss_hot. A circuit that takes ΔVbe as its PTAT voltage should expect this 1.6% to 2.2% gain error and its slight curvature. The emission coefficient is 1.0009, which adds only 0.05 mV, and the base current and both series resistances add under 0.1 mV together.

The W0p68L0p68 model departs further. Its nf is 1.028, which alone adds 1.5 mV (2.8%) at tt, and its re of 219 Ohm adds 0.19 mV across the 0.875 uA difference of the unit currents. The same terms give 56.698 mV at tt, 75.232 mV at ss_hot and 43.725 mV at ff_cold by hand. The W3p40L3p40 array is the better choice for a bias or a sensor, at 3.2 times the area (346.7 um2 against 109.4 um2).

## Shielded route (`ShieldedRoute`)

Every clock line that leaves the sampler's clock generator will run as a shielded route. `ShieldedRoute` draws the signal as a wire along a Manhattan path on met1, met2, met3 or met4, with a shield wire on each side on the same layer, a plane on the layer below (li under met1) and, if asked, a second plane on the layer above (met5 over met4). Rows of cuts tie the shields to the planes, so the shields and planes are one net, which is normally tied to ground at the level above. For example

    ShieldedRoute("met3", ((0, 0), (30.0, 0), (30.0, 20.0), (60.0, 20.0)), 0.3, 0.4, 0.3, 2.0)

is `route_met3_w0p3_s0p3_sh0p4_v2_e30_n20_e30`, an 80 um met3 line with two bends, 0.3 um wide, between 0.4 um shields 0.3 um away, over a met2 plane, with a cut to the plane at least every 2 um along each shield.

| Parameter | Allowed values |
|---|---|
| `layer` | met1, met2, met3 or met4 |
| `path` | 3 to 17 points (x, y) in um on the 5 nm grid, within 5000 um of the origin. Each segment runs along x or y and every inner point is a right-angle bend |
| `width` | signal width, from the layer's width rule (0.14 um on met1 and met2, 0.3 um on met3 and met4) to 2 um, a multiple of 0.01 um |
| `shield_width` | width of each shield, from the least in the table below to 2 um, a multiple of 0.01 um |
| `spacing` | signal to each shield, from the layer's spacing rule (0.14 um on met1 and met2, 0.3 um on met3 and met4) to 2 um |
| `via_pitch` | the greatest distance between neighbouring cuts along a shield, from the least in the table below to 5 um |
| `plane_above` | False (default) or True |
| `signal`, `shield` | net names, 1 to 8 capitals and digits starting with a capital, SIG and SHIELD by default, and not the same |
| `kit` | sky130A |

![A shielded route with its pin names](pictures/ShieldedRoute.png)

The picture shows `route_met2_w2_s2_sh2_v5_e20_n20`, a 2 um met2 signal with one bend between 2 um shields over its met1 plane, with SIG and SHIELD at both ends.

A shield must be wide enough for its cuts. Each metal encloses a cut on all four sides by the larger of its all-sides and one-direction rules (for example 0.085 um of met1 round a via, via.4a and via.5a), which sets the least shield width. The least pitch is twice a cut's size and spacing, so that every stretch between two fixed cuts can be divided evenly (see Layout) without two cuts coming closer than the spacing rule.

| Layer | Plane below, cut | Plane above, cut | Least shield width | Least `via_pitch` |
|---|---|---|---|---|
| met1 | li, mcon | met2, via | 0.29 um (0.32 um with the plane above) | 0.72 um |
| met2 | met1, via | met3, via2 | 0.32 um (0.37 um) | 0.64 um (0.8 um) |
| met3 | met2, via2 | met4, via3 | 0.33 um (0.38 um) | 0.8 um |
| met4 | met3, via3 | met5, via4 | 0.33 um (1.18 um) | 0.8 um (3.2 um) |

The 2 um limit on widths and spacing is the library's own and keeps every wire of the route under the 3 um at which the wide-metal spacing rules start. The 5 um limit on the pitch is also ours, so that no stretch of shield is more than 5 um of wire away from a plane. A segment must be at least as long as the corridor's width (signal, spacings and shields) plus two least pitches, 2.5 um in the example, and at most 500 um. Segments that do not meet must keep their corridors apart by the largest of the layer's wide-metal spacing, each plane's wide-metal spacing plus its margin on both sides, and the cut spacing, so a path can't run back along itself or close a loop.

The cell is drawn with the first point of the path at its origin, so a route can be given in the coordinates of the level above and placed at its first point. The name lists the segments as moves (e30 is 30 um east, then n, w and s), with `_pa` for a plane above and `_net_clk_vss` for nets other than SIG and SHIELD.

### Layout

The signal is a wire of `width` centred on the path, flush with the two end points and filled to a square at each bend. Each shield runs `spacing` from the signal's edge. At a bend the outer shield runs on past the corner, so it turns as one unbroken L round the signal's corner, and the inner shield turns inside the bend where it meets the spacing of the next segment. The planes cover the corridor of every segment, from the outer edge of one shield to the outer edge of the other and round the outer corner of every bend. The planes reach beyond the shields where a plane's enclosure of the cuts needs it. In the sweep that is only the met4 route, whose two planes reach 0.11 um beyond its 1.2 um shields for the met5 plane's enclosure of via4 (m5.3).

The cuts sit on each shield's centre line. There is one in every corner of a shield and one near each end, set in far enough for each metal's enclosure, and between these the cuts are spread evenly at no more than `via_pitch`. With a plane above, the cuts to the upper plane stand in the same places as those to the lower plane. The example has 84 via2 cuts, 1.9 um to 2 um apart along the shields.

| Pin | Layer | Place | Net |
|---|---|---|---|
| SIG (`signal`) | `layer` | the last 0.5 um of the signal at each end | the signal |
| SHIELD (`shield`) | `layer` | the last 0.5 um of each shield at each end, four pins | shields and planes, USE GROUND |

The LEF closes the whole corridor to routing on the route's layer, including the spacings between signal and shields, so a router can't run a wire beside the signal, and it closes the planes on their layers. Only the pins at the two ends are open. The layers that the route does not use stay open, so other wires may cross it. The SPICE view is a subcircuit with the two ports and no device line.

### The route list

`emit()` also writes `build/routes/NAME.json`. It records, in nm from the cell's origin, the path, the layer, the signal's net and width, the shield's net, width and spacing, and the via pitch. It then says where each part must be: a box for each side of each segment between its bends, the outer and inner corner box of each bend, and for each plane its layer, whether it lies below or above, its cut layer and the corridor box of each segment that it must cover. The shields check reads it.

### The shields check

`python -m odegen.shields` checks every `ShieldedRoute` of the sweep (`make shields`, which `make check` runs after the build). Cell names and `--build DIR` may be given. The check derives the signal, the shields and the corridor from the list's path and widths with KLayout paths, and refuses a list whose boxes disagree with them. Then it reads the route's GDS and prints a line for each of the following, ok or FAIL.

| Part | Fails where |
|---|---|
| signal | any part of a segment (with its square at a bend) is not drawn, or metal lies in the spacing between the signal and a shield |
| shields | any part of a listed shield box of either side of a segment, or of a bend's outer or inner corner box, is not drawn |
| planes | any part of a segment's corridor is not covered by a listed plane |
| cuts | a stretch of shield, with its corner boxes, has more than `via_pitch` without a cut to one of the planes |
| nets | any metal or cut joins the signal to a shield or a plane, any cut touches the signal, or a shape lies on a layer that the nets are not traced over |
| labels | an end label names another net than the signal and the shield, sits on no metal or on another wire than its own, lies away from its end, or an end lacks its SIG or SHIELD label |

It also fails on a missing or unreadable GDS or route list, a GDS without a cell of the route's name, a list with a missing or malformed key, and a sweep with no route. The check asks for coverage, so a notch of one grid step in a shield's edge fails as well as a cut across it. A passing run ends with `shields: 5 routes, 12 segments shielded`. The unit tests draw a two-bend route from a route list and a drawing written in tests/cases, and take it apart one grid step at a time (a gap in each side of each segment, a plane edge, the signal, each corner of both bends), move cuts to exactly the pitch and one step past it, and damage each input.

Because sign-off's LVS can't judge a route, the nets and labels parts stand in for it. They trace the cell's nets over li to met5 and the cuts between them, the way extraction would, counting a touch at a single point as a join, since a route must never owe its isolation to a gap of zero width. Three broken routes had passed the check before these parts existed, and only sign-off's extraction had caught the short ("the ports SIG and SHIELD are shorted"). Each is now a unit test on `route_met3_w0p3_s0p3_sh0p4_v2_e30_n20_e30`, and each fails:

| Case | Line of the check |
|---|---|
| a via2 under the met3 signal | `signal: via2 at [...] touches it, joining it to the met2 plane below` |
| the SHIELD label at the start changed to SIG | `labels: SIG label at (...) on met3 sits on the shield, not on the signal`, and no SHIELD label at the start |
| a met3 jumper just before the route's start from the signal to a shield | `signal: met3 at [...] joins it to the segment 0 right shield` |

Close cases are tested too: a cut touching the signal at one corner point, a jumper from the signal to a plane, a label one grid step off its wire, a label on its wire at the other end, a cut from each plane to the signal of every swept route, and an extra cut from a plane to a shield, which is legal and passes. The check does not itself hold that the shields and the planes form one net; the gap, plane and cut-pitch parts hold that.

### What signoff sees of a route

Every swept route passes drc, pex and lef and is held to its committed LEF. LVS can't judge a route, because signoff's lvs fails every cell whose schematic has no device ("the schematic holds no device"), so the row `primitives:lvs:route_*` in signoff/pending carries it as a tool finding and the shields check stands in. Extraction works as for any cell.

The `shield_gap` fault (tests/faults/shield_gap.patch) leaves out the left shield of every route's second segment and keeps its cuts. `signoff run signoff/primitives.toml` catches it through the shields check ("segment 1 left shield: gap at ..."). In a scratch copy with the patch applied and rebuilt, `signoff run signoff/primitives.toml --only drc,lvs` failed DRC on all four routes, but only on the cuts left without metal over them (KLayout's m1.4, m2.4_a, via2.4_a, m3.4_a, m4.3_a and via4.4_a, and Magic's enclosure rules). When the same copy also left out that shield's cuts, DRC passed all four routes (a scratch configuration with the four routes, `--only drc,lvs`), and the shields check reported both the gap and the stretch without cuts, for example "segment 1 left shield: 20 um without a via2 to the met2 plane (at most 2 um)". LVS failed every route in both copies as it does without the fault.

### Hand check of the capacitance

The extracted coupling of the signal to the shield net was compared with a hand estimate for two routes. Each was extracted with `signoff extract signoff/primitives.toml CELL` and summed with `python -m analysis.coupling build/extracted/CELL.spice`.

By hand, the signal sees the plane below as a parallel plate (eps w / h), each shield as a parallel plate over the wire's thickness (eps t / s), and fringe fields to both. The fringe is taken from the three-line formulas of Sakurai and Tamaru (IEEE Transactions on Electron Devices, 1983), whose ground and coupling terms together give the whole capacitance to the shield net, since the plane and both neighbours are that net. The heights are those of Magic's extraction style for the kit. On met3 the wire is 0.845 um thick with 0.42 um of oxide down to met2, and on met1 it is 0.36 um thick, 0.34 um above li. We take eps_r = 4 for the oxide. Magic's own area coefficient of met3 over met2 (86.19 aF/um2 over 0.42 um) corresponds to 4.09.

| Route | Length | Plate (fF/um) | Shields (fF/um) | Fringe (fF/um) | Hand (fF) | Extracted SIG to SHIELD (fF) |
|---|---|---|---|---|---|---|
| `route_met3_w0p3_s0p3_sh0p4_v2_e30_n20_e30` | 80 um | 0.025 | 0.200 | 0.099 | 25.9 | 22.31 |
| `route_met1_w0p14_s0p14_sh0p3_v1_e12_s8` | 20 um | 0.015 | 0.182 | 0.111 | 6.2 | 5.28 |

The hand figures are 16% and 17% above Magic's. The plate and the shield plates alone give 18.0 fF and 3.9 fF, 19% and 26% below it. Either way a factor of 2 would show, and so would a missing shield, whose plate alone is 0.1 fF/um on the met3 route. Note that the lateral coupling to the shields is most of the total, so the line's capacitance depends mainly on `spacing`. The shield net sees 15.19 fF to the substrate on the met3 route, and the signal only 0.04 fF, because the plane screens it.

## Sweep and sign-off

`odegen/sweep.py` lists the 92 cells that `make` builds, and `signoff/primitives.toml` lists the same cells (a unit test holds the two lists equal). They hold twelve transistor rows (one of them the mirror bench's bias), ten pairs, seven mirrors, seven resistor strings, nine MIM arrays (one of them the sampler's Cs and Ce), six cells in guard rings, both pnp arrays, five shielded routes and 34 abutment cells, each primitive with its smallest and largest accepted sizes among them. The one exception is the mirrors' cascode length, which may go to 10 um while the longest swept cascode is 4 um. The routes cover the four routing layers, the least widths and spacing (met1) and the greatest (2 um, met2), one and two bends, a U-turn, and routes with and without the plane above. The tenth pair, `pair_pfet_01v8_w8p645_l14p475_f24_d1_r2`, came from a random draw of 100 cells, where it was the one cell to fail DRC (see Transistor row). `signoff run signoff/primitives.toml` of 2026-12-23 passed drc, pex and lef on every cell and lvs on every cell but the five routes and the four pairs of routes, held the committed LEFs to the rebuilt ones, met every specification row (the three stretch rows included) and caught all four faults in 97 s on 8 cores. It ended SIGNOFF OPEN on the routes' LVS rows alone, tool findings (see Shielded route). doc/sweep_table.md lists every cell's area and wiring capacitance from that run.


## Pair offset

The `pair` bench (`benches/pair.sp`) puts the reference pair `pair_nfet_01v8_w4_l1_f8_d1_r2` into unity feedback. GA sits at 0.9 V, a 40 uA tail feeds the sources, and each drain has a 20 kOhm load to VDD. An ideal bench amplifier with a gain of 10^4 drives GB until both drains sit at the same voltage, so the gate difference it settles at is the pair's input offset. The specification's stretch row asks for at most 5 mV as 3 sigma over 30 mismatch samples.

| Run | Samples | Sigma (mV) | Figure |
|---|---|---|---|
| `signoff run signoff/primitives.toml`, extracted | 30 | 0.870 | 3 sigma 2.66 mV, met |
| `signoff sim signoff/primitives.toml pair --corner tt --samples 300`, extracted | 300 | 0.887 | 3 sigma 2.68 mV |
| `signoff sim signoff/primitives.toml pair --corner tt --schematic`, schematic | 30 | 0.916 | 3 sigma 2.98 mV |
| `signoff sim signoff/primitives.toml pair --corner tt --samples 0`, no mismatch | 1 | | -2.2e-9 mV |

As a hand check, the kit's nfet_01v8 model varies vth0 with a sigma of 3.356 mV / sqrt(w l) per instance (w and l in um). A 4 um by 1 um finger gets 1.68 mV, eight fingers in parallel give 0.59 mV per device, and the difference of two devices gives 0.84 mV. The 300-sample run reads 0.89 mV. The remaining difference is mostly the model's geometry factor on the threshold shift (see the mirror's Mismatch section), which is 1.098 for a 4 um by 1 um finger and gives 0.92 mV.
