# Switches of the sampling network

The sampling network of the sample-and-hold is built from our own switches now, in place of the ideal bootstrap and boost of the sampling-network study (the CEC analysis document, section on the sampling-network study). The blocks live in `odegen/blocks/switches.py`. Each is a frozen dataclass on the block base, lists primitive instances only (`Mosfet` rows and `MimArray` units, with no ideal element and no `m=`), and refuses a bad size with `DesignError`. `python -m odegen.build` writes the SPICE of every block under `build/spice`, beside the primitive sweep. The figures here were taken with bench sources for the clocks, and VCMI is the OTA's 1.2 V (the input common mode of its telescopic first stage), given to every bench as the parameter `vcmi`.

## Circuits

### Bootstrap core

Every switch that must conduct near VCMI or near the output is an nfet_01v8 whose gate is lifted by a capacitor charged to VDD. The core (`Bootstrap`) works like this:

- While CK is low, `reset` holds the bottom plate at VSS and `charge` (a pfet on the top plate's own n-well) fills the top plate to VDD. The gate is held at VSS through `off` and its cascode, which is wider than `off` so that the cascode's source stays up while the gate is still high.
- When CK rises, `lift` pulls the cascode node to VDD less a threshold, so the gate takes its first charge from VDD. `zon` pulls z (the gate of the pass pfet) down to the bottom plate, the pass pfet puts the top plate on the gate, and `bottom` puts the bottom plate on IN. `ztrack` keeps z on the bottom plate, so the pass pfet sees one capacitor voltage.
- The gate then sits at IN plus VDD Cb/(Cb + Cg), where Cg is everything on the gate net.

Without `lift` the gate took all its charge from the capacitor before `bottom` conducted, the floating bottom plate followed the top plate about 0.45 V below VSS at ff_cold, and `zon` saw 2.43 V between gate and source.

| Block | Switch | Core | Gate while on |
|---|---|---|---|
| `InputSwitch` (Si) | nfet_01v8, 4 x 5 um, 0.15 um | 14 um MIM unit, IN = the input | VIN + 0.89 VDD |
| `FeedbackSwitch` (Sf) | nfet_01v8, 4 x 5 um | 14 um MIM unit, IN = the OTA output | VOUT + 0.89 VDD |
| `BoostCircuit` for Ss and the CM switches | | 6.5 um MIM unit, IN = VCMI | VCMI + 0.71 to 0.75 VDD |
| `BoostCircuit` for Se1 and Se3, and for Se2 and Se4 | | 8.5 um MIM unit, IN = VCMI | VCMI + 0.77 to 0.81 VDD |

A boost is the same core with an enable: EN low holds z at VDD and the gate at VSS, and cuts `lift` off. The boost of Ss has EN on VDD, so its delay from CK is the same as that of the exchange boosts, and Se1 and Se3 open with Ss.

### Sampling switch, exchange switches and shorts

| Block | Devices | Gates |
|---|---|---|
| `SamplingSwitch` | Ss nfet 3 um between A and B; pfet 0.84 um across it; CM nfets 1 um from A and from B to VCMI | Ss and CM on the boosted p1 level, the pfet on p1 complement, so its edge is opposite to that of Ss |
| `ExchangeSwitches` | Se1 (A to CEP), Se3 (B to CEN), Se2 (B to CEP), Se4 (A to CEN), nfets of 5 um; pfet ties of 0.42 um from CEP and CEN to VCMI | Se1 and Se3 on the boosted p1 level, Se2 and Se4 on the boosted p2 level, ties on CEC_EN |
| `Shorts` | transmission gates (nfet 2 x 5 um, pfet 2 x 10 um) across OUTP and OUTN and across the first-stage outputs | p1 and its complement |
| `Network` | all of the above for both sides, the 8 x 8 `MimArray` of Cs and Ce (2.0 pF each), and the CEC_EN inverter | ports VINP, VINN, AP, AN, OUTP, OUTN, O1P, O1N, VCMI, the six clocks, CEC_EN, VDD, VSS |

While CEC_EN is low both exchange boosts keep their gates at VSS, so Ce is disconnected, and the ties hold CEP and CEN at VCMI. Enabling the exchange again therefore finds the Ce plates at the level of A and B. The Ce plates at A and B are the MIM top plates.

The network places every block's devices flat, so each inner net has a name at its top level (for example `sip_gate`, `gss`, `bss_boot_top`) that a bench can probe as `xdut.NET`.

## Benches

| Bench | Cells | What it prints |
|---|---|---|
| `network` | `sampling_network` | sampled error, gain and phase error, HD3 and SFDR with CEC_EN high and low, the CEC gain, the boosted gate levels, the OTA input common mode around a CEC_EN toggle, the largest stress of each kind, and each transient's run time |
| `switches` | the blocks one by one | the largest on-resistance of each switch over its signal range |

The `network` bench follows the study. The input is the near-Nyquist tone (bin 15 of 32 at 25 MS/s, 11.72 MHz), 0.3 V peak on each side about 0.9 V, so the bottom plates step by up to 0.6 V at the start of every p1 (the alternating near-Nyquist full-scale input). The hold is done by an ideal bench amplifier with 1 GHz unity gain and a gain of 1e4, whose outputs sit at VCMO while p1 is high. A and B each carry 0.15 pF to ground for the OTA's input and the wiring. Without it the island of A, Cs and the bottom plate has almost no capacitance to ground once Sf and Se2 and Se4 open, and their charge moved its common mode by 0.5 V. The clocks are p1 of 19.5 ns, p1d falling 0.3 ns after p1, p2 from 20 ns to 39.5 ns, and edges of 0.1 ns. These bench clocks made every figure of this document. The bench now takes its phases from the clock generator, and the clock generator document compares the two (section on the network on real clocks). The bench runs 33 periods with CEC_EN high, 33 with CEC_EN low, and 7 with CEC_EN low for five periods and high from 200 ns, all with 0.1 ns steps (as the study), one thread and `reltol=1e-4`. The held differential output is read at 39.4 ns of periods 1 to 32 by the study's own code (`held_samples`, `measure`).

The `switches` bench puts 1 mV across each switch near the end of its phase in the second period, with its own bootstrap or boost, at five levels: Si and Sf from 0.6 V to 1.2 V, Ss, the CM switches and Se1 to Se4 from VCMI - 0.1 V to VCMI + 0.1 V, the output short from 0.6 V to 1.2 V, and the first-stage short from 0.9 V to 1.5 V (an assumed range about 1.2 V until the OTA fixes it). `analysis/ron.py` takes the largest value of each switch. A switch that carries no current forward at some level gets a note and no figure, and for Sf that fails the bench.

## Sampled error and SFDR against the study

All figures of this section and the next come from `signoff sim signoff/sampler.toml network --corner CORNER --schematic` (runs `final_tt`, `final_ss_hot` and `final_ff_cold`, with `--out build/signoff/final_CORNER`).

| Corner | Error, CEC (mV rms) | Gain error (%) | Phase error (deg) | HD3 (dB) | SFDR, CEC (dB) | Error, Ce = 0 (mV rms) | Phase, Ce = 0 (deg) | SFDR, Ce = 0 (dB) | CEC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.31 | +0.042 | -0.176 | -98.8 | 98.8 | 14.09 | -1.903 | 86.7 | 12.1 |
| ss_hot | 4.72 | +0.244 | -0.622 | -98.7 | 98.7 | 30.47 | -4.118 | 82.8 | 15.8 |
| ff_cold | 0.27 | -0.007 | +0.037 | -99.0 | 99.0 | 6.56 | -0.886 | 93.4 | 5.6 |

The study gave 1.91 mV and 104.3 dB with CEC and 14.49 mV and 87.5 dB with Ce = 0 at tt. With Ce = 0 the real network lands close to it (14.09 mV, -1.90 against -1.96 degrees), although Ss is a 3 um device at a gate of VCMI + 0.74 VDD here and a 2 um device at VCMI + VDD with VCMI = 0.95 V in the study. The two give about the same Rs. Ss measures 465 ohm at tt with its pfet, against 431 ohm for the study's Ss alone. With CEC the sampled error is lower than in the study (1.31 against 1.91 mV). The residual follows Ri, and the real Si reads 55 ohm at its worst against the study's 43 ohm, but the bench also has the 0.15 pF at A and B and the real Sf, which the study's ideal hold had not. The study's table does not separate these, so the difference is not yet explained term by term.

The SFDR with CEC is about 99 dB at every corner, 5 dB below the study at tt and 15 dB below at ff_cold, with HD3 as the largest spur. HD3 at -99 dB is 7 uV on the held output, and a change of `reltol` from 1e-4 to 1e-5 moved single held values by up to 10 uV in a four-period scratch run. The study ran at `reltol=1e-6`. Figures above about 95 dB are therefore at the accuracy of this bench and are not a comparison with the study. An earlier tt run of the same network with narrower shorts gave 104.1 dB and the same 1.31 mV, which shows the same spread.

## Boost levels and the kick

The boost of Ss is set near 0.8 VDD rather than VDD, with Ss widened from 2 um to 3 um to keep Rs. The bench prints the measured levels (`ss_boost` and the gate `ss_gate` against `ss_gate_target`, which is VCMI + VDD):

| Corner | Ss gate (V) | VCMI + VDD (V) | Ss boost (of VDD) | Se1, Se3 boost | Se2, Se4 boost |
|---|---|---|---|---|---|
| tt | 2.527 | 3.00 | 0.737 | 0.795 | 0.795 |
| ss_hot | 2.417 | 2.82 | 0.751 | 0.807 | 0.807 |
| ff_cold | 2.614 | 3.18 | 0.714 | 0.775 | 0.775 |

As a hand check, the charge-sharing formula gives VDD Cb/(Cb + Cg). The 6.5 um MIM unit holds Cb = 2.0 fF/um2 x 42.25 um2 + 0.19 fF/um x 26 um = 89.5 fF. The gate net carries Ss and the two CM switches (5 um of gate, about 9 fF with overlaps), and the boost's own `bottom` gate (4 um, about 7 fF), `ztrack`, `charge` and the drains of `pass` and the cascode (about 6 fF), 22 fF in all. That gives 0.80, against 0.71 to 0.75 measured, so the gate net carries about 35 fF in the simulation.

With the boost at about 0.75 VDD, Ss, the CM switches and Se3 stay within 1.98 V through the kick at the start of p1 at every corner. The largest Vgs, Vgd and Vds in the stress table below are all in the bootstrap cores, not on these switches.

## Stress

The bench takes the largest value of each kind over every 1.8 V device (dummies included) and over all three transients, from 39.5 ns on. The first period starts from an operating point with empty bootstrap capacitors, and its held value is not read either. `analysis/stress.py` flattens the deck that ngspice ran down to the kit's transistors and reads the nodes from binary raw files.

A device has no channel at an instant when its gate is less than its own threshold above both source and drain (below them for a pfet). The threshold is the model's `vth` at that instant, which the bench saves for every active finger whose gate is lifted above VDD. Every other device counts as having no channel at any instant, which is the strict reading. Junctions are held to 5.5 V in reverse, the rating of the kit's diode_pw2nd_05v5 and diode_pd2nw_05v5, and the n-well of each pfet to the substrate is held to the same figure.

| Corner | Vgs (V) | Vgd (V) | Vds (V) | Vgb without channel (V) | Junction (V) |
|---|---|---|---|---|---|
| tt | 1.869 | 1.869 | 1.874 | 2.117 | 2.81 |
| ss_hot | 1.710 | 1.695 | 1.889 | 2.098 | 2.67 |
| ff_cold | 2.038 | 2.038 | 2.043 | 2.119 | 2.95 |

Vgs, Vgd and Vds meet 1.98 V at tt and ss_hot. At ff_cold node z of the bootstraps rises about 60 mV over VDD on the clock's rising edge, when `zon` couples the edge into z before `zoff` lets go. The dummy of `ztrack`, whose gate is VSS, then sees 2.038 V. Vgb without a channel misses at every corner, on a CM switch: its source is at VCMI = 1.2 V, so as its gate passes VCMI plus a threshold of 0.8 V to 0.9 V on each edge, Vgb reaches 2.1 V for a few picoseconds while the definition above counts no channel. These four misses are listed in the pending list with their figures.

## On-resistance

From `signoff sim signoff/sampler.toml switches --corner CORNER --schematic`, and at the slow and cold crossing from `make crossing-switches` (ss process with ss_hot's resistor and capacitor settings, -40 C, 1.62 V), the largest value over each switch's range:

| Switch | tt (ohm) | ss_hot (ohm) | ff_cold (ohm) | ss, -40 C, 1.62 V (ohm) |
|---|---|---|---|---|
| Si | 54.6 | 91.2 | 37.6 | 56.9 |
| Sf | 55.8 | 94.6 | 31.6 | 64.5 |
| Ss with its pfet | 465 | 1094 | 341 | 900 |
| CM switch | 1423 | 4769 | 2044 | no current at VCMI - 0.05 V |
| Se1 | 226 | 514 | 193 | 314 |
| Se2 | 226 | 497 | 148 | 686 |
| Se3 | 218 | 513 | 178 | 336 |
| Se4 | 202 | 480 | 150 | 6261 |
| Output short | 724 | 1261 | 570 | no current at 0.9 V |
| First-stage short | 744 | 1136 | 514 | no current at 0.9 V |

Sf meets its own row (`switch_sf_ohm`, at most 150 ohm) at every corner and at the crossing. As a second simulation, a DC operating point of the four 5 um fingers of Sf at 1.2 V with the gate 1.60 V above (0.89 VDD, the bootstrap level at tt) gives 49.3 ohm against 55.8 ohm in the bench. The transmission gates of the shorts are off near 0.9 V at the crossing, as the design review expected. The CM switch and Se4 at the crossing are not understood yet. Se4 shares its gate with Se2, which reads 686 ohm, and the CM switch carries no current while Ss on the same gate reads 900 ohm. The CMFB switches belong to the OTA and are not in this branch.

## CEC_EN toggle

CEC_EN is low for five periods and high from 200 ns. The OTA input common mode at the Ss edge (V(AP) + V(AN))/2 - VCMI reads +0.06 mV before the change and +0.21 mV at the first sampling instant after it at tt, +0.37 and +0.84 mV at ss_hot, and +0.01 and +0.02 mV at ff_cold. With the plates floating the design review saw 63 mV to 124 mV.

## No bootstrap and kept polarity

Both are patches applied to a copy of the project (`tests/faults/no_bootstrap.patch` and `tests/faults/cec_polarity.patch`), then built and run with the unchanged `network` bench. Their `[[fault]]` entries come with the whole sampler's SFDR bench.

| Case | Corner | Error (mV rms) | Gain error (%) | Phase error (deg) | SFDR (dB) | Run |
|---|---|---|---|---|---|---|
| bootstrapped Si, CEC | tt | 1.31 | +0.042 | -0.176 | 98.8 | `final_tt` |
| bootstrapped Si, CEC | ss_hot | 4.72 | +0.244 | -0.622 | 98.7 | `final_ss_hot` |
| Si gate on p1d at VDD, CEC | tt | 97.6 | -19.6 | -6.24 | 22.0 | `nb_tt` |
| Si gate on p1d at VDD, CEC | ss_hot | 220.5 | -47.1 | -16.9 | 21.2 | `nb_ss_hot` |
| kept polarity | tt | 26.7 | -0.340 | -3.61 | 82.6 | `kp_tt` |

Without the bootstrap Si has only VDD - VIN of gate drive and is nearly off at the top of the input range, so the held signal loses a fifth of its amplitude at tt. The kept polarity doubles the Rs error (26.7 mV against 14.1 mV with Ce = 0) as the study found (27.0 mV), and leaves the CEC gain at -2.6 dB (82.6 against 85.2 dB with Ce = 0 in the same run). Its SFDR stays above 60 dB.

## Run time

Wall time of each transient of the `network` bench (`tran_on_s`, `tran_off_s` and `tran_toggle_s`, from the times the deck writes its files), with the three corners running side by side on one core each:

| Corner | CEC_EN high, 33 periods (s) | CEC_EN low, 33 periods (s) | Toggle, 7 periods (s) |
|---|---|---|---|
| tt | 46.3 | 39.1 | 8.3 |
| ss_hot | 46.2 | 39.8 | 9.0 |
| ff_cold | 47.2 | 39.7 | 9.0 |
