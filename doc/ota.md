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

The first-stage outputs are shorted in p1 beside the outputs. Otherwise the first stage runs open-loop with its inputs shorted, a few millivolts of offset integrate onto Cc, and the stage enters every hold saturated. With the minimum gate the short left 35 mV between `o1p` and `o1n` at the end of p1, and the class-AB stage moved the output common mode by 50 mV, so the short is four times wider.

### VCMI

VCMI is 1.25 V. At ss_hot the input pair's gate-source voltage leaves the tail node near VCMI - 0.8 V, and the cascoded tail needs about 0.23 V of saturation voltage plus margin. At 1.2 V the tail cascode kept 38 mV at ss_hot, and at 1.25 V it keeps 90 mV. A higher VCMI would take the margin from the input pair's drain, which `nc` sets.

### Compensation

Miller compensation with a nulling resistor was chosen over cascode compensation because the loop then has a simple, hand-analysable pole and zero, and the noise share, not speed, sizes Cc. A res_xhigh_po of 299 ohm, above 1/gm2 (166 ohm at tt), puts the zero in the left half plane, where it adds phase near crossover.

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

Noise. The hold-phase output noise by hand is 180.9 uVrms at tt, from the input pair's white and flicker noise, the loads and the output devices. The section Hold-phase noise below works it out group by group beside the simulated breakdown.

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
| input noise at 10 MHz (nV/sqrt(Hz)) | 5.9 (first stage, white and flicker) | 5.92 | 6.86 | 5.38 | |
| hold-phase output noise (uVrms) | 180.9 | 191.5 | 208.4 | 178.2 | budget about 220 at 125 C |
| least vds - vdsat (mV) | | 86.1 | 63.9 | 68.9 | `ota_headroom`, at least 50 |
| largest terminal voltage (V) | | 1.80 | 1.62 | 1.98 | `ota_stress`, at most 1.98 |
| operating point against transient (mV) | | 3.09 | 3.44 | 3.21 | `ota_op_agreement`, at most 10 |
| settling to 1.2 mV from the Ss edge, 200 ohm exchange switch (ns) | | 7.69 | 10.71 | 5.56 | |
| output common mode - VCMO at the hold's end (mV) | | 5.3 | 13.4 | 0.5 | |

Every own row is met on the schematic at tt, ss_hot and ff_cold. The rows still fail in `signoff run`, because a row holds the extracted netlist and the OTA has no layout yet, so each stands on the pending list with its schematic figure.

The table's settling figures hold for the bench's 200 ohm exchange switch and its 0.4 ns from p1 falling to p2 rising. The real Se2 and Se4 have more than twice that resistance at ss_hot (the switches document, section on on-resistance), and the clock generator leaves a longer gap (its document, section on timing), so these figures are not the sampler's settling. Joined to the real switches and the clock generator at schematic level, the OTA misses the 15 ns settling row at ss_hot.

At ff, 125 C (1.62 V or 1.98 V) the pMOS cascodes `pcasn` and `pcasp` leave saturation, because the first stage's output common mode follows `o1ref`, which rises toward VDD when the pMOS is fast and hot. There the OTA misses the 70 dB gain row and its own 60 dB loop-gain row.

The gain by hand lies 2.5 dB above the simulation at tt, within the accuracy of ro from single-finger figures. The crossover by hand is 13% high at tt, because the Miller capacitor also loads the first stage's output through Rz. The noise by hand lies 5.5% under the simulation at tt, and the section Hold-phase noise breaks both down by device group. At ss_hot the simulated noise is 208.4 uVrms, under the 220 uVrms share, but the kit's model leaves out most of the nulling resistors' noise, which would take it to 219.9 uVrms (same section).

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

## Hold-phase noise

The `ota` bench integrates the differential output noise of the hold loop from 10 Hz to 10 GHz (`hold_noise_uv`). `make ota-noise` runs the bench at tt and ss_hot (`signoff sim signoff/sampler.toml ota --corner tt,ss_hot --schematic`) and passes each corner's deck to `analysis/ota_noise.py`. The script keeps the bench's circuit and noise analysis, has ngspice integrate every noise generator on its own, and sums them by device group with flicker apart from white noise. It also integrates four bands, reads each device's flicker and channel noise at 1 kHz and prints the operating point of the main devices. Its totals equal the bench's (191.50 and 208.44 uVrms). Every simulated figure in this section is from one `make ota-noise` (this commit), and the hand figures take their operating point from it.

### Breakdown

| Group | tt, white (uV^2) | tt, flicker (uV^2) | tt, share | ss_hot, all (uV^2) | ss_hot, share | Hand, tt (uV^2) |
|---|---|---|---|---|---|---|
| input pair (`pair`) | 11715 | 8729 | 55.7% | 22711 | 52.3% | 11280 white, 8380 flicker |
| nMOS output devices (`nout`) | 6296 | 503 | 18.5% | 8915 | 20.5% | 5610 white |
| pMOS loads (`load`) | 3974 | 74 | 11.0% | 5107 | 11.8% | 3800 white |
| nMOS common-mode devices (`ncm`) | 2452 | 225 | 7.3% | 3393 | 7.8% | 2190 white |
| pMOS output devices (`pout`) | 1627 | 18 | 4.5% | 2248 | 5.2% | 1470 white |
| nulling resistors (`rzn`, `rzp`), heads only | 787 | 0 | 2.1% | 809 | 1.9% | left out |
| pMOS cascodes (`pcasn`, `pcasp`) | 185 | 0 | 0.5% | 153 | 0.4% | left out |
| nMOS cascodes (`ncasn`, `ncasp`) | 86 | 0 | 0.2% | 110 | 0.3% | left out |
| tail, bias, SC switches, first-stage short | 0 | 0 | 0 | 0 | 0 | |
| bench elements | 0 | 0 | 0 | 0 | 0 | |
| all | 27121 | 9550 | 36671 (191.5 uVrms) | 43446 (208.4 uVrms) | | 32730 (180.9 uVrms) |

The tail, the bias, the switches of the CMFB loops and the level shifter and the first-stage short make only common-mode noise in the hold, so none of it reaches the differential output. The bench's own elements add nothing either. Sf and the exchange switch are behavioural current sources, which ngspice gives no noise, and the resistors that close the loops at DC are noiseless on purpose. The figure is therefore the OTA's own noise, and the thermal noise of the real switches in the hold belongs to the sampler's noise row.

| Band | tt (uV^2) | tt, flicker (uV^2) | tt, share | ss_hot (uV^2) | ss_hot, share |
|---|---|---|---|---|---|
| 10 Hz to 1 kHz | 751 | 751 | 2.0% | 765 | 1.8% |
| 1 kHz to 100 kHz | 1555 | 1547 | 4.2% | 1578 | 3.6% |
| 100 kHz to 10 MHz | 3978 | 3208 | 10.8% | 4594 | 10.6% |
| 10 MHz to 10 GHz | 30386 | 4043 | 82.9% | 36509 | 84.0% |

Flicker noise is 26% of the power at tt and 21% at ss_hot, nearly all of it the input pair's. It is not an artefact of starting the integral at 10 Hz. The flicker of the nfet_01v8 model falls as f^-0.84, more slowly than 1/f, and the pair's flicker corner lies at 18.6 MHz, so most of the flicker power lies between 100 kHz and the loop's bandwidth, and only 751 uV^2 (2.0%) lies below 1 kHz. A real hold sees this noise as well, so nothing in the integral is of a kind that the specification's noise row would leave out.

### Hand analysis by group

Device noise. The kit's MOS models use BSIM4's holistic channel noise (TNOIMOD = 1), S_id = 4kT (Vdseff/Id) [(RNOIA (gm + gmbs) + gds)^2 - RNOIB^2 (gm + gmbs + gds)^2]. Written as 4kT gamma gm, gamma is close to (gm Vdseff/Id)(1 + gmbs/gm)^2 (RNOIA^2 - RNOIB^2). We drop the model's small bias terms on RNOIA and RNOIB and take the operating point at tt:

| Device, per side | Id (uA) | gm (mS) | gmbs (mS) | Vdseff (mV) | RNOIA, RNOIB | gamma | sqrt(S_id) (pA/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|
| input pair | 321.4 | 5.154 | 0.936 | 93.4 | 0.94, 0.26 | 1.80 | 12.4 |
| pMOS load | 321.4 | 3.228 | 0.820 | 156.8 | 0.69, 0.34 | 0.97 | 7.19 |
| nMOS output | 279.3 | 4.200 | 0.956 | 100.8 | 0.94, 0.26 | 1.91 | 11.5 |
| nMOS common mode | 115.5 | 1.622 | 0.368 | 108.9 | 0.94, 0.26 | 1.92 | 7.19 |
| pMOS output | 394.9 | 2.533 | 0.408 | 218.8 | 0.69, 0.34 | 0.83 | 5.89 |

The nMOS devices have a gamma near 1.9, where the earlier hand figure assumed 0.8. In moderate inversion gm Vdseff/Id is 1.5, and the model counts the body transconductance in the channel noise (a factor of 1.4 for the pair), although it adds nothing to the pair's gain. This alone more than doubles the pair's noise power against the earlier estimate.

First stage, white noise. The drain currents of the pair and of the loads reach the first stage's outputs alike, so at the input they give S_in = 2 (S_id,pair + S_id,load)/gm1^2 = (3.40 nV/sqrt(Hz))^2 + (1.97 nV/sqrt(Hz))^2 = (3.93 nV/sqrt(Hz))^2, differential. The loop cancels a drain current with a voltage across the OTA's inputs, which charges Cin as well, so the noise gain is 1/beta = 2.21 below the crossover. A source in series with an input sees (Cs + Ce + Cp)/Cs = 2.15 instead, which is what the breakdown run reads for the bench's `vtp` source (2.1497). With the crossover, output pole and zero of the hand analysis (140, 279 and 455 MHz), the closed loop T/(1 + T) has a noise bandwidth of 200 MHz, a little under the one-pole (pi/2) fc = 220 MHz. The pair gives 3.40^2 x 2.21^2 x 200 MHz = 11280 uV^2 and the loads 3800 uV^2.

First stage, flicker noise. The kit's unified flicker model (FNOIMOD = 1) has no short form in moderate inversion, so we take each device's flicker level from the model at its operating point. The breakdown run reads the ratio of the pair's flicker noise to its channel noise at 1 kHz, where both see the same transfer, as 3866. With EF = 0.84 that puts the flicker corner at f_k = 1 kHz x 3866^(1/0.84) = 18.6 MHz, and the pair's input noise at S_in,pair (f_k/f)^0.84. Through a single pole at fc' = 127 MHz, which gives the same 200 MHz noise bandwidth, the integral of (f_k/f)^0.84 from 10 Hz is f_k^0.84 [fc'^0.16 pi/(2 cos(0.42 pi)) - 10^0.16/0.16] = 116 f_k^0.84 (f in Hz). The pair's flicker noise is then 3.40^2 x 2.21^2 x 116 x (18.6 MHz)^0.84 = 8380 uV^2, of which 8.5% lies below 1 kHz. Because the level comes from the model, this figure checks the transfer and the integration, not the kit's flicker parameters.

Output stage. The drain currents of the output devices flow into the output node. Below the crossover the loop takes them out, and above the first stage's pole the Miller loop makes the output stage a conductance G = gm2 Cc/(Cc + C1) = 5.15 mS across C = C2 + C1 Cc/(C1 + Cc) = 2.94 pF. With Rz taking away the feedforward through Cc, the transfer from a current at one output to the differential output is (C1 + Cc) s/(a0 + a1 s + a2 s^2), with a1 = gm2 Cc and a2 = C1 C2 + Cc (C1 + C2). Its integral (C1 + Cc)^2/(4 a1 a2) = 1/(4 G C) = 1.65e13 ohm^2 Hz does not depend on the loop's low-frequency term a0. A device on both sides thus gives 2 kT gamma gm/(G C), the output node's kT/C scaled by gamma and by the device's gm over G. Sf adds to this. Above f_Sf = 1/(2 pi x 150 ohm x C_ser) = 970 MHz its 150 ohm cuts the series branch through Cs (C_ser = Cs (Ce + Cp + Cin)/(Cs + Ce + Cp + Cin) = 1.10 pF) off the output, and the tail of the noise above f_Sf sees C' = C - C_ser = 1.85 pF. That raises the integral by (2/pi)(f_p/f_Sf)((C/C')^2 - 1) = 0.28, with f_p = G/(2 pi C) = 279 MHz, to 2.11e13 ohm^2 Hz. Over both sides `nout` gives 2 x (11.5 pA)^2 x 2.11e13 ohm^2 Hz = 5610 uV^2, `ncm` 2190 uV^2 and `pout` 1470 uV^2.

Total. By hand the groups add up to 32730 uV^2, 180.9 uVrms at tt, 5.5% under the simulated 191.5 uVrms. The first-stage groups lie 4% under their simulated shares and the output devices 10% to 11% under, so a factor of 2 in any group, or a noise gain of 1 in place of 2.2, would stand out. The hand analysis leaves out 1880 uV^2 (5.1% of the power): the heads of the nulling resistors (787 uV^2), the cascodes (270 uV^2), whose noise the pair and the loads degenerate, and the flicker noise of the loads and the output devices (820 uV^2). The density agrees as well. At 10 MHz the first stage gives (3.93 nV/sqrt(Hz))^2 of white noise and flicker noise of 1.69 times the pair's white noise, 5.9 nV/sqrt(Hz) in all, against the bench's 5.92.

### Nulling resistors

The kit's res_xhigh_po model draws the body of the resistor as a resistor whose value depends on the voltage across it, which ngspice turns into a behavioural source without noise. Only its two heads make thermal noise. `analysis/xhigh_po_noise.sp` (`ngspice -b`, with `hh` and 125 in place of `tt` and 27 for ss_hot) reads the OTA's nulling resistor as 314.2 ohm with the thermal noise of 53.1 ohm at tt, and as 349.7 ohm with that of 49.4 ohm at ss_hot. Note that the model's 314.2 ohm lies above the 299 ohm of the circuit table. The whole resistor would give 314.2/53.1 times the heads' share, 4656 uV^2 at tt and 5725 uV^2 at ss_hot, and the hold-phase noise would be 201.3 uVrms at tt and 219.9 uVrms at ss_hot, against the share of about 220 uVrms at 125 C. The bench's figure is therefore optimistic by 5% in rms, and the ss_hot corner has almost no margin left once the resistors' full noise counts.

## Closing the loops at DC

A DC operating point can't find the charge on the SC nodes or on A and B, and holding any of them at a fixed value opens a loop at DC. The bench closes every loop with bench elements. A and B take their DC only through 1 TOhm from a source at VCMI + (OUTP - OUTN)/2. Each CMFB net and level-shifter gate is driven through 1 TOhm by a source that computes the value of the table above from the nets its SC network senses. Each of these resistors has 1e12 H across it. Without the inductors, the picoampere leakage of the off switches dropped volts across 1 TOhm, and the operating point came out with the first stage's outputs at a rail. The inductor and the node's capacitance resonate below 1 Hz, and the gain and loop gain are read at 10 Hz. For the transient the inductors drop to 1 kH, which changes their currents by femtoamperes over the 240 ns and leaves the SC nodes to their switches.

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
