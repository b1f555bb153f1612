# Clock generator

The sampler's switches are timed by three phases and their complements, which the clock generator makes from CLK. CLK high is the sampling phase. p1 closes Ss with its pMOS and the CM switches, Se1 and Se3 and the shorts. p1d closes Si and falls a little after p1, so Ss always opens first and fixes the sampling instant. p2 closes Sf, Se2 and Se4, and it must never overlap p1 or p1d, because Si and Sf together would short the input to the output. The generator is `odegen.blocks.clocks.ClockGenerator`, built from the inverters and NAND gates of `odegen.blocks.logic` on the block base. Every gate is a frozen dataclass whose fields are its sizes, and every device is a `Mosfet` row. `python -m odegen.build` writes the subcircuit to `build/spice/clock_generator.spice`. No layout exists yet, so every figure below is from the schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 25 MHz sample clock, 50 % duty, high samples |
| P1, P1B | output | sampling phase and its complement |
| P1D, P1DB | output | p1 with its falling edge delayed, and its complement |
| P2, P2B | output | hold phase and its complement |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Circuit

Each phase comes from a two-input NAND, an inverter after it, a split inverter and two drivers, one for each polarity. The NAND of p1 takes CLK and a delayed copy of P2B, so p1 can only turn on once the p2 drivers have pulled P2B high. The NAND of p2 takes CLK inverted and a delayed copy of P1DB, so p2 waits for the p1d drivers. The feedback is taken at the loaded driver outputs, so a slow edge at the switches holds the other phase back as well. p1d is p1 or p1 delayed (a NAND of the p1 NAND's output and its delayed copy), so it rises with p1 and falls one delay chain after it.

| Gate | Instance | Size (nfet / pfet, um, L 0.15 um) | Drives |
|---|---|---|---|
| NAND of p1 | `n1` | 2 / 2 | `a1`, the p1d chain, the p1d NAND |
| inverter after it | `a1` | 2 x 1 / 2 x 2 | P1B driver, `b1` |
| split | `b1` | 1.5 / 3 | P1 driver |
| P1 driver | `dp1` | 2 x 2 / 2 x 4 | P1 |
| P1B driver | `dp1b` | 4 x 1.5 / 4 x 3 | P1B |
| p1d chain | `w0`, `w1` | loaded inverter 0.42 / 0.84 with 3 um by 1 um of gate to each rail, then 0.84 / 1.68 | p1d NAND |
| NAND of p1d | `d1` | 1 / 1 | P1DB driver, `c1` |
| split | `c1` | 0.84 / 1.68 | P1D driver |
| P1D driver | `dp1d` | 1.5 / 3 | P1D |
| P1DB driver | `dp1db` | 2 x 1 / 2 x 2 | P1DB, the p2 feedback chain |
| CLK inverter | `ckn` | 1 / 2 | NAND of p2 |
| p2 feedback chain | `g0`, `g1` | loaded inverter 0.42 / 0.84 with 3.6 um by 1 um of gate to each rail, then 0.84 / 1.68 | NAND of p2 |
| NAND of p2 | `n2` | 1 / 1 | `a2` |
| inverter after it | `a2` | 1.5 / 3 | P2B driver, `b2` |
| split | `b2` | 1 / 2 | P2 driver |
| P2 and P2B drivers | `dp2`, `dp2b` | 2 x 1.5 / 2 x 3 | P2, P2B |
| p1 feedback chain | `h0`, `h1` | as the p2 feedback chain | NAND of p1 |

### Drivers

The drivers are sized for the gate loads that the sampling network and the OTA put on each phase, counted from the blocks' netlists, with the generator's own feedback chains on P1DB and P2B. The table gives the gate width on each net. The bootstrap of each boosted or bootstrapped switch takes its clock on `lift` and `zon`, and its complement on `reset`, `off` and `zup`. The shorts and the OTA's transmission gates take both polarities directly.

| Net | nfet gate (um) | pfet gate (um) | Driver (nfet / pfet, um) | Load per driver width |
|---|---|---|---|---|
| P1 | 46 | 0 | 4 / 8 | 3.8 |
| P1B | 10 | 72.8 | 6 / 12 | 4.6 |
| P1D | 10 | 0 | 1.5 / 3 | 2.2 |
| P1DB | 10.4 | 0.8 | 2 / 4 | 1.9 |
| P2 | 27 | 0 | 3 / 6 | 3.0 |
| P2B | 15.4 | 24.8 | 3 / 6 | 4.5 |

A fan-out of 4.6 or less gives edges of 34 ps to 106 ps (10 % to 90 %) over the corners, near the 0.1 ns edges of the bench clocks. P1DB has a small load, and its driver is the larger for it, because Si's bootstrap starts to discharge Si's gate on the rising edge of P1DB, and a slow edge there would eat into the non-overlap of p1d and p2. The stages before the drivers taper by 2 to 4 from the NAND. Each complement comes one stage earlier than its phase (P1B is driven from `a1`, P1 from `b1`), so it leads its phase by 44 ps to 53 ps at tt and 31 ps to 40 ps at ff_cold, on both edges (runs `clocks125_tt` and `clocks125_ff_cold`, at half supply).

### Delays

Each delay chain is one loaded inverter and an output inverter. The loaded inverter is a minimum inverter whose output carries the gate of a 3 um by 1 um nfet tied to VSS and of the same pfet tied to VDD (`LoadedInverter`). The two gates keep the load nearly even over the whole swing, since the nfet's gate capacitance is low below its threshold and the pfet's is low within a threshold of VDD. The output inverter gives the NAND a sharp edge and a firm level. We size the p1d chain for about 0.3 ns from p1 to p1d at half supply at tt, and the feedback chains for about 0.5 ns between p1d and p2 and between p2 and p1, with 3.6 um loads.

A first version used chains of long-channel inverters (0.42 / 0.84 um at L = 0.5 um and 0.6 um). Their outputs were lifted up to 0.34 V over VDD (2.135 V at tt in the `network` bench), when an edge coupled in through the large channel capacitance of a long device, which their weak drive could not hold against. The loaded stages keep that coupling under a few per cent of the node's capacitance. On each NAND the delayed input drives the nfet at the output and the sharp input the nfet at VSS. With the other order, the node between the two nfets was pushed 0.12 V below VSS whenever the delayed input fell while the sharp one was low.

## The clocks bench

The `clocks` bench (`benches/clocks.sp`) drives CLK from an ideal 25 MHz pulse and loads the phases with the real switch gates. These are the whole `Network` block and `ota_clock_load`, the OTA's clock devices as rows of the same primitives. `ClockLoad` collects every transistor of a block whose gate is a clock port and puts those of one kind, width, length, gate and body into one `Mosfet` row with as many fingers as they have together, with the channel on a LEVEL net. The gate area on each clock port is therefore the OTA's, and a test holds it. The OTA itself is left out, because its switched-capacitor nodes need the warm start and the closed loops of its own bench to sit at their levels, while its clock devices put the same gate area on the phases at any channel level. Merging the 24 transmission gates into rows also takes 150 kit transistors down to 62, which matters in the `network` bench.

The bench runs three transients of 130 ns with the inputs, the outputs and the OTA rows' channels at 0.9 V, 0.6 V and 1.2 V, and prints:

| Figure | What it is |
|---|---|
| `nonoverlap_ns` | least non-overlap at the switches over both pairs, both edges and the three runs (row `clock_nonoverlap`) |
| `nonoverlap_p1_p2_ns` and three more | the least of each pair and edge |
| `p1d_delay_ns` | least time from the last top-plate switch opening to the first input switch opening (row `clock_p1d_delay`) |
| `ss_open_ns` | earliest instant, within the period, at which the last top-plate switch opens |
| `rise_NET_ps`, `fall_NET_ps` | 10 % to 90 % edges of each phase net at 0.9 V |
| `clk_to_p1_ns`, `clk_to_p2_ns`, `clk_to_p2_off_ns`, `logic_*_ns` | delays between the phase nets at half supply |
| `idd_clocks_ma` | generator supply current averaged over the second period |
| `idd_boosts_ma`, `idd_clocks_total_ma`, `ivcmi_ma` | supply current of the network's boosts and bootstraps, the sum, and the current from VCMI |

`analysis/clocks.py` reads the phases at the switches themselves. A switch conducts while its gate overdrives either channel end, that is, while it is more than its threshold beyond the lower of source and drain for an nfet (the higher for a pfet), with the model's threshold at that instant, which is the same test that the stress script uses for a channel. For a boosted or bootstrapped switch this is the level where it really turns off (for Ss about 1.2 V plus a threshold raised by the body effect), and a switch at a low signal level turns on early and off late, which half supply at the logic nets would not show. A phase is on while any of its switches conducts:

| Group | Switches |
|---|---|
| p1 | Ss, its pMOS, the CM switches, Se1, Se3, the output and first-stage shorts, the OTA's p1 rows |
| p1d | Si of both sides |
| p2 | Sf of both sides, Se2, Se4, the OTA's p2 rows |
| top plate | Ss, its pMOS and the CM switches |

The non-overlap of a pair is the time from the last switch of one phase turning off to the first switch of the other turning on, taken for p1 and p2 and for p1d and p2 on both edges. The p1d delay runs from the last top-plate switch opening to the first input switch opening, because the top plates must float before either bottom plate does. The window starts inside p1 of the second period, after the bootstrap capacitors first charge, and every phase must turn on and off exactly once in each period, or the script fails. The script's tests cover values just past 0.2 ns and 0.1 ns, unequal values in both orders (between periods and between pairs), an overlap, a missing edge, a second turn-on in a period, a garbled or truncated raw file and a missing threshold.

## Timing

From `signoff sim signoff/sampler.toml clocks --corner CORNER --schematic --out build/signoff/clocks125_CORNER` (runs `clocks125_tt`, `clocks125_ss_hot` and `clocks125_ff_cold`), and at the two crossings from the commands of `make crossing-clocks`, which CI does not run, with `--out build/signoff/crossing_clocks125_ss` and `crossing_clocks125_ff` (the ss process with ss_hot's resistor and capacitor settings and the ff process with ff_cold's). Delays are in ns.

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V | ff, 125 C, 1.62 V |
|---|---|---|---|---|---|
| non-overlap at the switches, least | 0.446 | 0.669 | 0.312 | 0.698 | 0.415 |
| p1 to p2 | 0.767 | 1.176 | 0.537 | 1.179 | 0.707 |
| p1d to p2 | 0.446 | 0.677 | 0.312 | 0.698 | 0.418 |
| p2 to p1 | 0.451 | 0.669 | 0.320 | 0.708 | 0.415 |
| p2 to p1d | 0.675 | 1.019 | 0.476 | 1.080 | 0.654 |
| p1d delay at the switches | 0.333 | 0.516 | 0.235 | 0.495 | 0.303 |
| p1d delay at half supply | 0.304 | 0.484 | 0.206 | 0.472 | 0.277 |
| p1d to p2 at half supply | 0.498 | 0.755 | 0.351 | 0.752 | 0.482 |
| p2 to p1 at half supply | 0.537 | 0.807 | 0.381 | 0.802 | 0.525 |
| CLK falling to P1 falling | 0.257 | 0.341 | 0.203 | 0.362 | 0.268 |
| CLK falling to P2 rising | 1.059 | 1.579 | 0.760 | 1.586 | 1.027 |
| CLK rising to P2 falling | 0.264 | 0.357 | 0.207 | 0.377 | 0.276 |

Both rows are met at every corner and at both crossings, with the least non-overlap 0.312 ns and the least p1d delay 0.235 ns, both at ff_cold. The generator's delays are all gate delays, so they scale together. ss_hot and the slow and cold crossing are about 1.5 times tt, and ff_cold 0.7 times. The crossings land near ss_hot and tt. At ss, -40 C the lower mobility at 125 C is gone but the threshold is higher, and at ff, 125 C the fast process is slowed by the heat and the low supply. The least non-overlap is p1d to p2 at tt, ff_cold and the slow crossing, where Si is the last to open (its gate falls from VIN + 1.6 V) and a pfet of the OTA's p2 rows at 1.2 V is the first to close (it conducts once P2B is a threshold below 1.2 V, early in its fall). At ss_hot and the fast crossing p2 to p1 is 8 ps and 3 ps shorter. There Sf at 0.6 V is the last to open, and Ss's pMOS, which conducts once P1B is a threshold below VCMI, the first to close. The non-overlap at the switches is 0.04 ns to 0.14 ns under the one at half supply for the same reasons.

CLK to P2 rising is 1.06 ns at tt and 1.58 ns at ss_hot, against the 1 ns that the settling budget gives the clock path and the non-overlap together. Most of it is the p1d delay and the non-overlap (about 0.3 ns and 0.5 ns by design), and only the 0.26 ns from CLK to P1 is left to shorten. The excess is 0.06 ns at tt, well inside the budget's 1 ns margin. At ss_hot it is 0.58 ns, and there the budget does not close. With this gap and the exchange switches' resistance at ss_hot (the switches document, section on on-resistance), the OTA, the switches and this generator joined at schematic level miss the 15 ns settling row at ss_hot, and the pending list holds the row as failing.

Edges of the phase nets (10 % to 90 %, rise / fall in ps, at 0.9 V):

| Net | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V | ff, 125 C, 1.62 V |
|---|---|---|---|---|---|
| P1 | 69 / 49 | 89 / 70 | 58 / 38 | 94 / 58 | 76 / 58 |
| P1B | 73 / 56 | 96 / 86 | 59 / 43 | 99 / 64 | 86 / 75 |
| P1D | 61 / 44 | 85 / 66 | 50 / 34 | 84 / 52 | 69 / 52 |
| P1DB | 70 / 61 | 100 / 85 | 55 / 50 | 91 / 73 | 83 / 68 |
| P2 | 61 / 47 | 83 / 65 | 51 / 37 | 85 / 57 | 72 / 52 |
| P2B | 82 / 58 | 106 / 90 | 70 / 44 | 112 / 68 | 93 / 74 |

Supply current, averaged over one period, in uA:

| Current | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V | ff, 125 C, 1.62 V |
|---|---|---|---|---|---|
| clock generator | 23.0 | 21.0 | 25.7 | 19.3 | 25.4 |
| boosts and bootstraps | 25.0 | 24.1 | 27.0 | 20.3 | 25.2 |
| both | 48.0 | 45.1 | 52.7 | 39.6 | 50.7 |
| from VCMI, into the boosts' bottom plates | 11.0 | 6.2 | 7.6 | 16.7 | 5.6 |

The clocks, boost and bootstrap share of the supply budget is 0.6 mA, and they take at most 53 uA of it. The schematic has no junction or wiring capacitance, and the layout will add some of both.

### Hand checks

The loaded stage of the p1d chain, as an RC with a step input, has R = 0.75 VDD / Idsat and C the load averaged over half the swing. The kit's model gives Idsat = 476 uA/um for the nfet and 183 uA/um for the pfet at tt, and the 3 um by 1 um gates carry 22.5 fF (nfet) and about 7.5 fF (pfet) while the output falls from VDD to half supply, about 13 fF and 19 fF while it rises from VSS. With the next stage's 2.4 fF, the output falls in 0.69 x 6.75 kOhm x 32.4 fF = 151 ps and rises in 0.69 x 8.78 kOhm x 34.4 fF = 208 ps. The same stage in the tt run of the clocks bench (`clocks125_tt`, from node `n1` to node `w_1` at half supply) takes 231 ps and 283 ps. The step input is the fastest case, and the real input (node `n1`) takes 125 ps to rise from 10 % to 90 %, so the stage starts late by a good part of that. The 3.6 um stage falls in 179 ps by hand against 246 ps and 253 ps in the two feedback chains.

The generator's supply current is the charge of every net it switches, once up and once down in each period, so I = f VDD C. The nets carry 154 um of nfet gate and 163 um of pfet gate at L = 0.15 um, about 0.75 fF/um and 0.95 fF/um averaged over the swing (the model's gate capacitance off, saturated and in the linear region), which gives 271 fF. The loaded stages add 10.2 um2 of each kind at about 5.9 fF/um2 and 4.6 fF/um2, 107 fF. The schematic's drains have no junction area. So C is 378 fF and I = 25 MHz x 1.8 V x 378 fF = 17.0 uA, against 23.0 uA simulated at tt. The rest is the current that flows through both devices of a gate while its input crosses the middle, which the slow edges of the loaded stages make larger than usual.

## The network on real clocks

The `network` bench (the switches document, section on benches) now drives CLK into the clock generator, with `ota_clock_load` on the phases beside the network, in place of the six pulse sources. Its deck, post script and rows are otherwise unchanged. CLK falls at 19.3 ns of each period, so that Ss opens at tt within a few picoseconds of where it opened on the bench clocks. The held output is still read at 39.4 ns, before P2 falls at any corner, and the ideal sample is still the input at 19.5 ns.

The comparison below was made on the design before the p-well and at VCMI = 1.2 V, with `signoff sim signoff/sampler.toml network --corner CORNER --schematic`. The bench clocks are runs `benchclk_CORNER` of the deck before this change (the same figures as runs `base_CORNER` of the switches document, section on the stress attempts), and the generator's are runs `realclk_CORNER`. The switches document gives the present design's figures on the generator's clocks.

| Corner | Clocks | Error, CEC (mV rms) | Gain error (%) | Phase error (deg) | SFDR, CEC (dB) | Error, Ce = 0 (mV rms) | Phase, Ce = 0 (deg) | SFDR, Ce = 0 (dB) | CEC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | bench | 1.31 | +0.042 | -0.176 | 98.8 | 14.09 | -1.903 | 86.7 | 12.1 |
| tt | generator | 1.21 | +0.043 | -0.161 | 94.5 | 14.02 | -1.894 | 86.9 | 7.5 |
| ss_hot | bench | 4.72 | +0.244 | -0.622 | 98.7 | 30.47 | -4.118 | 82.8 | 15.8 |
| ss_hot | generator | 2.50 | +0.238 | -0.309 | 95.2 | 28.21 | -3.811 | 84.1 | 11.1 |
| ff_cold | bench | 0.27 | -0.007 | +0.037 | 99.0 | 6.56 | -0.886 | 93.4 | 5.6 |
| ff_cold | generator | 0.98 | -0.006 | -0.133 | 107.7 | 7.84 | -1.058 | 96.4 | 11.3 |

HD3 is the largest spur in every run, so it equals minus the SFDR.

The gain error is the same on both clocks, and the phase error moves by the same amount with CEC and with Ce = 0. That is a shift of the sampling instant, since the ideal sample stays at 19.5 ns while Ss opens where its gate falls through its threshold. The clocks bench prints that instant (`ss_open_ns`), and the same deck with the six bench sources in place of the generator gives it for the bench clocks (a scratch copy of the deck of runs `clocks_CORNER`, not kept):

| Corner | Ss opens, bench clocks (ns) | Ss opens, generator (ns) | Shift (ps) | 360 fin shift (deg) | Phase change, CEC (deg) | Phase change, Ce = 0 (deg) |
|---|---|---|---|---|---|---|
| tt | 19.593 | 19.595 | +1.2 | +0.005 | +0.015 | +0.009 |
| ss_hot | 19.607 | 19.677 | +69.5 | +0.293 | +0.313 | +0.307 |
| ff_cold | 19.584 | 19.543 | -40.9 | -0.173 | -0.170 | -0.172 |

At ss_hot the generator's path from CLK to P1 is slower than at tt while the bench clocks fall at 19.5 ns at every corner, and at ff_cold it is faster and its edges are sharper. The sampled error is almost all phase error, A / sqrt(2) times the gain and phase errors in quadrature with A = 0.6 V, so it follows the same shift: 2.50 mV at ss_hot is 0.4243 V x 5.90e-3, and 0.98 mV at ff_cold is 0.4243 V x 2.32e-3. A constant delay from the CLK edge is no error of the sampler, so neither change is a change of the network.

The SFDR with CEC moved by -4.3 dB, -3.5 dB and +8.7 dB, and the CEC gain with it. These spurs are 2.5 uV to 11 uV on the held output, where the switches document puts the accuracy of this bench at `reltol=1e-4` (single held values moved by up to 10 uV at 1e-5). The CEC_EN high and low runs at tt with `reltol=1e-5` give 100.8 dB on the bench clocks and 100.6 dB on the generator (scratch copies of the decks of runs `benchclk_tt` and `realclk_tt`, not kept), so the 4.3 dB at tt is the tolerance and not the clocks. Every SFDR with CEC is more than 30 dB above the 60 dB limit.

The non-overlap that the network bench prints from its CEC_EN high run (near-Nyquist tone, the same script) agrees with the clocks bench within 11 ps. It reads 0.447 ns at tt, 0.667 ns at ss_hot and 0.318 ns at ff_cold, and p1d delays of 0.341 ns, 0.527 ns and 0.240 ns (runs `g125_CORNER` of the present design, against runs `clocks125_CORNER`). With the bench clocks, the clocks bench reads 0.151 ns, 0.128 ns and 0.158 ns of non-overlap from p1d to p2, because the bench put P2's rising edge only 0.2 ns after P1D's falling edge at half supply, and would miss the 0.2 ns row.

### Stress on real clocks

Largest values over the three transients on the design before the p-well, at VCMI = 1.2 V (V):

| Corner | Clocks | Vgs | Vgd | Vds | Vgb without channel | Junction |
|---|---|---|---|---|---|---|
| tt | bench | 1.869 | 1.869 | 1.874 | 2.117 | 2.81 |
| tt | generator | 1.895 | 1.898 | 1.900 | 2.115 | 2.82 |
| ss_hot | bench | 1.710 | 1.695 | 1.889 | 2.098 | 2.66 |
| ss_hot | generator | 1.706 | 1.706 | 1.861 | 2.096 | 2.67 |
| ff_cold | bench | 2.038 | 2.038 | 2.043 | 2.119 | 2.95 |
| ff_cold | generator | 2.194 | 2.194 | 2.093 | 2.114 | 2.96 |

At tt and ss_hot the figures move by less than 30 mV, and Vgs, Vgd and Vds stay under 1.98 V. At ff_cold the largest Vgs and Vgd are on the dummy of `ztrack` in the boost of Se1 and Se3, whose node z reaches 2.194 V in the toggle run at 199.97 ns. The generator's P1 rises through half supply at 199.94 ns at ff_cold, inside the CEC_EN step from 199.9 ns to 200.0 ns, so the edges of CK and EN couple into z through `zoff` and `zhold` at the same moment, before `zon` and `zen` conduct. The bench clocks put P1's edge just after the step. In the two runs without the toggle, ff_cold reads 2.072 V, 2.077 V and 2.084 V (a scratch copy of the deck of run `realclk_ff_cold` without the toggle run, not kept), on the same z overshoot of the bootstraps as with the bench clocks, because the generator's edges at ff_cold are faster (40 ps to 65 ps against 80 ps). Vgb without a channel is the CM switch's, as before. In the clocks bench the generator's own devices reach at most 1.875 V at tt and 2.061 V at ff_cold (runs `clocks125_tt` and `clocks125_ff_cold`), on `xh1_n`, which drives node `f2`, the delayed input of the p1 NAND, which the NAND's output edge lifts 80 mV over VDD through the gates on it. At ff_cold, where VDD is 1.98 V, any such overshoot is a miss.

With the switches on VPW, the reworked bootstraps of the switches document and VCMI = 1.25 V, the same bench on the generator's clocks reads the figures below (runs `g125_CORNER`). The bootstraps no longer lead. Every largest value at ff_cold now lies in the clock generator itself, on `xh1_n` (the output inverter of the p1 feedback chain) and on the nfet of the p1 NAND that its output `f2` drives, whose nodes rise about 80 mV over VDD at the CLK edges.

| Corner | Vgs | Vgd | Vds | Vgb without channel | Junction | Forward |
|---|---|---|---|---|---|---|
| tt | 1.875 | 1.875 | 1.880 | 1.875 | 2.81 | 0.50 |
| ss_hot | 1.701 | 1.701 | 1.866 | 1.807 | 2.66 | 0.44 |
| ff_cold | 2.061 | 2.061 | 2.061 | 2.061 | 2.95 | 0.58 |

The phase nets carry the same overshoot to the switches. At ff_cold P1 reaches 2.051 V as it starts to fall and P2B 2.033 V, so the network's own devices whose gates are on them read 2.033 V in Vgs and Vgd (`reset` and `off` of Sf's bootstraps and of the Se2 boost) and 2.051 V in Vgb without a channel (`lift` and `zon` of the boosts, the nfet of the first-stage short).

A plain chain of minimum inverters shows that this is not special to our generator. `ngspice -b analysis/inverter_overshoot.sp` drives four inverters (1 um nfet, 2 um pfet, 0.15 um) with a 0.1 ns edge at ff, -40 C and 1.98 V, and their outputs rise 182 mV over VDD without drain junctions and 154 mV with them (ad, as, pd and ps of a drawn strip), so the missing junctions of the schematic account for little of it. Wherever VDD equals the limit, a CMOS stage with fast edges puts more than 1.98 V across its devices for tens of picoseconds. Slower edges inside the generator would shrink the overshoot but widen the spread of its delays, and a logic supply a little below VDD for the generator is the next attempt. Both are left open, and the four stress rows stand on the pending list with these figures.

## Run time

Wall time of each transient of the `network` bench on the generator (`tran_on_s`, `tran_off_s` and `tran_toggle_s`, runs `realclk_CORNER` and `benchclk_CORNER` of the design before the p-well), with the three corners running side by side on one core each:

| Corner | CEC_EN high, 33 periods (s) | CEC_EN low, 33 periods (s) | Toggle, 7 periods (s) | Bench clocks, the same three (s) |
|---|---|---|---|---|
| tt | 96.7 | 86.9 | 20.5 | 55.7, 45.8, 10.1 |
| ss_hot | 98.6 | 85.3 | 18.9 | 53.7, 43.6, 11.9 |
| ff_cold | 100.0 | 88.3 | 20.5 | 58.8, 46.6, 10.8 |

The generator and the OTA's clock rows nearly double the network bench's run time, to about 3.5 minutes per corner, with about 5 % more time points. The clocks bench takes 26 s per corner, run alone (`clocks_time_tt`).
