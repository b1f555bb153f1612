# Switches of the sampling network

The sampling network of the sample-and-hold is built from our own switches now, in place of the ideal bootstrap and boost of the sampling-network study (the CEC analysis document, section on the sampling-network study). The blocks live in `odegen/blocks/switches.py`. Each is a frozen dataclass on the block base, lists primitive instances only (`Mosfet` rows and `MimArray` units, with no ideal element and no `m=`), and refuses a bad size with `DesignError`. `python -m odegen.build` writes the SPICE of every block under `build/spice`, beside the primitive sweep. The figures of this document were taken with bench sources for the clocks, before the clock generator took their place (the clock generator document compares the two). VCMI is 1.2 V in every bench, given as the parameter `vcmi`, and the stress rows are also run at the OTA's own 1.25 V (OTA document, section on VCMI). The p-well bias VPW is a bench source at a quarter of VCMI until its divider is built.

## Circuits

### Bootstrap core

Every switch that must conduct near VCMI or near the output is an nfet_01v8 whose gate is lifted by a capacitor charged to VDD. The core (`Bootstrap`) works like this:

- While CK is low, `reset` holds the bottom plate at VSS and `charge` (a pfet on the top plate's own n-well) fills the top plate to VDD. The gate is held at VSS through `off` and its cascode, which is wider than `off` so that the cascode's source stays up while the gate is still high. z (the gate of the pass pfet) is held at VDD by `zoff`, a pfet whose own gate is the gate net.
- When CK rises, `lift` pulls the cascode node to VDD less a threshold, so the gate takes its first charge from VDD. `zon` pulls z down towards the bottom plate against `zoff`, the pass pfet starts to put the top plate on the gate, and the rising gate turns `zoff` off, so z falls the rest of the way. `bottom` puts the bottom plate on IN, and `ztrack` keeps z on the bottom plate, so the pass pfet sees one capacitor voltage.
- When CK falls, `zup` (an nfet on CKB) lifts z at once to VDD less a threshold, which turns the pass pfet off for any top plate level below about VDD, and `zoff` takes z the rest of the way as the gate falls.
- The gate then sits at IN plus VDD Cb/(Cb + Cg) while CK is high, where Cg is everything on the gate net.

Without `lift` the gate took all its charge from the capacitor before `bottom` conducted, the floating bottom plate followed the top plate about 0.45 V below VSS at ff_cold, and `zon` saw 2.43 V between gate and source. The reason why `zoff` sits on the gate net rather than on CK is given in the stress section below.

| Block | Switch | Core | Gate while on |
|---|---|---|---|
| `InputSwitch` (Si) | nfet_01v8, 4 x 5 um, 0.15 um, in the p-well on VPW | 14 um MIM unit, IN = the input | VIN + 0.88 to 0.91 VDD |
| `FeedbackSwitch` (Sf) | nfet_01v8, 4 x 5 um, in the p-well on VPW | 14 um MIM unit, IN = the OTA output | VOUT + 0.88 to 0.91 VDD |
| `BoostCircuit` for Ss and the CM switches | | 6.5 um MIM unit, IN = VCMI | VCMI + 0.70 to 0.73 VDD |
| `BoostCircuit` for Se1 and Se3, and for Se2 and Se4 | | 8.5 um MIM unit, IN = VCMI | VCMI + 0.77 to 0.79 VDD |

A boost is the same core with an enable. EN low holds the gate at VSS through `hold` (and with it z at VDD through `zoff`), cuts `lift` off, and keeps the bottom plate on VSS through `park` for the whole period. The boost of Ss has EN on VDD, so its delay from CK is the same as that of the exchange boosts, and Se1 and Se3 open with Ss.

### Sampling switch, exchange switches and shorts

| Block | Devices | Gates |
|---|---|---|
| `SamplingSwitch` | Ss nfet 3 um between A and B; pfet 0.84 um across it; CM nfets 1 um from A and from B to VCMI; the nfets in the p-well on VPW | Ss and CM on the boosted p1 level, the pfet on p1 complement, so its edge is opposite to that of Ss |
| `ExchangeSwitches` | Se1 (A to CEP), Se3 (B to CEN), Se2 (B to CEP), Se4 (A to CEN), nfets of 5 um in the p-well on VPW; pfet ties of 0.42 um from CEP and CEN to VCMI | Se1 and Se3 on the boosted p1 level, Se2 and Se4 on the boosted p2 level, ties on CEC_EN |
| `Shorts` | transmission gates (nfet 2 x 5 um, pfet 2 x 10 um) across OUTP and OUTN and across the first-stage outputs | p1 and its complement |
| `Network` | all of the above for both sides, the 8 x 8 `MimArray` of Cs and Ce (2.0 pF each), and the CEC_EN inverter (nfet 1 um, pfet 0.84 um from VCMI) | ports VINP, VINN, AP, AN, OUTP, OUTN, O1P, O1N, VCMI, VPW, the six clocks, CEC_EN, VDD, VSS |

While CEC_EN is low both exchange boosts keep their gates at VSS, so Ce is disconnected, and the ties hold CEP and CEN at VCMI. Enabling the exchange again therefore finds the Ce plates at the level of A and B. The Ce plates at A and B are the MIM top plates. The CEC_EN inverter drives only the `hold` and `park` gates of the exchange boosts, so its high level is VCMI rather than VDD.

The network places every block's devices flat, so each inner net has a name at its top level (for example `sip_gate`, `gss`, `bss_boot_top`) that a bench can probe as `xdut.NET`.

### The p-well on VPW

Si, Sf, Ss, the two CM switches and Se1 to Se4 sit in a p-well of their own, inside a deep n-well on VDD, and their body is the port VPW. In the layout this is the `GuardRing` with deep n-well, whose inner p+ ring is the VPW tap. Every other nfet stays on VSS, because the bootstrap's `bottom`, `ztrack`, `reset` and `park` reach the bottom plate, which is reset to VSS.

VPW is a quarter of VCMI (0.30 V at VCMI = 1.2 V). The lowest source or drain of these switches is Si's drain, the bottom plate of Cs, which dips to 0.51 V at the start of p1, and A and B swing down to 0.81 V at the kick (ss_hot). No junction on VPW is forward-biased at any instant, and the least reverse bias is 0.21 V at every corner (the decks of runs `a4_CORNER`, run again with their raw files kept). A higher VPW would leave less reverse bias, and a lower one less room under the Vgb rule of the stress section.

The divider that will supply VPW is not built yet. It will be a res_xhigh_po string from VCMI to VSS tapped at a quarter, with a MIM decoupling capacitor at the tap. The bench's VPW source carries about 1 nA on average, and the largest charge that flows in and out within one period is 35 fC at every corner (tt, ss_hot, ff_cold, from a copy of the final network deck that saves the source's current). A 2 pF capacitor, about 1000 um2 of MIM, turns that into 17 mV of ripple, and the string can take a few megohms. As a hand check, the gates on VPW hold about 130 fF of oxide (105 um of gate at 0.15 um), and a gate that rises from VSS to its threshold couples roughly 0.4 Cox across the depletion layer over about 1.6 V into the well. For the two Si switches that turn on together this gives 0.4 x 50 fF x 1.6 V = 32 fC, against the 35 fC measured.

## Benches

| Bench | Cells | What it prints |
|---|---|---|
| `network` | `sampling_network` | sampled error, gain and phase error, HD3 and SFDR with CEC_EN high and low, the CEC gain, the boosted gate levels, the OTA input common mode around a CEC_EN toggle, the largest stress of each kind with the five devices that see most of it, and each transient's run time |
| `switches` | the blocks one by one | the largest on-resistance of each switch over its signal range |

The `network` bench follows the study. The input is the near-Nyquist tone (bin 15 of 32 at 25 MS/s, 11.72 MHz), 0.3 V peak on each side about 0.9 V, so the bottom plates step by up to 0.6 V at the start of every p1 (the alternating near-Nyquist full-scale input). The hold is done by an ideal bench amplifier with 1 GHz unity gain and a gain of 1e4, whose outputs sit at VCMO while p1 is high. A and B each carry 0.15 pF to ground for the OTA's input and the wiring. Without it the island of A, Cs and the bottom plate has almost no capacitance to ground once Sf and Se2 and Se4 open, and their charge moved its common mode by 0.5 V. The clocks are p1 of 19.5 ns, p1d falling 0.3 ns after p1, p2 from 20 ns to 39.5 ns, and edges of 0.1 ns. These bench clocks made every figure of this document, and the bench now takes its phases from the clock generator. VPW comes from an ideal source at `vcmi / 4`. The bench runs 33 periods with CEC_EN high, 33 with CEC_EN low, and 7 with CEC_EN low for five periods and high from 200 ns, all with 0.1 ns steps (as the study), one thread and `reltol=1e-4`. The held differential output is read at 39.4 ns of periods 1 to 32 by the study's own code (`held_samples`, `measure`).

The `switches` bench puts 1 mV across each switch near the end of its phase in the second period, with its own bootstrap or boost, at five levels: Si and Sf from 0.6 V to 1.2 V, Ss, the CM switches and Se1 to Se4 from VCMI - 0.1 V to VCMI + 0.1 V, the output short from 0.6 V to 1.2 V, and the first-stage short from 0.9 V to 1.5 V (an assumed range about 1.2 V until the OTA fixes it). `analysis/ron.py` takes the largest value of each switch. A switch that carries no current forward at some level gets a note and no figure, and for Sf that fails the bench. The bench integrates with Gear. With the trapezoidal rule the current through each bench source kept ringing by a few microamperes long after the clock edges, more than the 1 mV reading carries. Si then read 34 ohm at 1.2 V and 60 ohm at 1.05 V and the CM switch carried current backwards at VCMI (run `r4_tt`), and the table of the on-resistance section before this work gave Se4 6261 ohm against 314 ohm for Se1 at the crossing, although they are the same device.

## Sampled error and SFDR against the study

All figures of this section and the next come from `signoff sim signoff/sampler.toml network --corner CORNER --schematic --out build/signoff/a4_CORNER` (runs `a4_tt`, `a4_ss_hot` and `a4_ff_cold`, the final design of the stress section).

| Corner | Error, CEC (mV rms) | Gain error (%) | Phase error (deg) | HD3 (dB) | SFDR, CEC (dB) | Error, Ce = 0 (mV rms) | Phase, Ce = 0 (deg) | SFDR, Ce = 0 (dB) | CEC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.25 | +0.040 | -0.168 | -99.1 | 99.1 | 13.97 | -1.887 | 85.4 | 13.8 |
| ss_hot | 4.61 | +0.240 | -0.606 | -96.0 | 96.0 | 30.39 | -4.108 | 84.4 | 11.5 |
| ff_cold | 0.29 | -0.007 | +0.040 | -102.6 | 97.8 | 6.52 | -0.881 | 95.4 | 2.4 |

The study gave 1.91 mV and 104.3 dB with CEC and 14.49 mV and 87.5 dB with Ce = 0 at tt. With Ce = 0 the real network lands close to it (13.97 mV, -1.89 against -1.96 degrees), although Ss is a 3 um device at a gate of VCMI + 0.72 VDD here and a 2 um device at VCMI + VDD with VCMI = 0.95 V in the study. Ss reads 460 ohm at VCMI and 562 ohm at VCMI + 0.1 V with its pfet at tt (run `r5_tt`), against 431 ohm for the study's Ss alone. With CEC the sampled error is lower than in the study (1.25 against 1.91 mV). The residual follows Ri, and the real Si reads 48 ohm at its worst against the study's 43 ohm, but the bench also has the 0.15 pF at A and B and the real Sf, which the study's ideal hold had not. The study's table does not separate these, so the difference is not yet explained term by term.

The SFDR with CEC is 96 dB to 99 dB, with HD3 as the largest spur at tt and ss_hot and a spur at bin 5 (8 uV) at ff_cold. HD3 at -99 dB is 7 uV on the held output, and a change of `reltol` from 1e-4 to 1e-5 moves single held values by up to 10 uV. The study ran at `reltol=1e-6`. Figures above about 95 dB are therefore at the accuracy of this bench and are not a comparison with the study. A second simulation of the CEC_EN-high transient at `reltol=1e-5` shows the spread:

| Corner | Design | SFDR at 1e-4 (dB) | SFDR at 1e-5 (dB) | Error at 1e-4 (mV rms) | Error at 1e-5 (mV rms) |
|---|---|---|---|---|---|
| ss_hot | before the stress work | 98.7 | 97.7 | 4.72 | 4.69 |
| ss_hot | final | 96.0 | 98.4 | 4.61 | 4.57 |
| ff_cold | before the stress work | 99.0 | 110.5 | 0.27 | 0.28 |
| ff_cold | final | 97.8 | 110.4 | 0.29 | 0.30 |

The lower SFDR of the final design at `reltol=1e-4` is therefore the bench's own spread. The sampled error at ff_cold rose by 0.02 mV, at the corner where CEC already cancels slightly more than the Rs error (a positive phase error, +0.038 before and +0.041 degrees after at `reltol=1e-5`). It stays the lowest of the three corners, and the worst corner, ss_hot, improved.

## Boost levels and the kick

The boost of Ss is set near 0.8 VDD rather than VDD, with Ss widened from 2 um to 3 um to keep Rs. The bench prints the measured levels (`ss_boost` and the gate `ss_gate` against `ss_gate_target`, which is VCMI + VDD):

| Corner | Ss gate (V) | VCMI + VDD (V) | Ss boost (of VDD) | Se1, Se3 boost | Se2, Se4 boost |
|---|---|---|---|---|---|
| tt | 2.503 | 3.00 | 0.724 | 0.786 | 0.786 |
| ss_hot | 2.386 | 2.82 | 0.732 | 0.794 | 0.794 |
| ff_cold | 2.593 | 3.18 | 0.704 | 0.768 | 0.768 |

As a hand check, the charge-sharing formula gives VDD Cb/(Cb + Cg). The 6.5 um MIM unit holds Cb = 2.0 fF/um2 x 42.25 um2 + 0.19 fF/um x 26 um = 89.5 fF. The gate net carries Ss and the two CM switches (5 um of gate, about 9 fF with overlaps), the boost's own `bottom` gate (4 um, about 7 fF), the gate of `zoff` (2 um, about 3 fF), `ztrack`, `charge` and the drains of `pass` and the cascode (about 6 fF), 25 fF in all. That gives 0.78, against 0.70 to 0.73 measured, so the gate net carries about 33 fF to 38 fF in the simulation. The gate of `zoff` on the gate net took the Ss boost from 0.737 to 0.724 at tt.

With the boost at about 0.72 VDD, Ss, the CM switches and Se3 stay within 1.98 V in Vgs, Vgd and Vds through the kick at the start of p1 at every corner. In this network the kick takes A and B to 0.81 V and 1.60 V (ss_hot), less than the 0.61 V and 1.30 V of the design review's deck.

## Stress

### How it is measured

The bench takes the largest value of each kind over every 1.8 V device (dummies included) and over all three transients, from 39.5 ns on. The first period starts from an operating point with empty bootstrap capacitors, and its held value is not read either. Taking the first period in as well changes no figure of the four rows by more than 5 mV at any corner (the raw files of the runs before the stress work), so the window does not loosen the rule. `analysis/stress.py` flattens the deck that ngspice ran down to the kit's transistors and reads the nodes from binary raw files. It ranks every device of each kind, and the bench prints the five largest with the instant and its time into the period, and how many devices are past the limit as the figure prints.

A device has no channel at an instant when its gate is less than its own threshold above both source and drain (below them for a pfet). The threshold is the model's `vth` at that instant, which the bench saves for every active finger whose gate is lifted above VDD. Every other device counts as having no channel at any instant, which is stricter than the rule. It matters only when a gate that is not lifted passes VDD, and then Vgs of the same device is past the limit as well, so no verdict changes. The script's description used to say that a channel needs the gate past its threshold from both terminals, which is not what the code does or what the rule says, and now reads as above. Junctions are held to 5.5 V in reverse, the rating of the kit's diode_pw2nd_05v5 and diode_pd2nw_05v5, and the n-well of each pfet to the substrate is held to the same figure. The script took a pfet's junction as the smaller of its two reverse biases, and now takes the larger. It also prints the largest forward bias of any junction.

### Where the design stood

Before this work (runs `base_CORNER`, the commit before the p-well), the listing showed:

| Kind | tt | ss_hot | ff_cold | Devices past 1.98 V and when |
|---|---|---|---|---|
| Vgs | 1.869 | 1.710 | 2.038 | ff_cold only: z of every bootstrap 58 mV over VDD 0.035 ns into the rising CK edge (`zon`, `ztrack` and their dummies, `pass`), the CEC_EN inverter's output 39 mV over VDD at the toggle, and 1 mV to 15 mV bumps below VSS on the gate nets and the bottom plates |
| Vgd | 1.869 | 1.695 | 2.038 | the same |
| Vds | 1.874 | 1.889 | 2.043 | the same, z against the bottom plate |
| Vgb without channel | 2.117 | 2.098 | 2.119 | every corner: both CM switches, Ss and Se1 to Se4 (2.02 V to 2.12 V) and Si and Sf (up to 2.03 V), as their gates pass IN plus a threshold on each edge (0.16 ns to 0.31 ns into p1 and p2, and at the falling edges) |

The z overshoot has a simple cause. `zoff` held z at VDD with its gate on CK. As CK rises, the channel charge of `zoff` and the overlap of `zon` drive a current of about (0.9 fF + overlaps) x 19.8 V/ns into z, which `zoff` itself must carry back to VDD through 1.4 kohm at CK = 0.25 V (a DC operating point of the two devices at ff_cold). That gives 24 mV, against 31 mV simulated at that instant and 58 mV at the peak, when `zoff` has weakened further. The current scales with the width of `zoff` and its resistance inversely, so widening it does nothing. In a deck of Si alone at ff_cold, z peaked at 2.038 V with `zoff` of 2 um, 2.039 V with 4 um and 2.045 V with 8 um.

The Vgb misses follow from the threshold with body effect. A CM switch at VCMI = 1.2 V on VSS forms its channel when its gate is at VCMI + vth(Vsb = 1.2 V), and the model gives vth = 0.92 V at tt and ff_cold and 0.90 V at ss_hot (DC operating points of one finger), so Vgb reaches 2.12 V and 2.10 V, as measured.

### Attempts

Each attempt is `signoff sim signoff/sampler.toml network --corner CORNER --schematic --out build/signoff/aN_CORNER` for the three corners (runs `a1_CORNER` to `a4_CORNER`). Finding 14 in the second round of the design review of the sampler plan (the kick at the start of p1) is covered by the near-Nyquist input of all of them.

| Run | Change | Vgs tt / ss_hot / ff_cold (V) | Vgd (V) | Vds (V) | Vgb without channel (V) | SFDR (dB) | Error (mV rms) |
|---|---|---|---|---|---|---|---|
| `base` | none | 1.869 / 1.710 / 2.038 | 1.869 / 1.695 / 2.038 | 1.874 / 1.889 / 2.043 | 2.117 / 2.098 / 2.119 | 98.8 / 98.7 / 99.0 | 1.31 / 4.72 / 0.27 |
| `a1` | Si, Sf, Ss, CM and Se1 to Se4 on VPW = VCMI / 4 | 1.869 / 1.717 / 2.039 | 1.869 / 1.695 / 2.039 | 1.874 / 1.886 / 2.043 | 1.845 / 1.767 / 2.013 | 102.6 / 96.9 / 103.4 | 1.15 / 4.27 / 0.34 |
| `a2` | a1, `zoff` on the gate net, `zup` on CKB, no `zhold`, CEC_EN inverter from VCMI | 1.819 / 1.641 / 1.999 | 1.820 / 1.650 / 1.999 | 1.852 / 1.857 / 2.017 | 1.800 / 1.768 / 1.980 | 101.0 / 97.2 / 99.6 | 1.28 / 4.67 / 0.28 |
| `a3` | a2, `park` in the boosts, `off` of two fingers, inverter nfet of 1 um | 1.820 / 1.643 / 1.998 | 1.852 / 1.683 / 2.018 | 1.915 / 1.941 / 1.989 | 1.800 / 1.765 / 1.980 | 100.3 / 96.8 / 96.1 | 1.51 / 4.83 / 0.03 |
| `a4` | a3 with `off` back at one finger (the final design) | 1.814 / 1.639 / 1.994 | 1.819 / 1.650 / 1.994 | 1.852 / 1.855 / 1.991 | 1.800 / 1.767 / 1.980 | 99.1 / 96.0 / 97.8 | 1.25 / 4.61 / 0.29 |

Attempt 1 puts the switches near VCMI, and Si and Sf, in the p-well. With VPW at 0.30 V the channel forms at Vgb = VCMI + vth(Vsb = 0.9 V) - VPW, and the model's vth of 0.90 V (tt), 0.86 V (ss_hot) and 0.90 V (ff_cold) at Vsb = 0.9 V predicts 1.80 V, 1.76 V and 1.80 V. The switches on VPW measure 1.795 V, 1.767 V and 1.791 V. Attempt 1 met the Vgb row at tt and ss_hot, and at ff_cold the CEC_EN inverter's overshoot (2.013 V on the gate of `hold`) was left.

Attempt 2 moves the gate of `zoff` from CK to the gate net. `zoff` then stays fully on while CK rises, `zon` starts to pull z down first, and `zoff` turns off only as the gate rises, when z is already on its way down. `zup` restores the quick pull-up of z when CK falls, which `zoff` on the gate net would only give once the gate has fallen, and its gate on CKB cancels the edge that `zon`'s gate couples into z. In the deck of Si alone at ff_cold this took z from 2.038 V to 1.981 V. `zhold` in the boosts is no longer needed, because `zoff` holds z high whenever the gate is held low. The CEC_EN inverter now swings to VCMI, so its output's overshoot at the toggle stays near 1.2 V. Attempt 2 met the Vgb row at every corner and took Vgs and Vgd at ff_cold to 1.999 V. Vds rose to 2.017 V on `ztrack` of the exchange boosts while CEC_EN is low, whose bottom plate floated 37 mV below VSS once `reset` turned off.

Attempt 3 keeps that bottom plate on VSS through `park` while EN is low, and tries a lower resistance for the two nets that came next, the gate net (two fingers of `off`) and the CEC_EN inverter's output (an nfet of 1 um). Vds at ff_cold dropped to 1.989 V. The faster turn-off of the gate, however, pushed the bottom plate of Si and Sf 38 mV below VSS as CK falls (Vgd 2.018 V on `reset`), the wider `hold` coupled more into the inverter's output, and Vds at tt and ss_hot rose to 1.915 V and 1.941 V. The sampled error also moved, up to 1.51 mV at tt. Attempt 4 is attempt 3 with `off` back at one finger, and is the final design.

At VCMI = 1.25 V (`signoff sim ... --at vcmi=1.25`, runs `v125_CORNER`) the final design gives Vgs 1.814, 1.645 and 1.994 V, Vgd 1.819, 1.649 and 1.994 V, Vds 1.850, 1.857 and 1.991 V, and Vgb without channel 1.838, 1.810 and 1.980 V (tt, ss_hot, ff_cold).

### What is met and what is not

| Row | tt (V) | ss_hot (V) | ff_cold (V) | Status |
|---|---|---|---|---|
| `stress_vgs` | 1.814 | 1.639 | 1.994 | met at tt and ss_hot, missed at ff_cold |
| `stress_vgd` | 1.819 | 1.650 | 1.994 | met at tt and ss_hot, missed at ff_cold |
| `stress_vds` | 1.852 | 1.855 | 1.991 | met at tt and ss_hot, missed at ff_cold |
| `stress_vgb_off` | 1.800 | 1.767 | 1.980 | met at every corner |

The Vgb row is met with 0.18 V to 0.21 V to spare on the switches themselves. The largest figure at tt and ff_cold is VDD on a device whose gate is at VDD and whose threshold is not saved.

Vgs, Vgd and Vds stay out of reach at ff_cold. There VDD is 1.98 V, the limit itself, so a device between the two rails is exactly at the limit, and every node that a device holds at a rail while an edge couples into it takes that device past the limit by the size of the coupling. In the final design the largest such node is Sf's gate net, which the kick at the start of p1 pulls 14 mV below VSS through Sf's own gate-drain capacitance while `off` and the cascode hold it (`charge` and the cascode see 1.994 V). Next come the cascode node of Sf's bootstrap at the same instant (`lift`, 1.991 V), z of the exchange boosts as CEC_EN rises (1.991 V), the CEC_EN inverter's output as an exchange boost turns off (1.989 V), and the bottom plates as `reset` turns off (1.987 V). Each such bump is the coupled current times the resistance that holds the node, so it shrinks as the holding device grows but never reaches zero, and attempt 3 showed that a stronger hold moves the miss to another node. A lone inverter of the CEC_EN inverter's former sizes (0.42 um and 0.84 um) at ff_cold, driving the gate of a 2 um nfet, overshoots VDD by 59 mV with an input edge of 0.1 ns, 23 mV at 0.3 ns, 7 mV at 1 ns and 2.3 mV at 3 ns, and undershoots VSS by 21, 6.6, 1.8 and 0.5 mV (a one-thread deck at ff_cold). The clock generator that is still to be built will therefore see the same, and so will any switch, for any edge the sampler can use. With the limit equal to the highest supply, these rows would need a node held at a rail never to move, which no clocked circuit gives. The final design's figures (1.994 V, 1.994 V and 1.991 V) stay in the pending list. Attempt 3 reached 1.989 V on Vds, but 2.018 V on Vgd.

The largest forward bias of any junction is 0.50 V at tt, 0.44 V at ss_hot and 0.58 V at ff_cold, on the p+ source of `charge` in the Ss boost, whose n-well is the top plate. As the boost turns off, the falling gate net takes the top plate below VDD before the pass pfet turns off. Before this work it was 0.43, 0.37 and 0.52 V. It grew by about 0.06 V because `zup` lifts z only to VDD less a threshold, so the pass pfet turns off a little later. No rule of the architecture covers forward bias yet, and it is left open.

## On-resistance

From `signoff sim signoff/sampler.toml switches --corner CORNER --schematic --out build/signoff/r5_CORNER`, and at the slow and cold crossing from `make crossing-switches` (ss process with ss_hot's resistor and capacitor settings, -40 C, 1.62 V, run `crossing`), the largest value over each switch's range, with Gear integration:

| Switch | tt (ohm) | ss_hot (ohm) | ff_cold (ohm) | ss, -40 C, 1.62 V (ohm) |
|---|---|---|---|---|
| Si | 48.1 | 78.5 | 29.6 | 52.4 |
| Sf | 48.1 | 78.4 | 29.6 | 52.4 |
| Ss with its pfet | 562 | 1084 | 330 | 790 |
| CM switch | 2057 | 4673 | 1087 | 3208 |
| Se1 | 272 | 500 | 162 | 346 |
| Se2 | 272 | 500 | 162 | 346 |
| Se3 | 272 | 500 | 162 | 346 |
| Se4 | 272 | 500 | 162 | 346 |
| Output short | 923 | 1269 | 489 | 100600 at 0.9 V |
| First-stage short | 923 | 1269 | 489 | 100600 at 0.9 V |

Sf meets its own row (`switch_sf_ohm`, at most 150 ohm) at every corner and at the crossing. The same bench with Gear on a copy of the design before the p-well gives 49.2, 80.7, 30.1 and 54.2 ohm for Sf (runs `swg_CORNER` and `crossing` of that copy), so VPW lowers the resistance of Si and Sf by 2% to 3% and leaves Ss and the CM switches within 2.1%. As a second simulation, a DC operating point of the four 5 um fingers of Sf at 1.2 V with the gate 1.60 V above (the bootstrap level at tt, from run `a4_tt`) and the body at 0.30 V gives 47.9 ohm against 48.1 ohm in the bench. Se1 to Se4 now read alike, as the same devices should, and the CM switch carries current forward at the crossing. The transmission gates of the shorts are off near 0.9 V at the crossing, as the design review expected. The CMFB switches belong to the OTA and are not in this branch.

## CEC_EN toggle

CEC_EN is low for five periods and high from 200 ns. The OTA input common mode at the Ss edge (V(AP) + V(AN))/2 - VCMI reads +0.06 mV before the change and +0.20 mV at the first sampling instant after it at tt, +0.38 and +0.86 mV at ss_hot, and +0.02 and +0.02 mV at ff_cold (runs `a4_CORNER`). With the plates floating the design review saw 63 mV to 124 mV.

## No bootstrap and kept polarity

Both are patches applied to a copy of the project (`tests/faults/no_bootstrap.patch` and `tests/faults/cec_polarity.patch`), then built and run with the unchanged `network` bench. Their `[[fault]]` entries come with the whole sampler's SFDR bench.

| Case | Corner | Error (mV rms) | Gain error (%) | Phase error (deg) | SFDR (dB) | Run |
|---|---|---|---|---|---|---|
| bootstrapped Si, CEC | tt | 1.25 | +0.040 | -0.168 | 99.1 | `a4_tt` |
| bootstrapped Si, CEC | ss_hot | 4.61 | +0.240 | -0.606 | 96.0 | `a4_ss_hot` |
| Si gate on p1d at VDD, CEC | tt | 79.9 | -15.3 | -5.23 | 22.3 | `nb_tt` |
| Si gate on p1d at VDD, CEC | ss_hot | 192.2 | -40.8 | -14.2 | 22.8 | `nb_ss_hot` |
| kept polarity | tt | 26.5 | -0.332 | -3.59 | 78.0 | `kp_tt` |

Without the bootstrap Si has only VDD - VIN of gate drive and is nearly off at the top of the input range, so the held signal loses about 15% of its amplitude at tt. The kept polarity doubles the Rs error (26.5 mV against 14.0 mV with Ce = 0) as the study found (27.0 mV), and leaves the CEC gain at -7.2 dB (78.0 against 85.2 dB with Ce = 0 in the same run). Its SFDR stays above 60 dB.

## Run time

Wall time of each transient of the `network` bench (`tran_on_s`, `tran_off_s` and `tran_toggle_s`, from the times the deck writes its files), in the whole `signoff run signoff/sampler.toml -j 3`, which runs the three corners side by side on one core each (2 min 27 s for the whole run):

| Corner | CEC_EN high, 33 periods (s) | CEC_EN low, 33 periods (s) | Toggle, 7 periods (s) |
|---|---|---|---|
| tt | 47.4 | 41.5 | 9.1 |
| ss_hot | 45.6 | 42.1 | 9.5 |
| ff_cold | 47.3 | 43.4 | 10.4 |
