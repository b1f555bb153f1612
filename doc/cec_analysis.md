# CEC sampling network

The sampler tracks its input on Cs through two switches. The sampling switch Ss is kept small to limit its clock feedthrough, so its on-resistance Rs sets the sampling bandwidth. The charge-exchanging compensation (CEC) network puts an error capacitor Ce across Ss during sampling and returns its charge to Cs, with the polarity reversed, during hold. The compensated transfer is derived with lcapy in `analysis/cec_transfer.py`, compared with the sample-and-hold paper (section 3) and checked against ngspice on ideal elements with the deck `analysis/cec_ac.sp`.

## Derivation

We take one side of the differential network in the sampling phase. The input switch Si is modelled by its on-resistance Ri and the sampling switch by Rs.

| Element | Nodes | Meaning |
|---|---|---|
| Vi | in, 0 | input |
| Ri | in, X | on-resistance of the input switch |
| Cs | X, A | sampling capacitor, bottom plate X, top plate A |
| Rs | A, 0 | on-resistance of the sampling switch, A to AC ground |
| Ce | A, 0 | error capacitor, Ce = k Cs |

lcapy solves this netlist for V_X and V_A. The charges are Qs = Cs (V_X - V_A) on the sampling capacitor and Qe = Ce V_A on the error capacitor. With D(s) = s² Ri Rs Cs Ce + s (Rs Cs + Rs Ce + Ri Cs) + 1 the result is

    Qs/Vi = Cs (1 + s Rs Ce) / D(s)
    Qe/Vi = s Rs Cs Ce / D(s)

and both are equal to equation (1) of the sample-and-hold paper, section 3. In hold the error charge is squeezed out of Ce into Cs with its polarity reversed, so it adds to Qs and the compensated sampled voltage is Vs = (Qs + Qe)/Cs. This gives

    Vs/Vi = (1 + 2 s Rs Ce) / (s² Ri Rs Cs Ce + s (Rs Cs + Rs Ce + Ri Cs) + 1)

lcapy's result equals equation (2) exactly. Run `python -m analysis.cec_transfer derive` to see it. It prints Qs/Vi, Qe/Vi and Vs/Vi, and the differences from equations (1) and (2) after sympy's `simplify`, which are all 0. The command exits with a non-zero status if any difference is not 0.

## Poles and zero

The numerator is first order, so the zero z = 1/(2 Rs Ce) of equation (3) is exact. The two poles are the roots of D(s). With A = Ri Rs Cs Ce and B = Rs Cs + Rs Ce + Ri Cs they are

    p1 = (B - sqrt(B² - 4A)) / (2A)
    p2 = (B + sqrt(B² - 4A)) / (2A)

Equation (3) approximates them for Rs >> Ri by p1 = 1/(Rs (Cs + Ce)) and p2 = (Cs + Ce)/(Ri Cs Ce). The approximation puts p1 too high and p2 too low, and both errors fall roughly as Ri/Rs. The table is for Ri = 50 ohm and Cs = 2 pF, with Rs = (Rs/Ri) x 50 ohm. The error is the approximation over the exact value minus 1.

| Rs/Ri | k | p1 exact (Grad/s) | p1 eq. (3) | error | p2 exact (Grad/s) | p2 eq. (3) | error |
|---|---|---|---|---|---|---|---|
| 1 | 0.5 | 4.384 | 6.667 | +52.1 % | 45.62 | 30 | -34.2 % |
| 1 | 1 | 3.82 | 5 | +30.9 % | 26.18 | 20 | -23.6 % |
| 2 | 0.5 | 2.679 | 3.333 | +24.4 % | 37.32 | 30 | -19.6 % |
| 2 | 1 | 2.192 | 2.5 | +14 % | 22.81 | 20 | -12.3 % |
| 5 | 0.5 | 1.22 | 1.333 | +9.27 % | 32.78 | 30 | -8.48 % |
| 5 | 1 | 0.9501 | 1 | +5.25 % | 21.05 | 20 | -4.99 % |
| 10 | 0.5 | 0.6377 | 0.6667 | +4.54 % | 31.36 | 30 | -4.34 % |
| 10 | 1 | 0.4875 | 0.5 | +2.56 % | 20.51 | 20 | -2.5 % |
| 20 | 0.5 | 0.326 | 0.3333 | +2.25 % | 30.67 | 30 | -2.2 % |
| 20 | 1 | 0.2469 | 0.25 | +1.27 % | 20.25 | 20 | -1.25 % |
| 100 | 0.5 | 0.06637 | 0.06667 | +0.445 % | 30.13 | 30 | -0.443 % |
| 100 | 1 | 0.04988 | 0.05 | +0.251 % | 20.05 | 20 | -0.25 % |

At the nominal ratio Rs/Ri = 10, equation (3) is within 5 % for k = 0.5 and within 3 % for k = 1. The check below holds equation (3) itself against ngspice at Rs/Ri = 100, where it should lie within 0.45 %, and prints its error at the nominal ratio as the approximation's own. Note that at k = 1 the zero lies at 1/(2 Rs Cs), exactly on the approximate p1, but 2.6 % above the exact p1, so the cancellation that section 3 describes is not complete.

![Error of equation (3) against Rs/Ri](cec/pole_zero_error.png)

The figure is made by `python -m analysis.cec_transfer report`.

## Bandwidth against k

The nominal network is Ri = 50 ohm, Rs = 500 ohm and Cs = 2 pF, with Ce = k Cs. The -3 dB bandwidth is the lowest frequency at which |Vs/Vi| falls to 1/sqrt(2). It is found from the exact transfer as a root of |D(jw)|² - 2 |N(jw)|², and the peak is the greatest |Vs/Vi| over every frequency.

| k | Ce (pF) | -3 dB bandwidth (MHz) | over k = 0 | peak over 0 dB |
|---|---|---|---|---|
| 0 | 0 | 144.7 | 1 | none |
| 0.25 | 0.5 | 141.1 | 0.975 | none |
| 0.5 | 1 | 233.3 | 1.61 | none |
| 0.75 | 1.5 | 2355 | 16.3 | none |
| 1 | 2 | 3099 | 21.4 | none |
| 1.25 | 2.5 | 3423 | 23.7 | 0.662 dB at 276 MHz |

Between p1 and p2 the response has a shelf near 2k/(1 + k). At k = 0.25 the shelf is about 8 dB down, so the -3 dB point is still set by p1, which Ce has moved slightly lower. At k = 0.5 the shelf is about 3.9 dB down, just below the -3 dB line, and the bandwidth is only 1.6 times that of k = 0. The bandwidth rises steeply between k = 0.55 and 0.6, where the shelf passes -3 dB, and reaches 21.4 times at k = 1. Section 3 estimates 2 (Ri + Rs)/Ri = 22 for k = 1. So k = 0.5 saves area, but by the -3 dB measure it gives up most of the improvement, and k near 0.75 keeps most of it.

The exact transfer at k = 1 does not peak. With |Vs/Vi|² = |N|²/|D|²,

    |D(jw)|² - |N(jw)|² = w² Cs² (Rs² (1 + 2k - 3k²) + 2 Ri Rs + Ri²) + w⁴ (Ri Rs Cs Ce)²

The w⁴ term is positive, so the response rises above 0 dB exactly when the w² coefficient is negative, that is when (3k + 1)(k - 1) > (Ri/Rs)(2 + Ri/Rs). At k = 1 the left side is 0, so the response stays below 0 dB at every frequency for any Ri > 0. At the nominal values peaking starts at k = 1.0506, and at k = 1.25 it is 0.66 dB. `derive` prints this condition and the threshold.

![|Vs/Vi| against frequency for k = 0 to 1.25](cec/magnitude.png)

The figure is made by `python -m analysis.cec_transfer report`, which also prints the tables of this page.

## Check against ngspice

The deck `analysis/cec_ac.sp` holds the network on ideal elements. Two voltage-controlled sources form the returned charge. `Eqs n1 0 x a 1` gives V(n1) = V(X) - V(A), and `Eqe vs n1 a 0 {k}` adds k V(A), so V(vs) = (Qs + Qe)/Cs. The check sets the `.param` line for each k and drops Ce at k = 0. Each k runs in its own folder (`build/cec/k0p50` for k = 0.5) with `ngspice -b` and one thread. The deck sweeps 1 MHz to 10 GHz at 20 points per decade, writes the complex V(vs) with `wrdata`, and runs `pz in 0 vs 0 vol pz` and prints the poles and zeros.

Run `python -m analysis.cec_transfer check`. It compares ngspice with the exact transfer at the nominal values for k = 0, 0.5, 0.75, 1 and 1.25, with these limits.

| Item | Compared | Limit |
|---|---|---|
| magnitude | abs V(vs) against the exact value at each of the 81 points | 1 % relative |
| phase | angle of V(vs) over the exact value at each point | 0.01 x max(abs(exact phase), 1 rad) |
| poles and zeros | the `.pz` listing against the exact roots, same count, best pairing | 1 % of abs(exact root) |
| -3 dB bandwidth | -3 dB bandwidth of the sweep at k = 0.5, 0.75 and 1 against 233.30, 2355.5 and 3099.5 MHz | 2 % relative |
| bandwidth rises | the same three bandwidths | rises strictly at each step |
| equation (3) | the `.pz` listing at Rs/Ri = 100 (Ri = 50 ohm, Rs = 5 kOhm) against the poles and zero of equation (3), k = 0.5 and 1 | 1 % of abs(root) |
| peaking | greatest abs V(vs) over the sweep | above 1 + 1e-6 at k = 1.25, not above at k = 0 to 1 |

The three bandwidths are written into the check as numbers, from the exact transfer at the nominal network (a unit test holds them to it within 0.01 %). The deck forms the returned charge with the same formula as the derivation, so a change made alike on both sides, such as a Ce of 2 k Cs, a halved Qe or a Qe of the wrong sign, passes the magnitude, phase and root items. It moves at least one of the written bandwidths by far more than 2 %, and a unit test builds each of those three networks and sees the items fail. So the bandwidth items hold the scale and the sign of the exchange in the AC check. On real switches the sign is held by the sampling-network study below, where the kept polarity doubles the error instead of cancelling it.

The phase limit is relative above 1 rad and 0.01 rad absolute below it. The bandwidth of a sweep is interpolated in dB over log frequency between the two points around the first fall below -3 dB. The peaking floor of 1e-6 is far above the rounding of the nine-digit sweep file and far below the peaking of k = 1.25. It needs no more margin because the exact transfer at k = 1 never reaches 0 dB.

Any run that can't be judged fails. This covers a missing ngspice, a non-zero exit status, a run longer than 120 s, an `Error` line in the log, a singular matrix, a failed gmin or source stepping, an iteration limit and an aborted analysis (ngspice exits 0 after each of these and prints a solution that is none), a missing or empty sweep file, a wrong header, a line that does not parse, a value that is not finite, frequencies that are not the sweep, and a missing pole listing. The pole-zero block lies between two echo lines, and every line in it must parse. ngspice's `print` calls a lone vector `all`, so the deck adds a marker vector `pzmark` to keep the pole and zero names. `check` exits with status 0 only when every item passes.

One run of `python -m analysis.cec_transfer check` (about 2 s) gave:

| Item | Case | Worst | Limit | Result |
|---|---|---|---|---|
| magnitude | k=0 | 5.43e-07 % | 1 % | pass |
| phase | k=0 | 2.09e-07 % | 1 % of max(abs(phase), 1 rad) | pass |
| poles and zeros | k=0 | 1e-05 % (1/1 poles, 0/0 zeros) | 1 % | pass |
| magnitude | k=0.5 | 1.56e-07 % | 1 % | pass |
| phase | k=0.5 | 1.5e-07 % | 1 % of max(abs(phase), 1 rad) | pass |
| poles and zeros | k=0.5 | 7.77e-05 % (2/2 poles, 1/1 zeros) | 1 % | pass |
| magnitude | k=0.75 | 1.16e-07 % | 1 % | pass |
| phase | k=0.75 | 1.23e-07 % | 1 % of max(abs(phase), 1 rad) | pass |
| poles and zeros | k=0.75 | 0.00013 % (2/2 poles, 1/1 zeros) | 1 % | pass |
| magnitude | k=1 | 1.6e-07 % | 1 % | pass |
| phase | k=1 | 1.38e-07 % | 1 % of max(abs(phase), 1 rad) | pass |
| poles and zeros | k=1 | 4.05e-05 % (2/2 poles, 1/1 zeros) | 1 % | pass |
| magnitude | k=1.25 | 4.93e-07 % | 1 % | pass |
| phase | k=1.25 | 1.46e-07 % | 1 % of max(abs(phase), 1 rad) | pass |
| poles and zeros | k=1.25 | 0.000142 % (2/2 poles, 1/1 zeros) | 1 % | pass |
| -3 dB bandwidth | k=0.5 | 233.7 MHz against 233.3 MHz (+0.16 %) | 2 % | pass |
| -3 dB bandwidth | k=0.75 | 2350 MHz against 2355.5 MHz (-0.24 %) | 2 % | pass |
| -3 dB bandwidth | k=1 | 3096 MHz against 3099.5 MHz (-0.10 %) | 2 % | pass |
| -3 dB bandwidth rises | k=0.5, k=0.75, k=1 | 233.7 < 2350 < 3096 MHz | strictly | pass |
| equation (3) | k=0.5, Rs/Ri=100 | poles 0.445 %, zero 0 % | 1 % | pass |
| equation (3) | k=1, Rs/Ri=100 | poles 0.251 %, zero 0 % | 1 % | pass |
| peaking | all k | k=0: -2.07e-04 dB, k=0.5: -2.50e-04 dB, k=0.75: -1.75e-04 dB, k=1: -3.60e-05 dB, k=1.25: +6.62e-01 dB | peak > 1 + 1e-06 only at k=1.25 | pass |

All 22 items pass. The sweep bandwidths differ from the exact ones by 0.25 % at most (at k = 0.75), which is the interpolation between sweep points. Below the table the check prints equation (3)'s error against ngspice at the nominal Rs/Ri = 10, which it does not judge:

| k | p1 | p2 | z |
|---|---|---|---|
| 0.5 | +4.54 % | -4.34 % | 0 |
| 1 | +2.56 % | -2.50 % | 0 |

These are the errors of the table above, now read from ngspice rather than from the exact roots. The tests in `tests/test_cec_transfer.py` give each comparison a case just past its limit in each direction, and damaged and missing inputs that must fail. A root that is not a number fails `match_roots` in either place of either list, and a root of the right magnitude and the wrong sign fails it too.

## Sampling-network study

The study puts the kit's switches around ideal capacitors and asks how large Cs, k and the sampling switch Ss must be. The deck `analysis/sampling.sp` holds both sides of the network. Each input switch Si is an nfet_01v8 (20 um by 0.15 um) whose gate an ideal source holds at VIN + VDD during p1d. Ss is an nfet_01v8 between the top plates A and B, with its gate at VCMI + VDD (VCMI = 0.95 V) during p1, and two small nfet_01v8 (0.42 um) pull A and B to VCMI. The four exchange switches are nfet_01v8 too, 2.5 um wide per pF of Ce, with the same boosted gate, so Se1 and Se3 open at the same gate level as Ss. Cs and Ce are ideal capacitors, and the hold is an ideal charge transfer (ideal feedback switches and an amplifier with a gain of 10^4 that forces A and B together in p2). Ss opens at 19.5 ns, Si 0.3 ns later, and p2 runs from 20 ns to 39.5 ns of each 40 ns period.

The input is the near-Nyquist tone, bin 15 of 32 at 25 MS/s (11.72 MHz), 0.3 V peak on each side around 0.9 V. The transient runs 33 periods and the held differential output is read at 39.4 ns of periods 1 to 32. The sampled error is the held value minus the ideal one, the differential input at 19.5 ns. The 32 held samples give a coherent spectrum with no window, and SFDR is the signal bin over the largest other bin. Gain and phase error come from the signal bin of the held samples over that of the ideal ones. `analysis/sampling_study.py` runs each point in its own folder under build/study with one ngspice thread, and its reading of the samples and the spectrum has its own tests (`tests/test_sampling_study.py`).

The on-resistances at tt, from `ngspice -b analysis/switch_ron.sp` (1 mV across the switch):

| Switch | Condition | Ron (ohm) |
|---|---|---|
| Ss, 1 / 2 / 5 / 10 um | both sides at VCMI, gate at VCMI + 1.8 V | 896 / 431 / 170 / 84 |
| Si, 20 um | input at 0.6 / 0.9 / 1.2 V, gate at VIN + 1.8 V | 40.8 / 41.9 / 42.8 |
| CM switch, 0.42 um | at VCMI, gate at VCMI + 1.8 V | 2657 |

Ss sits between A and B, so each side sees half of its resistance. As a hand check, take Ce = 0 with Ss 2 um and Cs 2 pF. One side is Ri = 42 ohm in series with Cs and 215 ohm in parallel with 2657 ohm, 241 ohm in all, so tau = 0.483 ns and the phase lag at 11.72 MHz is atan(2 pi f tau) = 2.04 degrees. The study reads -1.96 degrees (Ss 10 um gives 0.70 against 0.60 degrees). The 0.08 to 0.1 degree difference is a delay of about 20 ps, the time the falling gate of Ss takes to reach the switch's threshold after 19.5 ns. With CEC at k = 1, equation (2) leaves a phase of about -2 pi f Ri Cs, which is -0.35 degrees, and the study reads -0.26 degrees. The residual error at k = 1 is therefore set by Ri, not by Ss, and it hardly changes with the width of Ss or of the exchange switches.

All the points below come from one run of `make study` (116 points, about 6 minutes on 5 cores). After the spectrum's Nyquist bin was corrected, `make study JOBS=6` was run again (4 min 24 s) and wrote the same table to the printed digit, because no point's largest spur lies in the Nyquist bin. Every one of its 116 runs also passed the runner's stricter scan for singular matrices and failed stepping. The whole table is doc/cec/study_table.md, which `python -m analysis.sampling_study` writes, and the plot is redrawn from it with `python -m analysis.sampling_study --replot`.

![Sampled error and SFDR against k for Cs = 2 pF](cec/study.png)

Ss width at Cs = 2 pF, tt (k = 0 is Ce = 0, with the exchange switches held off):

| Ss w (um) | Error, Ce = 0 (mV rms) | Error, CEC k = 1 | Error, kept polarity k = 1 | SFDR, Ce = 0 (dB) | SFDR, CEC k = 1 | SFDR, kept k = 1 |
|---|---|---|---|---|---|---|
| 1 | 26.18 | 2.00 | 50.16 | 77.8 | 99.9 | 72.5 |
| 2 | 14.49 | 1.91 | 27.03 | 87.5 | 104.3 | 82.1 |
| 5 | 7.07 | 1.85 | 12.25 | 98.6 | 105.9 | 94.4 |
| 10 | 4.45 | 1.80 | 7.07 | 103.0 | 105.9 | 100.8 |

k at Ss 2 um and Cs 2 pF, tt:

| k | Error, CEC (mV rms) | Phase error (deg) | SFDR (dB) | Error, kept polarity (mV rms) | SFDR, kept (dB) |
|---|---|---|---|---|---|
| 0 | 14.49 | -1.958 | 87.5 | | |
| 0.5 | 8.19 | -1.106 | 92.6 | 20.77 | 84.3 |
| 0.75 | 5.05 | -0.681 | 96.7 | 23.90 | 83.1 |
| 1 | 1.91 | -0.258 | 104.3 | 27.03 | 82.1 |
| 1.25 | 1.28 | 0.164 | 104.2 | 30.15 | 81.2 |

Cs at Ss 2 um, k = 1, tt:

| Cs (pF) | Error, Ce = 0 (mV rms) | Error, CEC | SFDR, Ce = 0 (dB) | SFDR, CEC |
|---|---|---|---|---|
| 1 | 6.91 | 0.63 | 98.5 | 112.4 |
| 1.5 | 10.70 | 1.27 | 92.0 | 107.6 |
| 2 | 14.49 | 1.91 | 87.5 | 104.3 |

The chosen sizes at the extreme process corners (ss at 125 C and 1.62 V, ff at -40 C and 1.98 V, the specification's corners without their res and cap settings, which this network of ideal capacitors doesn't use):

| Corner | Error, Ce = 0 (mV rms) | Error, CEC | Error, kept | SFDR, Ce = 0 (dB) | SFDR, CEC | SFDR, kept |
|---|---|---|---|---|---|---|
| tt | 14.49 | 1.91 | 27.03 | 87.5 | 104.3 | 82.1 |
| ss | 24.95 | 3.62 | 46.19 | 80.0 | 97.0 | 74.9 |
| ff | 8.72 | 0.59 | 16.81 | 95.6 | 114.0 | 89.4 |

CEC does what section 3 of the paper promises. At k = 1 it cuts the sampled error against Ce = 0 by 13 times for a 1 um switch and 2.5 times for a 10 um one (7.6 times at the chosen sizes), and the SFDR gains 17 dB at the chosen sizes (the specification's stretch row on the CEC gain asks for 6 dB). The SFDR of this network stays above the specification's 60 dB everywhere in the study, so at 11.7 MHz the sampling network itself is not what limits the sampler's SFDR.

### Chosen sizes

We choose Cs = 2 pF, k = 1 (Ce = 2 pF) and Ss = 2 um by 0.15 um, with exchange switches of 5 um and Si of 20 um.

- Noise. The sampled noise is 2 kT (Cs + Ce + Cp)/Cs^2. At 125 C with Cp = 0.3 pF it is 109 uVrms for these sizes, 127 uVrms for Cs = 1.5 pF and 159 uVrms for Cs = 1 pF. The specification's 250 uVrms must also hold the OTA's hold-phase noise, which the noise gain 1/beta of about 2.2 multiplies, so we keep the larger Cs.
- Settling. The feedback factor is Cs/(Cs + Ce + Cp) = 0.465, which matches the beta of 0.48 that the OTA's gain and phase-margin budgets assume. A smaller k raises beta (0.61 at k = 0.5) but leaves 8 mV of sampled error at k = 0.5 instead of 1.9 mV. k = 0.75 stays open as a fallback if the OTA's budgets need it. It gives beta 0.526 and 96.7 dB of SFDR at tt in the study, and takes Ce down to 1.5 pF, 1 pF less MIM in all. Its array is 7 x 8 units of 7.75 um (16, 12, 12 and 16 units), 9,237 um2 by `MimArray`'s drawing, 867 um2 less than the 8 x 8 array.
- Area. Both sides hold 2 (Cs + Ce) = 8 pF. The sampler takes them as one `MimArray` of 8 x 8 units of 7.75 um, 16 units (2.00 pF) for each of CSP, CEP, CEN and CSN, with the dummy ring, the shields and the buses (`mim_w7p75_l7p75_r8_c8_cspx16_cepx16_cenx16_csnx16_d1`, in the primitive sweep). It measures 91.1 um by 110.9 um, 10,104 um2 (`signoff run signoff/primitives.toml`, the cell's area figure). The same capacitance as 4 x 4 units of 15.75 um takes 12,346 um2, because the ring of dummies is then a larger share. The 8 x 8 array leaves about 4,900 um2 of the capacitor budget of about 15,000 um2 for the OTA's Miller capacitors (about 2 pF on each side, some 3,000 um2 with their own dummies), the two SC-CMFB loops and the level shifter. That is tight but enough for first sizes, and the OTA design will give the real figures.
- Ss. At 2 um the switch is small enough for low feedthrough, which grows with the square of its parasitic capacitance (section 3, equation (4)), and CEC takes its error from 14.5 mV down to 1.9 mV. A 1 um switch leans on CEC harder (26 mV without it, and its SFDR drops to 72.5 dB with a kept polarity), and a 5 um switch gains little with CEC on.

### Kept polarity

Keeping the polarity of the error charge (Se2 and Se4 wired back to their own side) does not lower the SFDR below 60 dB in this network. At the chosen sizes the SFDR is 82.1 dB at tt and 74.9 dB at ss, against 104.3 and 97.0 dB with CEC. The least SFDR anywhere in the study is 71.6 dB (Ss 1 um, Cs 2 pF, k = 1.25). What the kept polarity does is double the Rs error instead of cancelling it, 27.0 mV rms against 14.5 mV with Ce = 0 and 1.9 mV with CEC, which is a gain and phase error of the held signal (-0.29% and -3.65 degrees), not a distortion. So an SFDR row alone will not catch this fault. What does see it is the CEC gain, SFDR with CEC minus SFDR with Ce = 0, on which the specification has a stretch row of at least +6 dB. The kept polarity takes it to -5.4 dB at tt (82.1 against 87.5 dB) and -5.1 dB at ss (74.9 against 80.0 dB). The row `todo:fault:cec_polarity` stays on the pending list with these measurements as its reason.
