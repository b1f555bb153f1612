Design review
=============

The plan's design review was made before any part of the project existed. Its three reviewers worked from the plan, the customer's requirements and the specification's limits, with hand calculations and small ngspice decks of their own on the PDK's models. None of our circuits or benches was run. Every finding led to a change in the plan, and we keep the findings here with the test or run that is meant to hold each one.

The project now holds the library core and its primitives (rows, pairs, mirrors, MIM arrays, resistor strings, the guard ring, the shielded route and the pnp array) with their sign-off sweep, the CEC transfer analysis with its ngspice check, the sampling-network study, and three parts of the sampler at schematic level: the OTA, the switches of the sampling network and the clock generator. No part of the sampler is drawn yet. Each row below gives the part that holds its test, or the part that will bring it. Severity is taken from the design review (high, medium, low, or open where the design has no fix).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 1
     - The settling bench used the end of a lengthened hold phase as its reference. With the OTA output via array missing, the output only shares charge with Cs through Sf (tau about 0.25 ns) and then stops moving. It looks settled after about 3 ns at roughly half the input. The required fault could never fail the row, and a run without a crossing would be voided rather than failed.
     - high
     - The error is measured against the ideal held value (the differential input at the Ss edge), with a band of 0.1 % of full scale (1.2 mV). A run that never enters the band reports the hold length. The fault leaves out the whole via array, so the output is open.
     - The ``ota_output_via`` fault on the settling row, and tests of the settling post script with a waveform that freezes at a wrong value.
     - Not built yet. The settling bench and its post script come with the whole sampler at schematic level, and the fault comes with the OTA layout.
   * - 2
     - With the clocks held static, the SC-CMFB and level-shifter nodes have no DC path. In a small deck ngspice put a CMFB node at 5 mV (tt) and the outputs at 1.76 V. Tying the node to its tt value put the outputs at 0.06 V at ss_hot. The noise row and the OTA gain would be computed with the outputs at a rail.
     - high
     - Each of these nodes is tied to its steady-state value from a clocked transient through a source and a 1 kH inductor. The bench prints the operating point next to the transient values, and the two must agree within 10 mV. The transient benches start the same nodes with ``.ic``.
     - The operating point against transient printout of the ``ota`` and ``noise`` benches, and its test.
     - Built for the OTA. The ``ota`` bench prints the operating point against the clocked transient, and the row ``ota_op_agreement`` holds it at 10 mV: 3.09, 3.44 and 3.21 mV at tt, ss_hot and ff_cold (the OTA document, section on closing the loops at DC). The ``noise`` bench and its printout come with the whole sampler at schematic level.
   * - 3
     - The first stress rule (no pair of terminals above 1.98 V) rejects a correct bootstrap. At ff_cold the gate of Si reaches 1.2 V + 0.9 x 1.98 V = 2.98 V against its bulk, and the gate of Ss reaches 2.68 V.
     - medium
     - Vgs, Vgd and Vds are limited to 1.98 V at all times. Vgb is limited only while the device has no channel, and junctions are held to the PDK's ratings.
     - The test of the stress printout on the bootstrapped input switch and the boosted sampling switch.
     - Built. The ``network`` bench prints the largest Vgs, Vgd, Vds and off-state Vgb with the devices that see them, and the rows ``stress_vgs``, ``stress_vgd``, ``stress_vds`` and ``stress_vgb_off`` hold them at 1.98 V. With the bootstrapped input switch and the boosted sampling switch all four are met at tt and ss_hot (runs ``g125_CORNER``). At ff_cold the sampling network's own devices reached 1.994 V on bench clocks (runs ``a4_CORNER``). On the generator's clocks the overshoot of the generator's stages puts the largest of each kind at 2.061 V, and through the phase nets it puts up to 2.051 V on the network's own devices (runs ``g125_CORNER``). These are listed misses in the pending list (the switches document, section on stress, and the clock generator document, section on stress on real clocks).
   * - 4
     - The trnoise cross-check allowed 30 % in rms on 200 samples. Leaving out the kT/C term moves the total by only 7 % to 19 %, and a factor of 2 in power moves it by 29 %. Both errors pass that window.
     - high
     - The check is split in two parts, each compared in power within 20 % (switch noise against kT/C, and the OTA sources against the .noise integral). Each part uses 800 samples with a fixed seed. It runs as ``make noise-check`` with a committed report.
     - ``make noise-check``, and a hand-calculated RC case in the unit tests.
     - Not built yet. ``make noise-check`` and its RC unit test come with the ``noise`` bench.
   * - 5
     - Sign-off needs about 84 transients of 2 us to 2.6 us on the extracted sampler. Proxy decks of 156 to 189 devices took 3.4 to 8 minutes each. That is 4 to 10 CPU-hours, or 30 to 73 minutes on 8 cores, and more than the 120-minute limit on 2 cores.
     - high
     - CI runs short forms (32 points, one ripple period) with an ``.ic`` warm start. Each extracted transient may use at most 90 s of one core, and the CI budget table keeps the measured figures.
     - The timed schematic and extracted SFDR runs, recorded in the CI budget table.
     - Not built yet. The schematic run is timed when the whole sampler first simulates and the extracted run at the first sampler layout. The CI budget table is not written yet.
   * - 6
     - The settling budget assumed one pole on 1 pF. The real load is about 2.4 pF (Cs in series with Ce and Cp, the CMFB sense capacitors and wiring) at beta 0.48. An OTA sized for 1 pF then has about 53 degrees of phase margin and settles in about 21 ns.
     - high
     - The phase margin must be at least 70 degrees at ss_hot on the real load. Settling gets 14 ns plus 1 ns of margin, and A times beta must be at least 1000 because the static error now counts.
     - The loop-gain printout of the ``ota`` bench at every corner, and the settling row.
     - Partly built. The ``ota`` bench prints the loop gain and the phase margin on the real load at every corner: A beta 77.0, 71.9 and 78.1 dB and 82.2, 82.3 and 80.3 degrees at tt, ss_hot and ff_cold (rows ``ota_loop_gain`` and ``ota_phase_margin``). The OTA keeps the Miller compensation with a nulling resistor, with which the plan's proxy met its phase margin. The OTA joined to the real switches and the clock generator misses the 15 ns settling row at ss_hot (the pending list, and the OTA document, section on simulated figures).
   * - 7
     - The PDK's current-density limits are given for a junction at 90 C, while the specification's range goes to 125 C. A met1 strap 1.1 um wide passes at 3.0 mA but is about three times over at 125 C by Black's equation.
     - medium
     - The limits are divided by 4 at 125 C, with the reason given in ``odegen/tech.py``. Each corner's current is paired with that corner's temperature.
     - Tests of the current-density check with a strap just past the derated limit.
     - Not built yet. The current-density check and its tests are not written.
   * - 8
     - A VCMI of 0.7 V leaves the tail of an nfet_01v8 input pair no headroom. The common source sat at -6 mV at tt with 60 uA through a 20/0.5 device.
     - high
     - VCMI is set by the OTA design (about 0.95 V for an nfet_01v8 pair). The OTA bench prints a headroom table with the Vds of the tail at every corner.
     - The OTA headroom table at the three corners.
     - Built. VCMI is 1.25 V for the OTA's nfet_01v8 pair, and the ``ota`` bench prints the least Vds - Vdsat with its device at every corner: 86.1, 63.9 and 68.9 mV at tt, ss_hot and ff_cold (row ``ota_headroom``, at least 50 mV). The ``network``, ``switches`` and ``clocks`` benches run at the same 1.25 V.
   * - 9
     - Shorting only the outputs leaves the first stage open-loop with its inputs shorted. A few millivolts of offset integrate onto Cc (about 0.2 V for 5 mV), and the stage enters every hold phase saturated. Corner runs without mismatch never show this.
     - medium
     - The first-stage outputs are shorted in p1 as well.
     - The SFDR and settling runs over 30 mismatch samples, printing the first-stage output at the hold edge.
     - Not built yet. The SFDR and settling benches come with the whole sampler at schematic level. The OTA shorts its first-stage outputs in p1 with a transmission gate of four times the least width, because the least width left 35 mV between them at the end of p1 (the OTA document, section on the common-mode loops and the level shifter).
   * - 10
     - The error charge is nearly linear in the input, so keeping its polarity mostly doubles a linear gain and phase error. The ``cec_polarity`` fault may then leave the SFDR above the specification's limit.
     - open
     - None in the design, because the design is not weakened to catch a fault. The fault is measured at schematic level in the sampling-network study and listed as a miss if it still passes.
     - The ``cec_polarity`` fault entry and the measurement in the sampling-network study.
     - Still open, and listed. The sampling-network study (the CEC analysis document, section on the kept polarity) measured the kept polarity at schematic level. At the chosen sizes it leaves the SFDR at 82.1 dB (tt) and 74.9 dB (ss), above 60 dB, while it doubles the sampled error. It takes the CEC gain to -5.4 dB at tt (82.1 against 87.5 dB with Ce = 0) and -5.1 dB at ss (74.9 against 80.0 dB), so the stretch row on the CEC gain (at least +6 dB) would see it where the SFDR row can't. The fault itself is not written, and the row ``todo:fault:cec_polarity`` stays on the pending list with that measurement.
   * - 11
     - Smaller errors. The SFDR budget took 0.6 V peak on each output (it is 0.3 V). The Ce noise term was written as kT/Ce (it is k kT/Cs). The phases added up to 39 ns of the 40 ns period, and the capacitor area was 2 to 3 times too low.
     - low
     - Corrected in the plan.
     - The area and noise tables of the datasheet.
     - Not built yet. The datasheet comes after the crossing runs.

Second review of the plan
-------------------------

A second review of the plan was filed as an issue. Nothing was simulated for it, and it has one case so far.

.. list-table::
   :header-rows: 1
   :widths: 3 30 25 18 18

   * - No.
     - Failing case
     - Rule we adopt
     - Test or run
     - Status
   * - 1
     - The ``mirror_ratio`` row (figure ``mirror.ratio_error_pct``) has a maximum of 1.0 % and no minimum. If the bench reported the signed error ``100 x (Iout/Iin - 1)``, a low output current would pass. For example, at ss_hot with the output held at 0.81 V, a cascode out of saturation that gives 19 uA for 20 uA in reads -5 %, which is under the limit.
     - The ``mirror`` bench reports the magnitude ``100 x |Iout/Iin - 1|``.
     - The faults ``mirror_output_low`` and ``mirror_output_high`` of ``signoff/primitives.toml``. Each replaces the measured output by an ideal mirror 1.1 % low or 1.1 % high, and ``signoff run`` must see the ``mirror_ratio`` row fail.
     - Fixed. The ``mirror`` bench prints ``100 x |Iout/Iin - 1|``, both faults are caught, and the reference mirror meets the row at all three corners (0.058 % at worst, ff_cold, in ``signoff run signoff/primitives.toml``).

Second round of the plan's design review
----------------------------------------

After the sampling-network study and the first primitives, the changed plan went to one more reviewer, and the plan's design review document keeps those findings as its second round. The OTA at schematic level covers findings 12 and 13, the switches of the sampling network cover 13 to 15, and finding 16 is item 10 of the review of the measurements below. Figures come from ``signoff run signoff/sampler.toml`` and ``signoff sim signoff/sampler.toml`` on the schematic (the OTA document, and the switches document's sections on stress, on-resistance and the CEC_EN toggle).

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 12
     - Holding A, B and the CMFB nets at fixed values through 1 kH opens every DC loop of the OTA. The outputs then need A and B right to microvolts, a fixed CMFB net puts the common mode at a rail, and a toy hold loop with A fixed resonated at 76 Hz.
     - high
     - A and B take their DC only through 1 TOhm from VCMI + (OUTP - OUTN)/2, and each CMFB net and level-shifter gate through 1 TOhm from a behavioural copy of its SC rule. Each resistor has 1e12 H across it to carry the leakage of the off switches. Gain and loop gain are read at 10 Hz, and the operating point is compared with a clocked transient.
     - The row ``ota_op_agreement`` of ``signoff/sampler.toml`` (at most 10 mV), and ``tests/faults/ota_fixed_ab.patch``, a deliberate test bug that holds A and B at VCMI through 1 kH, applied to a copy of the tree and run once with ``signoff sim signoff/sampler.toml ota --corner tt --schematic`` (loop gain -17.5 dB, 0.8 degrees of phase margin, 0.43 Vrms of hold-phase noise).
     - Fixed at schematic level. The operating point agrees with the transient within 3.44 mV at every corner (``signoff run signoff/sampler.toml``). With A and B fixed the same bench reads a loop gain of -17.5 dB at 10 Hz, a resonance at 27 Hz with 0.8 degrees of margin and 0.43 Vrms of hold-phase noise, against 77.0 dB and 191.5 uVrms with the loops closed (tt). The row stays pending until the OTA layout, because rows hold the extracted netlist.
   * - 13
     - Sf sits inside the hold loop and was not boosted. A transmission gate measured 1.05 kOhm at ss_hot and tens of kOhm at ss, -40 C, 1.62 V.
     - high
     - Sf is bootstrapped and held under 150 ohm at every corner and at the slow and cold crossing. The switches near mid-supply are checked at the same crossing.
     - The ``ota`` bench, whose hold load has Sf as a 150 ohm bench resistor and the exchange switch as 200 ohm in series with Ce, and its rows ``ota_phase_margin`` and ``ota_loop_gain``. The own row ``switch_sf_ohm`` of the ``switches`` bench at tt, ss_hot and ff_cold in CI, and ``make crossing-switches`` outside CI.
     - Covered for the OTA. With Sf's 150 ohm in the loop the phase margin is at least 80.3 degrees and the loop gain at least 71.9 dB at every corner (``signoff run signoff/sampler.toml``, schematic). Met on the schematic: 48.1, 78.3 and 29.6 ohm, and 52.3 ohm at the crossing (the bench integrates with Gear, runs ``r6_CORNER`` and ``crossing_r6``). The output and first-stage shorts read about 100 kOhm near 0.9 V at the crossing, and the OTA's CMFB switches are not in this branch.
   * - 14
     - Near Nyquist the bottom plates step by up to 0.6 V at the start of p1 and kick A and B apart, which put 2.1 V to 2.3 V on Ss, the CM switches and Se3 at ff_cold.
     - medium
     - The boost level is set for the kick, and the stress bench drives the alternating near-Nyquist input at ff_cold.
     - The stress rows of the ``network`` bench at tt, ss_hot and ff_cold, with the full-scale bin-15 tone.
     - The boost of Ss sits at 0.70 to 0.73 VDD with Ss widened to 3 um, and Vgs, Vgd and Vds of Ss, the CM switches and Se3 stay at or under 1.73 V at every corner. In the ``network`` bench A and B range from 0.86 V to 1.65 V at ss_hot and from 0.95 V to 1.57 V at ff_cold, where the review's deck had 1.30 V and 0.61 V at ff_cold. The switches near VCMI, Si and Sf sit in a p-well on VPW, and their gate-to-body voltage without a channel stays at or under 1.84 V at every corner (runs ``g125_CORNER``). On bench clocks at VCMI = 1.2 V the whole network met the Vgb row (1.80, 1.77 and 1.98 V, runs ``a4_CORNER``), and Vgs, Vgd and Vds missed at ff_cold (1.994, 1.994 and 1.991 V), where VDD equals the limit. On the generator's clocks all four rows miss at ff_cold (2.061 V), and they are listed with their figures.
   * - 15
     - With CEC_EN low the Ce plates floated, and enabling CEC again left the OTA input common mode 63 mV to 124 mV low at the first sampling instant.
     - medium
     - CEC_EN low ties the switched plates to VCMI, and the ``network`` bench toggles CEC_EN.
     - The toggle run of the ``network`` bench (``cm_after_mv``).
     - Fixed on the schematic: +0.22 mV (tt), +0.91 mV (ss_hot) and +0.37 mV (ff_cold) at the first sampling instant after the change (runs ``g125_CORNER``).

Review of the primitives
------------------------

A review of the primitives, filed as an issue before the OTA and the sampler are drawn from them, showed eight layout and bench faults, each with a failing case. Each is fixed at its cause and kept as a test or as a cell of the primitive sweep.

.. list-table::
   :header-rows: 1
   :widths: 3 30 25 18 18

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - Latch-up in tall multi-row cells. The only tap was the outer ring. ``Mosfet("nfet_01v8_lvt", 17.73, 13.72, 22, dummies=3, rows=2)`` failed Magic's LU.2 (32 markers) and ``Mosfet("pfet_01v8_lvt", 19.53, 2.76, 21, dummies=4, rows=3)`` failed LU.3 (18 markers), with LVS, pex and lef passing.
     - A contacted tap strip between every two rows, joined to the ring, and each row's own implant and lvtn. A single row is at most 20 um wide, which keeps its middle within about 13 um of a tap, so no tap is needed inside a row.
     - Both cells, ``mos_nfet_01v8_w20_l2_f64_d1_r4``, ``pair_nfet_01v8_w13_l1_f32_d1_r2``, ``pair_pfet_01v8_w20_l1_f32_d1_r2`` and ``pair_nfet_01v8_lvt_w20_l1_f16_d1_r1`` in the sweep's DRC. The first five failed LU.2 or LU.3 on the layout before the fix (``signoff run signoff/primitives.toml --only drc`` on a copy of the earlier commit with the new sweep). ``test_a_contacted_tap_strip_lies_between_every_two_rows``.
     - Fixed.
   * - 2
     - MIM group coupling and P/N asymmetry. Every group's met4 top-plate strip ran beside the others at the least spacing and the top-plate buses ran CSP, CEP, DUM, CEN, CSN outward. CEP_TOP to CSP_TOP was 13.2 fF in ``mim_w3p08_l2_r4_c4_cspx4_cepx4_cenx4_csnx4_d1`` and 39.2 fF in the 6 x 8 array, and CSP_TOP to substrate 14.4 fF against 28.6 fF for CSN_TOP in the 8 x 8 array of 20 um units.
     - A DUM strip between every two groups' strips in a column, a DUM bus beside every top-plate bus but the outermost, and a layout that a half turn about the array centre maps onto itself with each group exchanged for its partner (group i and group n-1-i of ``groups``). A multi-group array needs the dummy ring, and four groups need w of at least 4.38 um.
     - The coupling tables of the primitives document, before and after, from ``signoff extract`` and ``python -m analysis.coupling`` on the 4 x 4, 6 x 8 and 8 x 8 cells. Unit tests in ``tests/test_mim.py`` hold the shield between any two group strips, the half-turn symmetry of strips and buses, and the bus order.
     - Fixed. Neighbouring groups on one side couple by 0.27 fF to 1.06 fF, and every plate's capacitance to the substrate equals its partner's. CSP_TOP and CSN_TOP couple by 3.3 fF (6 x 8) and 9.3 fF (8 x 8) across the two middle columns, which face each other under the half-turn rule.
   * - 3
     - LEFs left matched devices open to routing. In ``pair_nfet_01v8_w4_l1_f8_d1_r2`` li1 to met5 were open over the whole gate area. A LEF writer that also wrote every pin as an obstruction passed every test.
     - ``Drawing.block`` marks a device area, and the LEF writer closes li1 to met5 over it. A pin in a blocked area is refused when the LEF is written.
     - ``test_lef_blocks_every_routing_layer_over_the_device_area`` and ``test_lef_leaves_every_pin_open`` on a cell drawn far from the origin, and ``test_lef_closes_the_device_area_and_leaves_the_pins_open`` on every swept row, pair, mirror and resistor string. The second fails on a writer that writes pins as obstructions.
     - Fixed. The MIM array closes the area of all its capm and plates, and a test over every swept ``MimArray`` holds it (``tests/test_mim.py``). In ``mim_w8_l8_r4_c4_cpx8_cnx8_d1`` met4 was open over 2069 of 2304 um2 of capm, and met5 over all of it.
   * - 4
     - Pins over one device's gates. In one-row pairs the met3 pin strips ran over the centre fingers only (21 % of A's gate area under met3 and none of B's in ``pair_pfet_01v8_w1_l0p5_f8_d1_r1``, 50 % against 70 % in ``pair_nfet_01v8_w1_l0p15_f4_d1_r1``).
     - The pins stand in mirrored columns beside the rows, off the device area, and the buses and bars run out to them. No metal lies over any gate.
     - ``test_matched_devices_see_the_same_metal_over_their_gates`` on every pair and mirror in the sweep and two more, comparing the share of each device's gate area under li and met1 to met4.
     - Fixed.
   * - 5
     - Single cuts on matched connections. Each active MIM unit reached its bottom plate through one via2, the gate bars GA, GB and VB reached met2 through one via and the pin through one via2, and the mirror's whole source current passed one via2.
     - Two cuts on every via and via2 of the transistor cells (two vias stacked in each strap's crossing of a 0.6 um bus, two side by side under each pin on the bars, two via2 side by side wherever a pin meets a bus or bar), and two via2 side by side on a met2 pad in each MIM unit's tab.
     - ``test_every_via_and_via2_comes_with_a_second_cut`` on every swept row, pair and mirror, and the cut counts of ``test_each_unit_reaches_its_own_pins`` on MIM arrays.
     - Fixed.
   * - 6
     - Mirror bench. The bench's bias diode left the mirror devices at a Vds of 0.11 V (tt) and 0.14 V (ss_hot), and at half supply the output sat only 0.13 V to 0.15 V above the input, where a low-voltage cascode's error cancels. Over an output of 0.35 V to 1.55 V at tt the error ran from -0.76 % to +1.13 %, and over 20 seeds at tt the ratio error had a sigma of 2.1 %.
     - VB comes from our own diode cell ``mos_nfet_01v8_w2p8_l1_f1_d1_r1`` and leaves 164 mV (ff_cold) to 240 mV (ss_hot) across the mirror devices. The bench sweeps the output from 0.5 V to vdd - 0.4 V beside the locked half-supply figure. The reference mirror grew to 10 um by 10 um mirror fingers (``mirror_nfet_01v8_w10_l10_lc1_f8_x1_d1``), with the class's length limit raised from 4 um to 10 um.
     - The own rows ``mirror_range`` (at most 1 % over the range, binding) and ``mirror_mismatch`` (signed error at half supply within +-1 % at 3 sigma of 30 samples, stretch) in ``signoff/primitives.toml``, the bench test on an ideal mirror, and the output-resistance hand check ``analysis/mirror_rout.sp``.
     - Fixed. ``range_error_pct`` reads 0.105 %, 0.073 % and 0.156 % at tt, ss_hot and ff_cold, and the 30-sample band is -0.567 % to +0.610 % (``signoff run signoff/primitives.toml``).
   * - 7
     - Bad numbers. ``Mosfet(w=nan)`` raised ValueError and ``w=inf`` OverflowError from the grid check, and a list as device raised TypeError, in every primitive. The six-line check of kit, device, w and l stood in both ``mosfet.py`` and ``mirror.py``.
     - Lengths must be finite and devices must be names, both as ``DesignError``. One routine, ``check_transistor``, checks kit, device, w and l for rows, pairs and mirrors.
     - ``tests/test_bad_numbers.py``: NaN, both infinities, lists, tuples, dicts, None and a complex number for every numeric parameter of every primitive, and non-name devices and kits.
     - Fixed.
   * - 8
     - Odd finger counts. With an odd count the Mosfet row ends on a drain strip, contrary to its docstring, and ``mos_nfet_01v8_lvt_w1_l0p15_f3_d1_r1`` extracts a dummy between two drain strips.
     - A row of alternating strips can't start and end on a source with an odd count. The docstring and the primitives document now say what is drawn (the dummies at that end share the drain strip) and that an even count suits a sensitive drain.
     - ``test_dummies_are_shorted_to_the_edge_net`` holds the drawn strips of a 3-finger row. The cell stays in the sweep.
     - Fixed in the documentation.

Review of the measurements
--------------------------

A second review, filed as an issue, probed the ngspice runner, the CEC check and the study's spectrum code by mutation before the sampler's SFDR, noise and settling scripts build on them. Each case below has a test that failed on the code before its fix, or that fails on the mutation where the code was right.

.. list-table::
   :header-rows: 1
   :widths: 3 30 25 18 18

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - The runner passed a failed operating point. A current into a floating capacitor gave "singular matrix", "Dynamic gmin stepping failed" and "source stepping failed", ngspice exited 0 with v(a) = 9.99995e3, and ``run_deck`` returned.
     - ``run_deck`` fails on a singular matrix, a failed gmin or source stepping, an iteration limit, too many iterations, an aborted analysis, a failed operating point and no convergence, besides the earlier error, fatal and timestep lines.
     - ``tests/test_ngspice.py``: one fake run for each line, and the floating capacitor on the real ngspice.
     - Fixed.
   * - 2
     - The "bandwidth rises" item didn't see the scale of k. The deck forms the returned charge with the derivation's formula, so a Ce of 2 k Cs on both sides passed it, and so did a halved Qe.
     - Each sweep bandwidth is held to the exact value written into the check (233.30, 2355.5 and 3099.5 MHz at k = 0.5, 0.75 and 1) within 2 %.
     - ``test_bandwidth_item_holds_the_written_value``, ``test_written_bandwidths_are_the_exact_ones`` and ``test_a_network_changed_alike_on_both_sides_fails_the_bandwidth_items`` (Ce doubled, Qe halved, Qe of the wrong sign). The CEC analysis document says which check holds the sign of the exchange.
     - Fixed.
   * - 3
     - ``match_roots([p0, nan], exact)`` returned (0.0, True) and the other order (nan, False), and a comparison by magnitude alone passed every test.
     - Any root that is not finite, in either list, fails.
     - ``test_a_root_that_is_no_number_fails_in_either_place`` and ``test_a_root_with_the_wrong_sign_fails``, which fails on a comparison by magnitude.
     - Fixed.
   * - 4
     - Dropping the square root from ``error_rms_mv``, or reading HD3 from the second harmonic's bin, passed every test.
     - None in the code, which was right. Hand cases were added.
     - ``test_a_phase_lag_gives_the_hand_rms_error`` (0.6 V with a lag of 0.0342 rad reads 14.5 mV, as the study's table for Ss = 2 um and Ce = 0) and ``test_hd3_reads_the_third_harmonic``. Each fails on its mutation.
     - Fixed.
   * - 5
     - ``spectrum()`` counted the Nyquist bin without the single-sided factor, so a spur there read 6 dB too high (SFDR 63.98 dB against 70.00 dB for the same spur at bin 14).
     - The spectrum is a single-sided amplitude, with DC and the Nyquist bin taken once.
     - ``test_a_spur_in_the_nyquist_bin_reads_its_own_level`` and ``test_the_worst_of_a_nyquist_spur_and_its_neighbour``. The study was run again with the corrected spectrum.
     - Fixed.
   * - 6
     - ``read_table`` (the ``--replot`` path) dropped a row with a missing cell and plotted the rest.
     - Every row after the header must have 11 cells that parse, with a known corner and exchange mode and no NaN. A missing file or a table without its header fails.
     - ``test_a_damaged_row_fails`` (seven damages), ``test_a_missing_or_headless_table_fails`` and ``test_the_committed_table_reads_back``.
     - Fixed.
   * - 7
     - The CEC analysis document gave 4000 um2 for the 8 pF of Cs and Ce, the area of bare MIM.
     - The document gives the area of the array that the sampler will use, ``mim_w7p75_l7p75_r8_c8_cspx16_cepx16_cenx16_csnx16_d1``, now in the primitive sweep, the room it leaves in the capacitor budget, and the k = 0.75 array.
     - ``signoff run signoff/primitives.toml`` (the cell's area figure).
     - Fixed.
   * - 8
     - The kept polarity's effect on the CEC gain was not in the pending reason or in finding 10.
     - Both now give -5.4 dB at tt and -5.1 dB at ss against the stretch row's +6 dB.
     - The reason of ``todo:fault:cec_polarity`` (the row ``sampler:faults:cec_polarity`` left the list when the sampler configuration came, because no fault is listed under it yet) and finding 10 above.
     - Fixed.
   * - 9
     - ``tests/fixtures`` held ngspice outputs of the project's own decks.
     - They moved to ``tests/cases``, and ``tests/fixtures`` is kept for files taken from elsewhere.
     - ``test_real_ngspice_listings_parse`` reads them there.
     - Fixed.
   * - 10
     - Equation (3) was never held against a simulation (finding 16 of the second round of the plan's design review). At the nominal Rs/Ri = 10 its poles are 2.5 % to 4.5 % off the exact ones.
     - An item of ``cec_transfer check`` compares equation (3)'s poles and zero with ngspice's pole-zero listing at Rs/Ri = 100 (0.25 % to 0.45 % off) within 1 %, and the check prints equation (3)'s error at the nominal ratio, not judged.
     - The ``equation (3)`` items of ``python -m analysis.cec_transfer check`` and ``test_equation_3_item_limits``.
     - Fixed.

Third round of the plan's design review
---------------------------------------

With the OTA, the switches and the clock generator built at schematic level, the plan for the whole sampler went to one reviewer, and the plan's design review document keeps those findings as its third round. Its layout review and its mutation probe of the measurement code handed over repairs, not plan faults. The layout repairs are in the next table, and the measurement repairs are not made yet.

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 25 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 17
     - One 33-period transient of the whole sampler takes about 195 s of one core on the schematic, so the spec table's 81 transients take about 39 minutes on 8 cores and over 2 hours on 2 cores before any parasitics.
     - high
     - A ceiling of 150 s of one core per extracted short-form transient, measured at schematic level and after extraction in the CI budget document. Capacitance-only extraction. The network bench leaves CI once the sampler's SFDR transients carry the stress rows.
     - The CI budget document and CI's wall time on a clean clone.
     - Not built yet. The whole sampler's benches come next.
   * - 18
     - The drawn primitives of the schematic-level blocks already cover 44,801 um2, and the arrays reach only 0.31 to 0.79 fF/um2 against the 60,000 um2 of the area row on the bounding box.
     - high
     - Denser arrays where the ratio precision allows, the VPW decoupling as a MOS capacitor, and an area estimate with rings, halos and routing before any block layout, with a target of 50,000 um2.
     - ``make area``, then the sampler's ``area_um2``.
     - Not built yet. Note that the outline margins of the layout repairs below add 2.9 um around every deep n-well cell and 1.0 um on each side of a MIM array along x, which the estimate must count.
   * - 19
     - The noise budget left out the hold-phase switches (about 70 uVrms), so ss_hot comes to about 246 uVrms, and 256 uVrms with the nulling resistors' full noise.
     - medium
     - The ``noise`` bench runs .noise through the real hold switches, and the design target is 225 uVrms at every corner.
     - The ``noise`` bench at three corners and ``make noise-check``.
     - Not built yet.
   * - 20
     - The output short and the first-stage short read 100.6 kOhm at ss, -40 C, 1.62 V, and the OTA's SC switches were never run there.
     - medium
     - An own row holds both shorts under 2 kOhm at every corner and at that crossing, with a gate drive that works at mid-supply.
     - The shorts' own row and the crossing run of the switches bench.
     - Not built yet.
   * - 21
     - ``psrr_mc`` and ``sfdr_mc`` sampled mismatch at tt, where a symmetric circuit's differential PSRR shows only numerical scatter, so those rows could not fail.
     - medium
     - The locked limits run both sampled rows at ss_hot.
     - ``signoff/sampler.limits.toml``, copied in from the lock, and ``signoff lock``.
     - Fixed in the limits. ``signoff lock`` passes with the new copy. Both rows are still pending, because their benches are not built.

Layout repairs before block layout
----------------------------------

The layout review of the third round found that cells which pass sign-off alone fail DRC side by side, that our two layout checks passed three kinds of broken layout, and that a random draw of 100 cells over all eight primitives (seed 20261225) left one DRC failure. Each repair is held by a test or a cell of the primitive sweep. Figures come from ``signoff run signoff/primitives.toml`` of 2026-12-23 (the primitives document, sections on outlines and abutment, the rings check and the shields check).

.. list-table::
   :header-rows: 1
   :widths: 3 30 25 18 18

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - Two copies of ``guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2`` side by side with ``mos_pfet_01v8_w4_l1_f16_d2_r2`` failed DRC: KLayout's dnwell.2, nwell.2a and difftap.3 (1, 2 and 1 markers) and Magic's dnwell.3, nwell.7, nwell.2a, diff/tap.3 and diff/tap.10 (1, 9, 3, 175 and 210). Every tap ring sat 0.125 um inside its outline, and the deep n-well 1.585 um or 1.675 um.
     - Every layer keeps half its spacing inside the outline (taps 0.135 um, metals half the wide-metal spacing), a deep n-well 4.5 um, and wells and implants lie on the outline or a whole spacing in. The outline is the GDS's prBoundary and the LEF's size.
     - The 34 abutment cells of the primitive sweep through sign-off's DRC and LVS, and ``tests/test_outline.py`` (every swept cell's margins, the halo, the review's case, and a well or implant 5 nm off the outline or short of a whole spacing).
     - Fixed. All 92 cells pass DRC. On the old outlines 31 tap tests, 3 halo tests and the review's case fail.
   * - 2
     - ``DiffPair("pfet_01v8", 8.645, 14.475, 24, dummies=1, rows=2)`` failed ct.2 (KLayout, 2 markers) and mcon.2 (Magic, 4 markers) at both row ends, where the last mcon of the tap strip between the rows stood 0.185 um from the ring's.
     - The strip's mcon keep 0.07 um from its ends. The condition on the sizes (the strip's row of cuts leaving under 20 nm over the 0.36 um pitch) hit about one multi-row size in eighteen.
     - The cell in the sweep, and ``test_every_cut_keeps_its_spacing`` over the sweep and seven sizes that met the condition, which fail on the old drawing.
     - Fixed. The cell passes DRC, LVS and LEF.
   * - 3
     - The VSUB ring's 28.98 um left side of ``guard_dnw_w0p41_pair_nfet_01v8_w4_l1_f8_d1_r2``, cut down to one licon and one mcon, passed the rings check, DRC and LVS.
     - The rings check fails a side of a tap ring with a stretch of more than two contact pitches without a licon or mcon centre.
     - ``test_issue_case_one_cut_of_each_left``, ``test_gap_just_past_two_pitches_fails`` and ``test_longest_stretch_is_named`` in ``tests/test_rings.py``.
     - Fixed. Sign-off's DRC still passes the case, so our check alone catches it.
   * - 4
     - A deep n-well that its n-well band overlaps by less than the kit's rule, and a deep n-well edge under some other n-well than its own band.
     - The rings check holds the listed band's overlap of every edge and outer corner at 1.03 um inside and 0.4 um outside.
     - ``test_dnwell_overlap_just_short_fails``, ``test_dnwell_corner_just_short_fails`` and ``test_dnwell_edge_under_the_inner_cells_nwell_fails``.
     - Fixed. Our check catches every case. Sign-off's DRC catches the inside overlap in both decks, the outside overlap in Magic's alone, and misses an edge under an extra n-well joined to the band.
   * - 5
     - A via2 under a met3 signal, a SHIELD end label changed to SIG, and a met3 jumper just before the route's start passed the shields check. Only sign-off's extraction caught the short.
     - The shields check traces the route's nets over li to met5 and their cuts, and fails on any cut or metal that joins the signal to a shield or a plane and on an end label that is not on its own wire.
     - ``test_a_via2_under_the_signal_joining_it_to_the_plane_fails``, ``test_a_shield_end_label_changed_to_the_signal_fails`` and ``test_a_met3_jumper_before_the_start_joining_the_signal_to_a_shield_fails`` in ``tests/test_shields.py``, with close cases.
     - Fixed. 27 of the new tests fail on the old check.
   * - 6
     - The locked files changed: the sampled rows run at ss_hot, the pending list lost the primitive rows that are done, and ``primitives:lvs:route_*`` became a 'tool:' row.
     - The locked files are copied in.
     - ``signoff lock``.
     - Fixed. ``signoff lock`` passes. The route pairs of the abutment cells carry their own 'tool:' row, ``primitives:lvs:abut_*_route_*``, because sign-off's LVS refuses a cell without a device.
