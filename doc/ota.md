# OTA

The sampler's hold amplifier is a two-stage OTA after the sample-and-hold paper (section 4, OTA design). A telescopic first stage with an nfet_01v8 input pair drives a class-AB second stage. The pMOS output devices take the first stage's outputs directly, and the nMOS output devices take them through a switched-capacitor level shifter. Miller capacitors with res_xhigh_po nulling resistors compensate the hold loop, and one SC-CMFB loop holds the common mode of each stage. The block is `odegen.blocks.ota.Ota`, a frozen dataclass whose fields are the sizes. Every device is an instance of one of our primitives, each matched device one instance, and `make build` writes its subcircuit to `build/spice/ota.spice`. No layout exists yet, so every figure below is from the schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | gates of the input pair (nodes B and A of the sampler), common mode VCMI = 1.25 V |
| OUTP, OUTN | output | outputs, common mode VCMO, OUTP - OUTN = A (INP - INN) |
| VCMO | input | output common-mode reference, 0.9 V |
| IBIAS | input | 10 uA, sunk by the testbench; the block draws it from VDD through its own pMOS diode |
| P1, P1B | input | sampling phase and its complement (full swing) |
| P2, P2B | input | hold phase and its complement |
| VDD, VSS | supply | 1.62 V to 1.98 V |

Nets that benches probe are named at the top of the block: `o1p`, `o1n` (first-stage outputs), `lsp`, `lsn` (level-shifted gates of the nMOS output devices), `cmfb1`, `cmfb2`, `o1ref`, `bn2`, `tail`, so `v(xdut.cmfb1)` reaches them.

## Circuit

| Part | Instance | Primitive | Size |
|---|---|---|---|
| input pair | `pair` | `DiffPair` nfet_01v8 | 16 fingers of 5 um by 0.3 um per side, two rows |
| nMOS cascodes | `ncasn`, `ncasp` | `Mosfet` nfet_01v8_lvt | 16 x 5/0.3 |
| pMOS cascodes | `pcasn`, `pcasp` | `Mosfet` pfet_01v8 | 32 x 5/0.3 |
| pMOS loads | `load` | `DiffPair` pfet_01v8, gates on `cmfb1` | 32 x 5/0.5 per side |
| tail and its cascode | `tail`, `tailc` | `Mosfet` nfet_01v8 | 32 x 7.5/0.5 and 32 x 7.5/0.3 |
| pMOS output devices | `pout` | `DiffPair` pfet_01v8_lvt | 12 x 5/0.35 per side |
| nMOS output devices | `nout` | `DiffPair` nfet_01v8, gates on `lsp`, `lsn` | 12 x 4.5/0.3 per side |
| nMOS common-mode devices | `ncm` | `DiffPair` nfet_01v8, gates on `cmfb2` | 4 x 4.5/0.3 per side |
| Miller capacitors | `cc` | `MimArray` 4 x 7 units of 9.5 um | 14 units, 2.61 pF per side |
| nulling resistors | `rzn`, `rzp` | `XhighPoString` 5.73 um by 0.8 um | 299 ohm at tt |
| level shifter | `lscap` | `MimArray` 4 x 8 units of 4.4 um | 497 fF shift and 166 fF refresh per side |
| first-stage CMFB | `cm1cap` | `MimArray` 3 x 4 units of 4.4 um | 166 fF sense and 83 fF refresh per side |
| second-stage CMFB | `cm2cap` | `MimArray` 3 x 4 units of 4.4 um | 166 fF sense and 83 fF refresh per side |
| SC switches | 24 transmission gates | `Mosfet` nfet 1/0.15 and pfet 2/0.15 | |
| first-stage short | `s1n`, `s1p` | `Mosfet` nfet 4/0.15 and pfet 8/0.15 | closed in p1 |

The tail is 1:32 from its reference finger, past `CascodeMirror`'s 1:4, so the tail, its cascode and their reference are `Mosfet` rows with finger counts, drawn as a low-voltage cascode. The nMOS cascodes are nfet_01v8_lvt so that their gate bias `nc` stays low enough for the pMOS source that feeds it at ss_hot. The pMOS output devices are pfet_01v8_lvt, because the pfet_01v8 threshold of about 1 V leaves no room for the nMOS stack under the first stage's output.

### Bias

IBIAS feeds a pMOS diode (`pref`, 4 x 4/0.5), whose copies feed the nMOS tail reference (20 uA), the tail cascode's gate diode `nbc` and the two-diode stack that gives `nc` (10 uA each). Sinks of half a tail finger (10 uA) feed three pMOS references: a replica of the loads with their cascode (`pb`, the reference of the first-stage CMFB), the pMOS cascode's gate diode (`pbc`), and a replica of the pMOS output devices (`o1ref`, 1.7 um of pfet_01v8_lvt). A copy of that replica drives a replica of the nMOS output devices (`bn2d`, 2.05 um), scaled as the output stage, so `bn2` is the gate voltage at which the nMOS devices sink exactly the pMOS devices' current. The bias takes about 90 uA of the block's current.

### Common-mode loops and the level shifter

Each refresh capacitor lies across its sense or shift capacitor in p1 and is charged between two references in p2. In steady state the SC networks settle to

| Net | Value it settles to | Acts on |
|---|---|---|
| `cmfb1` | pb + (o1 common mode - o1ref) | gates of the pMOS loads |
| `cmfb2` | bn2 + (output common mode - VCMO) | gates of `ncm`, and the DC of `lsp`, `lsn` |
| `lsp`, `lsn` | o1x - o1ref + cmfb2 | gates of the nMOS output devices |

The first stage's output common mode is held at `o1ref`, where the pMOS output devices carry 20 times their replica's current. The second stage's loop sets every nMOS gate at DC through the level shifter, and acts through the hold as well through `ncm`, whose gates the sense capacitors move with the output common mode. An earlier version without `ncm` left the second stage without any common-mode feedback during the hold, and the output common mode moved by 59 mV at tt over one full-scale hold. Refreshing the shift from `bn2` alone instead of `cmfb2` left a static common-mode error of 90 mV, because only `ncm` could then correct it.

The first-stage outputs are shorted in p1 (finding 9 of the plan's design review). With the minimum gate the short left 35 mV between `o1p` and `o1n` at the end of p1, and the class-AB stage moved the output common mode by 50 mV, so the short is four times wider.

### VCMI

VCMI is 1.25 V. At ss_hot the input pair's gate-source voltage leaves the tail node near VCMI - 0.8 V, and the cascoded tail needs about 0.23 V of saturation voltage plus margin. At 1.2 V the tail cascode kept 38 mV at ss_hot, and at 1.25 V it keeps 90 mV. A higher VCMI would take the margin from the input pair's drain, which `nc` sets.

### Compensation

Miller compensation with a nulling resistor was chosen over cascode compensation because the loop then has a simple, hand-analysable pole and zero, the proxy in the plan met its phase margin with it, and the noise share, not speed, sizes Cc. A res_xhigh_po of 299 ohm, above 1/gm2 (166 ohm at tt), puts the zero in the left half plane, where it adds phase near crossover.

## Hand analysis

Operating point figures are from the tt and ss_hot operating points (ngspice `op`, gm, gds and vdsat of one finger times the finger count). Currents are per side.

| Device | Id (uA) | gm (mS) | gm/Id (1/V) | vdsat (mV), tt / ss_hot |
|---|---|---|---|---|
| input pair | 321 | 5.15 | 16.0 | 98 / 131 |
| nMOS cascode | 321 | 5.46 | 17.0 | 97 / 132 |
| pMOS cascode | 321 | 3.87 | 12.0 | 145 / 172 |
| pMOS load | 321 | 3.23 | 10.0 | 172 / 199 |
| tail (both sides) | 643 | 9.72 | 15.1 | 103 / 136 |
| pMOS output | 395 | 2.53 | 6.4 | 240 / 304 |
| nMOS output | 279 | 4.20 | 15.0 | 102 / 134 |
| nMOS common mode | 116 | 1.62 | 14.0 | 110 / 142 |

Gain. The first stage's output resistance is the nMOS side, (gm + gmb) ro ro = 397 kOhm, in parallel with the pMOS side, 380 kOhm, so R1 = 194 kOhm and A1 = gm1 R1 = 1000 (60.0 dB). The level shifter passes Cls/(Cls + Cgg) = 497/(497 + 83 + 15) = 0.835 of the first stage's swing to the nMOS gates, so gm2 = 2.53 + 0.835 x 4.20 = 6.04 mS. R2 = 1/(gds of pout, nout and ncm) = 3.74 kOhm, so A2 = 22.6 (27.1 dB), and A = 87.1 dB by hand.

Feedback factor. beta = Cs/(Cs + Ce + Cp + Cin) = 2/(2 + 2 + 0.3 + 0.12) = 0.452, with Cin the input pair's gate capacitance.

Load. The output sees the 1 pF external load, 0.2 pF of wiring, Cs in series with Ce + Cp + Cin (1.10 pF), the CMFB sense capacitor (0.17 pF) and the output drains (about 0.1 pF), C2 = 2.56 pF. The first stage's output node carries C1 = 0.45 pF (pMOS output gate, the level shifter in series with the nMOS gate, the CMFB sense capacitor and the cascode drains).

Poles and zero. The loop crosses over at fc = beta gm1/(2 pi Cc) = 140 MHz. The output pole is at gm2/(2 pi (C2 + C1 + C1 C2/Cc)) = 279 MHz and the zero at 1/(2 pi Cc (Rz - 1/gm2)) = 455 MHz. The phase margin is 90 - atan(140/279) + atan(140/455) = 90 - 26.6 + 17.1 = 80.5 degrees.

Noise. The input pair and the loads give a white input-referred density of 2 x 4kT gamma (1 + gm_load/gm1)/gm1 = (2.9 nV/sqrt(Hz))^2 with gamma = 0.8 at tt. Over the closed loop's noise bandwidth (pi/2) fc this gives 90 uVrms at the output at tt.

Current. Tail 643 uA, output stage 2 x 395 uA, bias about 90 uA, 1.52 mA at tt.

## Simulated figures

All figures are from one run of `signoff run signoff/sampler.toml` (the `ota` bench on the schematic, run `sampler`, this commit). The bench puts the OTA in the hold network of the sampler with ideal bench switches: Sf as 150 ohm, the exchange switch as 200 ohm in series with Ce, Cs = Ce = 2 pF, Cp = 0.3 pF, 1 pF of load and 0.2 pF of wiring on each output.

| Figure | Hand (tt) | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| open-loop gain (dB) | 87.1 | 84.6 | 79.4 | 85.8 | `ota_gain`, at least 70 (stretch) |
| loop gain A beta (dB) | 80.2 | 77.0 | 71.9 | 78.1 | `ota_loop_gain`, at least 60 |
| crossover (MHz) | 140 | 124 | 88 | 165 | |
| phase margin (deg) | 80.5 | 82.2 | 82.3 | 80.3 | `ota_phase_margin`, at least 70 |
| current (mA) | 1.52 | 1.521 | 1.494 | 1.594 | `ota_current`, at most 1.6 |
| input noise at 10 MHz (nV/sqrt(Hz)) | 2.9 (white) | 5.92 | 6.86 | 5.38 | |
| hold-phase output noise (uVrms) | 90 | 191.5 | 208.4 | 178.2 | budget about 220 at 125 C |
| least vds - vdsat (mV) | | 86.1 | 63.9 | 68.9 | `ota_headroom`, at least 50 |
| largest terminal voltage (V) | | 1.80 | 1.62 | 1.98 | `ota_stress`, at most 1.98 |
| operating point against transient (mV) | | 3.09 | 3.44 | 3.21 | `ota_op_agreement`, at most 10 |
| settling to 1.2 mV from the Ss edge (ns) | | 7.69 | 10.71 | 5.56 | |
| output common mode - VCMO at the hold's end (mV) | | 5.3 | 13.4 | 0.5 | |

Every own row is met on the schematic at every corner. The rows still fail in `signoff run`, because a row holds the extracted netlist and the OTA has no layout yet, so each stands on the pending list with its schematic figure.

The gain by hand lies 2.5 dB above the simulation at tt, within the accuracy of ro from single-finger figures. The crossover by hand is 13% high at tt, because the Miller capacitor also loads the first stage's output through Rz. The noise is where the hand model falls short. At 10 MHz the simulated density is still falling (27.6, 13.3 and 10.6 nV/sqrt(Hz) at the output at 1, 10 and 31.6 MHz at tt), so the flicker noise of the nfet_01v8 input pair is a large part of it there, and a contribution breakdown of the `.noise` run at ss_hot on an earlier sizing (a tail of 30 fingers of 5 um and 2.34 pF of Cc) put the output devices (`nout`, `ncm`, `pout`) at about 40% of the noise power. The hand figure, which holds only the first stage's white noise, is therefore about half the simulated one, and the integrated noise must be taken from the simulation. At ss_hot it is 208.4 uVrms, under the 220 uVrms share.

The least headroom lies at the pMOS cascodes at the end of the full-scale holds at ss_hot, and at the tail or the loads at the other corners:

| Corner | Device, where | vds - vdsat (mV) |
|---|---|---|
| tt | load (end of a full-scale hold) | 86.1 |
| ss_hot | pcasn, pcasp (end of a full-scale hold) | 63.9 |
| ff_cold | tail (end of a full-scale hold) | 68.9 |

The tail's own vds is 0.19 V (tt), 0.29 V (ss_hot) and 0.15 V (ff_cold), against vdsat of 0.10 V, 0.14 V and 0.08 V.

The largest terminal voltage is vdd at every corner. At ff_cold it is 1.98 V exactly, between the gate and the bulk of an nMOS switch that is on. The post script holds vgb to 1.98 V at all times, which is stricter than the rule (vgb only while the device has no channel).

## Second simulations

The clocked transient of the same deck is the second simulation for the loop gain and the phase margin.

Loop gain. At the end of each full-scale hold the held output falls short of the ideal value by 0.6 V/(1 + A beta). The transient reads the static error as -84.3 uV at tt against -85.0 uV from the AC loop gain, -151.9 uV against -152.1 uV at ss_hot and -72.2 uV against -74.4 uV at ff_cold (`static_error_uv` and `static_error_ac_uv` of the run above). A loop gain off by a factor of 2 would move this by 6 dB.

Phase margin. The second hold is a 20 mV step, small enough to stay linear. Its overshoot is under 0.0001% at tt, and a second-order loop with that overshoot has a phase margin of at least 75.8 degrees (`pm_from_overshoot_deg`, the standard relation through the damping factor), against 82.2 degrees from the AC. The relation saturates near 76 degrees, where a second-order step stops overshooting, so it bounds the margin from below. At ff_cold the overshoot is 0.032%, which reads 74.5 degrees against 80.3. A margin of 40 degrees would show about 25% of overshoot.

The loop gain itself comes from a differential double injection (Middlebrook's voltage and current injection, combined as T = (Tv Ti - 1)/(Tv + Ti + 2)) at the OTA inputs, so the OTA's input capacitance loading the network does not bias it. `tests/test_ota_loop_gain.py` runs the bench's own injection lines on a toy loop with a transconductor, its output pole and the same capacitive network, and holds the result to the exact loop gain within 0.01 dB and 0.1 degree.

## Closing the loops at DC

A DC operating point can't find the charge on the SC nodes or on A and B, and holding any of them at a fixed value opens a loop at DC (finding 12 of the plan's design review). The bench closes every loop with bench elements. A and B take their DC only through 1 TOhm from a source at VCMI + (OUTP - OUTN)/2. Each CMFB net and level-shifter gate is driven through 1 TOhm by a source that computes the value of the table above from the nets its SC network senses. Each of these resistors has 1e12 H across it. Without the inductors, the picoampere leakage of the off switches dropped volts across 1 TOhm, and the operating point came out with the first stage's outputs at a rail. The inductor and the node's capacitance resonate below 1 Hz, and the gain and loop gain are read at 10 Hz. For the transient the inductors drop to 1 kH, which changes their currents by femtoamperes over the 240 ns and leaves the SC nodes to their switches.

The transient starts from the operating point and runs six clock periods. The CMFB nets and the level-shifter gates at the end of its last sampling phase agree with the operating point within 3.44 mV at every corner (ss_hot), and they move by at most 1.08 mV over its last period.

For comparison, the same bench with A and B held at VCMI through 1 kH (`tests/faults/ota_fixed_ab.patch`, a deliberate test bug, applied with `patch -p1` to a copy of the tree, then `signoff sim signoff/sampler.toml ota --corner tt --schematic` there) reads a loop gain of -17.5 dB at 10 Hz, a "crossover" at 27 Hz with 0.8 degrees of phase margin, and 0.43 Vrms of hold-phase noise, where the closed bench reads 77.0 dB, 124 MHz, 82.2 degrees and 191.5 uVrms.

## Run time

The `ota` bench is one ngspice run per corner on the schematic (operating point, two AC sweeps, noise and a 240 ns clocked transient), one thread each. Timed by running each corner's deck from the run above again with ngspice, the three at once:

| Corner | Run time (s) |
|---|---|
| tt | 23.6 |
| ss_hot | 24.6 |
| ff_cold | 24.9 |

`signoff run signoff/sampler.toml` took 29 s of wall time on this machine (8 cores), with the three corners in parallel.
