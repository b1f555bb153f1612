Design review
=============

The plan's design review was made before any part of the project existed. Its three reviewers worked from the plan, the customer's requirements and the specification's limits, with hand calculations and small ngspice decks of their own on the PDK's models. None of our circuits or benches was run. Every finding led to a change in the plan, and we keep the findings here with the test or run that is meant to hold each one.

At the time of writing the project contains the library core (``odegen/tech.py``, the ``Mosfet`` row, the common-centroid ``DiffPair``, the ``CascodeMirror``, the ``MimArray`` and the ``XhighPoString``), the primitives sign-off configuration with its ``pair`` and ``mirror`` benches, the CEC transfer analysis with its ngspice check, and the sampling-network study. Of the review's findings only number 10 touches these parts. Every other row is marked as not built yet, with the part that will bring its test. Severity is taken from the design review (high, medium, low, or open where the design has no fix).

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
     - Not built yet. The ``ota`` bench comes with the OTA at schematic level, and the ``noise`` bench with the benches of the whole sampler.
   * - 3
     - The first stress rule (no pair of terminals above 1.98 V) rejects a correct bootstrap. At ff_cold the gate of Si reaches 1.2 V + 0.9 x 1.98 V = 2.98 V against its bulk, and the gate of Ss reaches 2.68 V.
     - medium
     - Vgs, Vgd and Vds are limited to 1.98 V at all times. Vgb is limited only while the device has no channel, and junctions are held to the PDK's ratings.
     - The test of the stress printout on the bootstrapped input switch and the boosted sampling switch.
     - Not built yet. It comes with the input switch and the sampling switch.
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
     - Not built yet. The printout comes with the OTA at schematic level, and the settling row waits for the settling bench.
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
     - Not built yet. It comes with the OTA at schematic level.
   * - 9
     - Shorting only the outputs leaves the first stage open-loop with its inputs shorted. A few millivolts of offset integrate onto Cc (about 0.2 V for 5 mV), and the stage enters every hold phase saturated. Corner runs without mismatch never show this.
     - medium
     - The first-stage outputs are shorted in p1 as well.
     - The SFDR and settling runs over 30 mismatch samples, printing the first-stage output at the hold edge.
     - Not built yet. The SFDR and settling benches come with the whole sampler at schematic level.
   * - 10
     - The error charge is nearly linear in the input, so keeping its polarity mostly doubles a linear gain and phase error. The ``cec_polarity`` fault may then leave the SFDR above the specification's limit.
     - open
     - None in the design, because the design is not weakened to catch a fault. The fault is measured at schematic level in the sampling-network study and listed as a miss if it still passes.
     - The ``cec_polarity`` fault entry and the measurement in the sampling-network study.
     - Still open, and listed. The sampling-network study (the CEC analysis document, section on the kept polarity) measured the kept polarity at schematic level. At the chosen sizes it leaves the SFDR at 82.1 dB (tt) and 74.9 dB (ss), above 60 dB, while it doubles the sampled error. The fault itself is not written, and the row ``sampler:faults:cec_polarity`` stays on the pending list with that measurement.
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
