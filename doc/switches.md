# Switches of the sampling network

The sampling network puts each input on the bottom plate of its sampling capacitor Cs through Si while p1d is high, shorts the top plates A and B through Ss and pulls them to VCMI through two CM switches during p1, and exchanges the error capacitors Ce between the two sides in p2, when Sf closes the hold loop (the CEC analysis document, section on the derivation). Every one of these switches is an nfet_01v8 whose gate a capacitor charged to VDD lifts above the level it passes, so its on-resistance hardly depends on that level. Si and Sf have a bootstrap, which puts the gate at the signal plus about 0.9 VDD. Ss, the CM switches and the four exchange switches have a boost, which puts the gate at VCMI plus 0.70 to 0.79 VDD. All of them sit in a p-well of their own on VPW, a quarter of VCMI, which keeps their gate-to-body voltage under the stress limit while they are off.

VCMI is 1.25 V, the OTA's input common mode (the OTA document, section on VCMI), and every bench gives it as the parameter `vcmi`. The phases come from the clock generator (the clock generator document). The blocks live in `odegen/blocks/switches.py`. Each is a frozen dataclass on the block base, lists primitive instances only (`Mosfet` rows and `MimArray` units, with no ideal element and no `m=`), and refuses a bad size with `DesignError`. `python -m odegen.build` writes the SPICE of every block under `build/spice`, beside the primitive sweep. No layout exists yet, so every figure below is from the schematic.

## Circuits

### Bootstrap core

The core (`Bootstrap`) works like this:

- While CK is low, `reset` holds the bottom plate at VSS and `charge` (a pfet on the top plate's own n-well) fills the top plate to VDD. The gate is held at VSS through `off` and its cascode, which is wider than `off` so that the cascode's source stays up while the gate is still high. z (the gate of the pass pfet) is held at VDD by `zoff`, a pfet whose own gate is the gate net.
- When CK rises, `lift` pulls the cascode node to VDD less a threshold, so the gate takes its first charge from VDD. `zon` pulls z down towards the bottom plate against `zoff`, the pass pfet starts to put the top plate on the gate, and the rising gate turns `zoff` off, so z falls the rest of the way. `bottom` puts the bottom plate on IN, and `ztrack` keeps z on the bottom plate, so the pass pfet sees one capacitor voltage.
- When CK falls, `zup` (an nfet on CKB) lifts z at once to VDD less a threshold, which turns the pass pfet off for any top plate level below about VDD, and `zoff` takes z the rest of the way as the gate falls.
- The gate then sits at IN plus VDD Cb/(Cb + Cg) while CK is high, where Cg is everything on the gate net.

| Block | Switch | Core | Gate while on |
|---|---|---|---|
| `InputSwitch` (Si) | nfet_01v8, 4 x 5 um, 0.15 um, in the p-well on VPW | 14 um MIM unit, IN = the input | VIN + 0.88 to 0.91 VDD |
| `FeedbackSwitch` (Sf) | nfet_01v8, 4 x 5 um, in the p-well on VPW | 14 um MIM unit, IN = the OTA output | VOUT + 0.88 to 0.91 VDD |
| `BoostCircuit` for Ss and the CM switches | | 6.5 um MIM unit, IN = VCMI | VCMI + 0.70 to 0.73 VDD |
| `BoostCircuit` for Se1 and Se3, and for Se2 and Se4 | | 8.5 um MIM unit, IN = VCMI | VCMI + 0.77 to 0.79 VDD |

The levels of Si and Sf are the means over the second half of each on phase in the network bench, and those of the boosts are the bench's `ss_boost`, `se1_boost` and `se2_boost` (runs `g125_CORNER`, all three corners). A boost is the same core with an enable. EN low holds the gate at VSS through `hold` (and with it z at VDD through `zoff`), cuts `lift` off, and keeps the bottom plate on VSS through `park` for the whole period. The boost of Ss has EN on VDD, so its delay from CK is the same as that of the exchange boosts, and Se1 and Se3 open with Ss.

Three parts of the core keep the gate oxide of its own devices near VDD at ff_cold, where VDD is the 1.98 V stress limit itself. Without `lift` the gate took all its charge from the capacitor before `bottom` conducted, the floating bottom plate followed the top plate about 0.45 V below VSS, and `zon` saw 2.43 V between gate and source. `zoff` had its gate on CK at first. As CK rose, the channel charge of `zoff` and the overlap of `zon` then drove about (0.9 fF + overlaps) x 19.8 V/ns into z, which `zoff` itself had to carry back to VDD through 1.4 kohm at CK = 0.25 V (a DC operating point of the two devices at ff_cold). That gives 24 mV, against 31 mV simulated at that instant and 58 mV at the peak, when `zoff` has weakened further. The current scales with the width of `zoff` and its resistance inversely, so widening it does nothing. In a deck of Si alone at ff_cold, z peaked at 2.038 V with `zoff` of 2 um, 2.039 V with 4 um and 2.045 V with 8 um. With its gate on the gate net, `zoff` stays fully on while CK rises, `zon` starts to pull z down first, and `zoff` turns off only as the gate rises, when z is already on its way down. The same deck then peaks at 1.981 V. `zup` restores the quick pull-up of z when CK falls, which `zoff` on the gate net would only give once the gate has fallen, and its gate on CKB cancels the edge that `zon`'s gate couples into z. A boost's own `zhold` is no longer needed, because `zoff` holds z high whenever the gate is held low.

### Sampling switch, exchange switches and shorts

| Block | Devices | Gates |
|---|---|---|
| `SamplingSwitch` | Ss nfet 3 um between A and B; pfet 0.84 um across it; CM nfets 1 um from A and from B to VCMI; the nfets in the p-well on VPW | Ss and CM on the boosted p1 level, the pfet on p1 complement, so its edge is opposite to that of Ss |
| `ExchangeSwitches` | Se1 (A to CEP), Se3 (B to CEN), Se2 (B to CEP), Se4 (A to CEN), nfets of 5 um in the p-well on VPW; pfet ties of 0.42 um from CEP and CEN to VCMI | Se1 and Se3 on the boosted p1 level, Se2 and Se4 on the boosted p2 level, ties on CEC_EN |
| `Shorts` | transmission gates (nfet 2 x 5 um, pfet 2 x 10 um) across OUTP and OUTN and across the first-stage outputs | p1 and its complement |
| `Network` | all of the above for both sides, the 8 x 8 `MimArray` of Cs and Ce (2.0 pF each), and the CEC_EN inverter (nfet 1 um, pfet 0.84 um from VCMI) | ports VINP, VINN, AP, AN, OUTP, OUTN, O1P, O1N, VCMI, VPW, the six clocks, CEC_EN, VDD, VSS. The OTA's subcircuit has no port for its first-stage outputs and shorts them in p1 with its own gate, so a top level built from these views leaves O1P and O1N open, and the network's first-stage short then joins nothing. |

The boost of Ss is set near 0.7 VDD rather than VDD, and Ss is 3 um wide to keep its resistance. Near Nyquist the bottom plates step by up to 0.6 V at the start of every p1 and kick A and B apart before Ss pulls them back, and a boost near VDD would then put more than 1.98 V on Ss, the CM switches and Se3.

While CEC_EN is low both exchange boosts keep their gates at VSS, so Ce is disconnected, and the ties hold CEP and CEN at VCMI. Enabling the exchange again therefore finds the Ce plates at the level of A and B. The Ce plates at A and B are the MIM top plates. The CEC_EN inverter drives only the `hold` and `park` gates of the exchange boosts, so its high level is VCMI rather than VDD, and its output's overshoot at the toggle stays near VCMI.

The network places every block's devices flat, so each inner net has a name at its top level (for example `sip_gate`, `gss`, `bss_boot_top`) that a bench can probe as `xdut.NET`.

### The p-well on VPW

Si, Sf, Ss, the two CM switches and Se1 to Se4 sit in a p-well of their own, inside a deep n-well on VDD, and their body is the port VPW. In the layout this is the `GuardRing` with deep n-well, whose inner p+ ring is the VPW tap. Every other nfet stays on VSS, because the bootstrap's `bottom`, `ztrack`, `reset` and `park` reach the bottom plate, which is reset to VSS.

VPW is a quarter of VCMI (0.31 V). A switch near VCMI forms its channel when its gate is at VCMI + vth(Vsb), so while it has none its gate-to-body voltage reaches VCMI + vth - VPW. On VSS the CM switch reached 2.12 V that way (vth = 0.92 V at Vsb = 1.2 V, at VCMI = 1.2 V). On VPW the switches reach 1.83 V, 1.81 V and 1.84 V at tt, ss_hot and ff_cold (runs `g125_CORNER`). The lowest source or drain of these switches is the bottom plate of Cs, which dips to 0.51 V at the start of p1, and A and B swing down to 0.86 V at the kick (ss_hot). No junction on VPW is forward-biased at any instant, and the least reverse bias is 0.20 V at every corner (the raw files of runs `g125_CORNER`). A higher VPW would leave less reverse bias, and a lower one less room under the 1.98 V limit on the gate-to-body voltage.

The divider that will supply VPW is not built yet. It will be a res_xhigh_po string from VCMI to VSS tapped at a quarter, with a MIM decoupling capacitor at the tap. The bench's VPW source carries about 1 nA on average, and the largest charge that flows in and out within one period is 35 fC at every corner (tt, ss_hot, ff_cold, from a copy of the network deck of runs `a4_CORNER` that saves the source's current, on the bench clocks at VCMI = 1.2 V). A 2 pF capacitor, about 1000 um2 of MIM, turns that into 17 mV of ripple, and the string can take a few megohms. As a hand check, the gates on VPW hold about 130 fF of oxide (105 um of gate at 0.15 um), and a gate that rises from VSS to its threshold couples roughly 0.4 Cox across the depletion layer over about 1.6 V into the well. For the two Si switches that turn on together this gives 0.4 x 50 fF x 1.6 V = 32 fC, against the 35 fC measured.

## Benches

| Bench | Cells | What it prints |
|---|---|---|
| `network` | `sampling_network`, `clock_generator`, `ota_clock_load` | sampled error, gain and phase error, HD3 and SFDR with CEC_EN high and low, the CEC gain, the boosted gate levels, the OTA input common mode around a CEC_EN toggle, the largest stress of each kind with the five devices that see most of it, the clock phases at the switches, and each transient's run time |
| `switches` | the blocks one by one | the largest on-resistance of each switch over its signal range |

The `network` bench follows the sampling-network study (the CEC analysis document, section on the sampling-network study). The input is the near-Nyquist tone (bin 15 of 32 at 25 MS/s, 11.72 MHz), 0.3 V peak on each side about 0.9 V, so the bottom plates step by up to 0.6 V at the start of every p1. The hold is done by an ideal bench amplifier with 1 GHz unity gain and a gain of 1e4, whose outputs sit at VCMO while p1 is high. A and B each carry 0.15 pF to ground for the OTA's input and the wiring. Without it the island of A, Cs and the bottom plate has almost no capacitance to ground once Sf and Se2 and Se4 open, and their charge moved its common mode by 0.5 V. CLK drives the clock generator, with the OTA's clock devices (`ota_clock_load`) on the phases beside the network, and falls at 19.3 ns of each period, so that Ss opens near 19.6 ns. VPW comes from an ideal source at `vcmi / 4`. The bench runs 33 periods with CEC_EN high, 33 with CEC_EN low, and 7 with CEC_EN low for five periods and high from 200 ns, all with 0.1 ns steps (as the study), one thread and `reltol=1e-4`. The held differential output is read at 39.4 ns of periods 1 to 32 by the study's own code (`held_samples`, `measure`), against the input at 19.5 ns.

The `switches` bench puts 1 mV across each switch near the end of its phase in the second period, with its own bootstrap or boost and pulse sources for the clocks, at five levels: Si and Sf from 0.6 V to 1.2 V, Ss, the CM switches and Se1 to Se4 from VCMI - 0.1 V to VCMI + 0.1 V, the output short from 0.6 V to 1.2 V, and the first-stage short from 0.9 V to 1.5 V. The last range lies about VCM1 = 1.2 V and holds the OTA's first-stage common mode at every corner (1.22 V, 1.06 V and 1.41 V at tt, ss_hot and ff_cold, the `vcm_o1` figure of the `ota` bench, runs `ota_o1` and `ota_o1_ff`). `analysis/ron.py` takes the largest value of each switch. A switch that carries no current forward at some level gets a note and no figure, and for Sf that fails the bench. The bench integrates with Gear. With the trapezoidal rule the current through each bench source kept ringing by a few microamperes long after the clock edges, more than the 1 mV reading carries. Si then read 34 ohm at 1.2 V and 60 ohm at 1.05 V and the CM switch carried current backwards at VCMI (run `r4_tt`), and Se4 read 6261 ohm against 314 ohm for Se1 at the slow and cold crossing, although they are the same device.

## Sampled error and SFDR

All figures of this section and the next three come from `signoff sim signoff/sampler.toml network --corner CORNER --schematic --out build/signoff/g125_CORNER` (runs `g125_tt`, `g125_ss_hot` and `g125_ff_cold`).

| Corner | Error, CEC (mV rms) | Gain error (%) | Phase error (deg) | HD3 (dB) | SFDR, CEC (dB) | Error, Ce = 0 (mV rms) | Phase, Ce = 0 (deg) | SFDR, Ce = 0 (dB) | CEC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.06 | +0.041 | -0.141 | -99.2 | 97.5 | 13.90 | -1.877 | 84.1 | 13.4 |
| ss_hot | 2.29 | +0.242 | -0.276 | -104.2 | 100.9 | 28.32 | -3.827 | 85.3 | 15.7 |
| ff_cold | 0.91 | -0.006 | -0.122 | -114.1 | 111.1 | 7.78 | -1.050 | 93.8 | 17.3 |

The study gave 1.91 mV and 104.3 dB with CEC and 14.49 mV and 87.5 dB with Ce = 0 at tt. With Ce = 0 the real network lands close to it (13.90 mV, -1.88 against -1.96 degrees), although Ss is a 3 um device at a gate of VCMI + 0.72 VDD here and a 2 um device at VCMI + VDD with VCMI = 0.95 V in the study. Ss reads 463 ohm at VCMI and 569 ohm at VCMI + 0.1 V with its pfet at tt (run `r6_tt`), against 431 ohm for the study's Ss alone. With CEC the sampled error is lower than in the study (1.06 against 1.91 mV). The residual follows Ri, and the real Si reads 48 ohm at its worst against the study's 43 ohm, but the bench also has the 0.15 pF at A and B and the real Sf, which the study's ideal hold had not. The study's table does not separate these, so the difference is not yet explained term by term.

The sampled error is almost all phase error, and the phase error moves with the instant at which Ss opens, while the ideal sample stays at 19.5 ns. The clock generator's path from CLK to P1 is slower at ss_hot and faster at ff_cold than at tt (the clock generator document, section on the network on real clocks). On the bench clocks of the stress attempts, whose edges fell at 19.5 ns at every corner, ss_hot read 4.61 mV and -0.606 degrees and ff_cold 0.29 mV and +0.040 degrees (runs `a4_CORNER`, at VCMI = 1.2 V).

With Ce = 0, HD3 is the largest spur at every corner. With CEC the largest spurs are 8.0 uV at bin 14 (tt), 5.4 uV at bin 8 (ss_hot) and 1.7 uV at bin 1 (ff_cold) on the held output, and HD3 is 6.6 uV, 3.7 uV and 1.2 uV. A change of `reltol` from 1e-4 to 1e-5 moves single held values by up to 10 uV (section on the stress attempts), so an SFDR above about 95 dB is at the accuracy of this bench, and the study ran at `reltol=1e-6`. Every SFDR is more than 20 dB above the 60 dB limit.

## Boost levels and the kick

The bench prints the measured levels (`ss_boost` and the gate `ss_gate` against `ss_gate_target`, which is VCMI + VDD):

| Corner | Ss gate (V) | VCMI + VDD (V) | Ss boost (of VDD) | Se1, Se3 boost | Se2, Se4 boost |
|---|---|---|---|---|---|
| tt | 2.548 | 3.05 | 0.721 | 0.784 | 0.785 |
| ss_hot | 2.431 | 2.87 | 0.729 | 0.792 | 0.772 |
| ff_cold | 2.637 | 3.23 | 0.700 | 0.766 | 0.767 |

As a hand check, the charge-sharing formula gives VDD Cb/(Cb + Cg). The 6.5 um MIM unit holds Cb = 2.0 fF/um2 x 42.25 um2 + 0.19 fF/um x 26 um = 89.5 fF. The gate net carries Ss and the two CM switches (5 um of gate, about 9 fF with overlaps), the boost's own `bottom` gate (4 um, about 7 fF), the gate of `zoff` (2 um, about 3 fF), `ztrack`, `charge` and the drains of `pass` and the cascode (about 6 fF), 25 fF in all. That gives 0.78, against 0.70 to 0.73 measured, so the gate net carries about 33 fF to 38 fF in the simulation. The gate of `zoff` on the gate net took the Ss boost from 0.737 to 0.724 at tt on the bench clocks of the stress attempts.

With the boost at about 0.72 VDD, Ss, the CM switches and Se3 stay within 1.73 V in Vgs, Vgd and Vds through the kick at the start of p1 at every corner. The kick takes A and B down to 0.86 V and up to 1.65 V at ss_hot, and to 0.95 V and 1.57 V at ff_cold.

## CEC_EN toggle

CEC_EN is low for five periods and high from 200 ns. The OTA input common mode at the Ss edge, (V(AP) + V(AN))/2 - VCMI, reads +0.05 mV before the change and +0.22 mV at the first sampling instant after it at tt, +0.40 and +0.91 mV at ss_hot, and +0.42 and +0.37 mV at ff_cold.

## Stress

### How it is measured

The bench takes the largest value of each kind over every 1.8 V device (dummies included) and over all three transients, from 39.5 ns on. The first period starts from an operating point with empty bootstrap capacitors, and its held value is not read either. Taking the first period in as well changed no figure of the four rows by more than 5 mV at any corner (the raw files of the runs before the stress work, on the bench clocks), so the window does not loosen the rule. `analysis/stress.py` flattens the deck that ngspice ran down to the kit's transistors and reads the nodes from binary raw files. It ranks every device of each kind, and the bench prints the five largest with the instant and its time into the period, and how many devices are past the limit as the figure prints.

A device has no channel at an instant when its gate is less than its own threshold above both source and drain (below them for a pfet), so it has a channel as soon as its gate overdrives either of them. The threshold is the model's `vth` at that instant, which the bench saves for every active finger whose gate is lifted above VDD. Every other device counts as having no channel at any instant, which is stricter than the rule. It matters only when a gate that is not lifted passes VDD, and then Vgs of the same device is past the limit as well, so no verdict changes. Junctions are held to 5.5 V in reverse, the rating of the kit's diode_pw2nd_05v5 and diode_pd2nw_05v5, and the n-well of each pfet to the substrate is held to the same figure. A pfet's junction counts with the larger of its two reverse biases. The script also prints the largest forward bias of any junction.

### Figures

| Row | tt (V) | ss_hot (V) | ff_cold (V) | Status | Network's own devices, tt / ss_hot / ff_cold (V) |
|---|---|---|---|---|---|
| `stress_vgs` | 1.875 | 1.701 | 2.061 | met at tt and ss_hot, missed at ff_cold | 1.855 / 1.670 / 2.033 |
| `stress_vgd` | 1.875 | 1.701 | 2.061 | met at tt and ss_hot, missed at ff_cold | 1.855 / 1.670 / 2.033 |
| `stress_vds` | 1.880 | 1.866 | 2.061 | met at tt and ss_hot, missed at ff_cold | 1.880 / 1.866 / 2.019 |
| `stress_vgb_off` | 1.875 | 1.807 | 2.061 | met at tt and ss_hot, missed at ff_cold | 1.872 / 1.807 / 2.051 |

The largest value of every row at ff_cold lies in the clock generator, whose stages rise about 80 mV over VDD on fast edges (the clock generator document, section on stress on real clocks). The phase nets carry the same overshoot to the network. At ff_cold P1 reaches 2.051 V as it starts to fall and P2B 2.033 V, which puts 2.033 V on Vgs and Vgd of `reset` and `off` in Sf's bootstraps and the Se2 boost, and 2.051 V from gate to body on `lift` and `zon` of the boosts and the nfet of the first-stage short. Vds reaches 2.019 V on `ztrack` of the Ss boost, whose bottom plate dips 41 mV below VSS at the rising edge of P1, as `reset` turns off. The switches themselves stay well inside. Ss, the CM switches and Se3 reach at most 1.73 V in Vgs, Vgd and Vds, and the switches on VPW at most 1.84 V from gate to body. The last column of the table leaves the clock generator and the OTA's clock rows out, from the raw files of the same runs.

All four rows stay out of reach at ff_cold, where VDD is 1.98 V, the limit itself. A device between the two rails is then exactly at the limit, and every node that a device holds at a rail while an edge couples into it takes that device past the limit by the size of the coupling. The gate-to-body row was met at every corner on the bench clocks of the stress attempts, and misses now only where a gate on a phase net or inside the generator rises over VDD. In Vgs, Vgd and Vds the network's own devices reached 1.994 V on the bench clocks and reach up to 2.033 V on the generator's clocks. The section on the stress attempts gives the record, and the rows stay in the pending list with the figures of runs `g125_CORNER`.

The largest forward bias of any junction is 0.50 V at tt, 0.44 V at ss_hot and 0.58 V at ff_cold, on the p+ source of `charge` in the Ss boost, whose n-well is the top plate. As the boost turns off, the falling gate net takes the top plate below VDD before the pass pfet turns off. Before the stress work it was 0.43, 0.37 and 0.52 V. It grew by about 0.06 V because `zup` lifts z only to VDD less a threshold, so the pass pfet turns off a little later. No stress rule covers forward bias yet, and it is left open. The largest reverse bias is 2.81 V, 2.66 V and 2.95 V, on `charge` and `pass` of Si's bootstrap, against 5.5 V.

## On-resistance

From `signoff sim signoff/sampler.toml switches --corner CORNER --schematic --out build/signoff/r6_CORNER`, and at the slow and cold crossing from the command of `make crossing-switches` with `--out build/signoff/crossing_r6` (ss process with ss_hot's resistor and capacitor settings, -40 C, 1.62 V), the largest value over each switch's range, with Gear integration:

| Switch | tt (ohm) | ss_hot (ohm) | ff_cold (ohm) | ss, -40 C, 1.62 V (ohm) |
|---|---|---|---|---|
| Si | 48.1 | 78.4 | 29.6 | 52.3 |
| Sf | 48.1 | 78.3 | 29.6 | 52.3 |
| Ss with its pfet | 569 | 1101 | 333 | 810 |
| CM switch | 2105 | 4843 | 1105 | 3364 |
| Se1 | 275 | 509 | 164 | 353 |
| Se2 | 276 | 510 | 164 | 354 |
| Se3 | 276 | 510 | 164 | 354 |
| Se4 | 275 | 509 | 164 | 354 |
| Output short | 923 | 1269 | 489 | 100600 at 0.9 V |
| First-stage short | 923 | 1269 | 489 | 100600 at 0.9 V |

Sf meets its own row (`switch_sf_ohm`, at most 150 ohm) at every corner and at the crossing. Se1 to Se4 read alike, as the same devices should, and the CM switch carries current forward at the crossing. The transmission gates of the shorts are off near 0.9 V at the crossing. At VCMI = 1.2 V the same bench read Ss 1 % to 3 % lower, the CM switches 2 % to 5 % lower and the exchange switches 1 % to 2 % lower, and Si and Sf within 0.1 ohm (runs `r5_CORNER` and `crossing`). On a copy of the design before the p-well it gave 49.2, 80.7, 30.1 and 54.2 ohm for Sf at VCMI = 1.2 V (runs `swg_CORNER` and `crossing` of that copy), so VPW lowered the resistance of Si and Sf by 2 % to 3 % and left Ss and the CM switches within 2.1 %. As a second simulation, a DC operating point of the four 5 um fingers of Sf at 1.2 V with the gate 1.60 V above (the bootstrap level at tt, from run `a4_tt`) and the body at 0.30 V gives 47.9 ohm against 48.1 ohm in the bench. The CMFB switches belong to the OTA and are not in this block.

## No bootstrap and kept polarity

Both are patches applied to a copy of the project (`tests/faults/no_bootstrap.patch` and `tests/faults/cec_polarity.patch`), then built and run with the unchanged `network` bench. Their `[[fault]]` entries come with the whole sampler's SFDR bench.

| Case | Corner | Error (mV rms) | Gain error (%) | Phase error (deg) | SFDR (dB) | Run |
|---|---|---|---|---|---|---|
| bootstrapped Si, CEC | tt | 1.06 | +0.041 | -0.141 | 97.5 | `g125_tt` |
| bootstrapped Si, CEC | ss_hot | 2.29 | +0.242 | -0.276 | 100.9 | `g125_ss_hot` |
| Si gate on p1d at VDD, CEC | tt | 78.9 | -15.1 | -5.14 | 22.4 | `nb125_tt` |
| Si gate on p1d at VDD, CEC | ss_hot | 190.6 | -40.7 | -13.7 | 22.9 | `nb125_ss_hot` |
| kept polarity | tt | 26.6 | -0.336 | -3.59 | 77.8 | `kp125_tt` |

Without the bootstrap Si has only VDD - VIN of gate drive and is nearly off at the top of the input range, so the held signal loses about 15 % of its amplitude at tt. The network bench's post script fails on this fault, because the phase of Si, read at the switch, no longer turns on and off once a period (at tt it is already off at the start of the window, and at ss_hot it turns on 33 times in 31 periods). The figures of the two `nb125` runs are therefore read from their held outputs with the study's `measure`. The kept polarity doubles the Rs error (26.6 mV against 13.9 mV with Ce = 0) as the study found (27.0 mV), and leaves the CEC gain at -5.8 dB (77.8 against 83.5 dB with Ce = 0 in the same run). Its SFDR stays above 60 dB.

## Run time

Wall time of each transient of the `network` bench (`tran_on_s`, `tran_off_s` and `tran_toggle_s`, from the times the deck writes its files), with the three corners of runs `g125_CORNER` side by side on one core each, on a machine that other simulations shared (3 min 44 s to 4 min 21 s for each whole run):

| Corner | CEC_EN high, 33 periods (s) | CEC_EN low, 33 periods (s) | Toggle, 7 periods (s) |
|---|---|---|---|
| tt | 122.0 | 99.5 | 29.6 |
| ss_hot | 106.0 | 97.1 | 19.3 |
| ff_cold | 126.9 | 102.7 | 29.6 |

The `switches` bench takes about 11 s per corner.

## Stress attempts

The design above came out of four recorded attempts on the stress rows, each run with `signoff sim signoff/sampler.toml network --corner CORNER --schematic --out build/signoff/aN_CORNER` at the three corners (runs `a1_CORNER` to `a4_CORNER`). At that time the network bench drove the phases from pulse sources (p1 of 19.5 ns, p1d falling 0.3 ns after p1, p2 from 20 ns to 39.5 ns, edges of 0.1 ns), and VCMI was 1.2 V. The starting point is runs `base_CORNER`, the commit before the p-well.

| Run | Change | Vgs tt / ss_hot / ff_cold (V) | Vgd (V) | Vds (V) | Vgb without channel (V) | SFDR (dB) | Error (mV rms) |
|---|---|---|---|---|---|---|---|
| `base` | none | 1.869 / 1.710 / 2.038 | 1.869 / 1.695 / 2.038 | 1.874 / 1.889 / 2.043 | 2.117 / 2.098 / 2.119 | 98.8 / 98.7 / 99.0 | 1.31 / 4.72 / 0.27 |
| `a1` | Si, Sf, Ss, CM and Se1 to Se4 on VPW = VCMI / 4 | 1.869 / 1.717 / 2.039 | 1.869 / 1.695 / 2.039 | 1.874 / 1.886 / 2.043 | 1.845 / 1.767 / 2.013 | 102.6 / 96.9 / 103.4 | 1.15 / 4.27 / 0.34 |
| `a2` | a1, `zoff` on the gate net, `zup` on CKB, no `zhold`, CEC_EN inverter from VCMI | 1.819 / 1.641 / 1.999 | 1.820 / 1.650 / 1.999 | 1.852 / 1.857 / 2.017 | 1.800 / 1.768 / 1.980 | 101.0 / 97.2 / 99.6 | 1.28 / 4.67 / 0.28 |
| `a3` | a2, `park` in the boosts, `off` of two fingers, inverter nfet of 1 um | 1.820 / 1.643 / 1.998 | 1.852 / 1.683 / 2.018 | 1.915 / 1.941 / 1.989 | 1.800 / 1.765 / 1.980 | 100.3 / 96.8 / 96.1 | 1.51 / 4.83 / 0.03 |
| `a4` | a3 with `off` back at one finger (the design above) | 1.814 / 1.639 / 1.994 | 1.819 / 1.650 / 1.994 | 1.852 / 1.855 / 1.991 | 1.800 / 1.767 / 1.980 | 99.1 / 96.0 / 97.8 | 1.25 / 4.61 / 0.29 |

In `base` the devices past 1.98 V in Vgs, Vgd and Vds were all at ff_cold. Every bootstrap's z rose 58 mV over VDD 0.035 ns into the rising CK edge (`zon`, `ztrack` and their dummies, `pass`, and in Vds z against the bottom plate), the CEC_EN inverter's output rose 39 mV over VDD at the toggle, and gate nets and bottom plates dipped 1 mV to 15 mV below VSS. Vgb without a channel missed at every corner on both CM switches, Ss and Se1 to Se4 (2.02 V to 2.12 V) and Si and Sf (up to 2.03 V), as their gates passed IN plus a threshold on each edge (0.16 ns to 0.31 ns into p1 and p2, and at the falling edges). The model gives vth = 0.92 V at tt and ff_cold and 0.90 V at ss_hot for a CM switch at 1.2 V on VSS (DC operating points of one finger), so Vgb reached 2.12 V and 2.10 V, as measured.

Attempt 1 put the switches near VCMI, and Si and Sf, in the p-well. With VPW at 0.30 V the model's vth of 0.90 V (tt), 0.86 V (ss_hot) and 0.90 V (ff_cold) at Vsb = 0.9 V predicts 1.80 V, 1.76 V and 1.80 V from gate to body, and the switches measured 1.795 V, 1.767 V and 1.791 V. The CEC_EN inverter's overshoot (2.013 V on the gate of `hold`) was left at ff_cold. Attempt 2 moved `zoff` to the gate net and added `zup` (section on the bootstrap core), and fed the CEC_EN inverter from VCMI. It met the Vgb row at every corner and took Vgs and Vgd at ff_cold to 1.999 V, but Vds rose to 2.017 V on `ztrack` of the exchange boosts while CEC_EN is low, whose bottom plate floated 37 mV below VSS once `reset` turned off. Attempt 3 kept that bottom plate on VSS through `park` and tried a lower resistance for the gate net (two fingers of `off`) and the inverter's output (an nfet of 1 um). Vds at ff_cold dropped to 1.989 V, but the faster turn-off of the gate pushed the bottom plate of Si and Sf 38 mV below VSS as CK fell (Vgd 2.018 V on `reset`), the wider `hold` coupled more into the inverter's output, Vds at tt and ss_hot rose to 1.915 V and 1.941 V, and the sampled error rose to 1.51 mV at tt. Attempt 4 is attempt 3 with `off` back at one finger.

At VCMI = 1.25 V (`--at vcmi=1.25`, runs `v125_CORNER`, bench clocks) the same design gave Vgs 1.814, 1.645 and 1.994 V, Vgd 1.819, 1.649 and 1.994 V, Vds 1.850, 1.857 and 1.991 V, and Vgb without channel 1.838, 1.810 and 1.980 V (tt, ss_hot, ff_cold).

The lower SFDR of `a4` against `base` at `reltol=1e-4` is the bench's own spread, as a second simulation of the CEC_EN-high transient at `reltol=1e-5` shows:

| Corner | Design | SFDR at 1e-4 (dB) | SFDR at 1e-5 (dB) | Error at 1e-4 (mV rms) | Error at 1e-5 (mV rms) |
|---|---|---|---|---|---|
| ss_hot | `base` | 98.7 | 97.7 | 4.72 | 4.69 |
| ss_hot | `a4` | 96.0 | 98.4 | 4.61 | 4.57 |
| ff_cold | `base` | 99.0 | 110.5 | 0.27 | 0.28 |
| ff_cold | `a4` | 97.8 | 110.4 | 0.29 | 0.30 |

HD3 at -99 dB is 7 uV on the held output, and the change of `reltol` moves single held values by up to 10 uV. The sampled error at ff_cold rose by 0.02 mV, where CEC already cancels slightly more than the Rs error (a positive phase error, +0.038 before and +0.041 degrees after at `reltol=1e-5`), and ss_hot, the worst corner, improved.

Each remaining miss at ff_cold is a node that a device holds at a rail while an edge couples into it. In `a4` the largest was Sf's gate net, which the kick pulls 14 mV below VSS through Sf's own gate-drain capacitance while `off` and the cascode hold it (`charge` and the cascode at 1.994 V). Next came the cascode node of Sf's bootstrap at the same instant (`lift`, 1.991 V), z of the exchange boosts as CEC_EN rises (1.991 V), the CEC_EN inverter's output as an exchange boost turns off (1.989 V), and the bottom plates as `reset` turns off (1.987 V). Each bump is the coupled current times the resistance that holds the node, so it shrinks as the holding device grows but never reaches zero, and attempt 3 showed that a stronger hold moves the miss to another node. A lone inverter of the CEC_EN inverter's former sizes (0.42 um and 0.84 um) at ff_cold, driving the gate of a 2 um nfet, overshoots VDD by 59 mV with an input edge of 0.1 ns, 23 mV at 0.3 ns, 7 mV at 1 ns and 2.3 mV at 3 ns, and undershoots VSS by 21, 6.6, 1.8 and 0.5 mV (a one-thread deck at ff_cold). The clock generator's own stages do the same (2.061 V), and so will any switch, for any edge the sampler can use. With the limit equal to the highest supply, these rows would need a node held at a rail never to move, which no clocked circuit gives, so the rows stay out of reach at ff_cold.
