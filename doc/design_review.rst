Design review table
===================

This table follows the findings of the plan's design review and the cases of its second review. Each row names the case that fails, how serious it is, what we did about it, and the test, run or open item that covers it. An open item is a row of signoff/pending, which ``make test`` prints on every CI run.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - At ss, -40 C and 1.2 V the bare core charges 2 pF far slower than 100 us, and switched copies of the core cannot close the gap because each copy brings its capacitance with its conductance.
     - serious
     - No boost is built. The start-up buffer of the plan is the assist, and it is not built yet, so the bare core stands in the layout. In the sign-off run of the first layout the bare core settled in 75 ms at ss_cold, 0.5 ms at tt and 33 us at ff_hot. With the pair and sizes of the pair study it settles in 16 ms at ss_cold, 151 us at tt and 13 us at ff_hot, in the sign-off run on a clean checkout of commit c8bcdb5.
     - Open items lvref:spec:startup_vdd and lvref:spec:startup_en.
   * - F2
     - Under mismatch the step at hand-over leaves the 1% band, and signoff judges the start-up rows without mismatch.
     - serious
     - The hand-over step must stay inside a third of the band at 3 sigma. It applies to the start-up buffer, which is not built yet.
     - Open item missing:startup_mismatch.
   * - F3
     - With the L ratio chosen near 0.5 the far sweep end moves the TC by too little, and the lratio_far_end fault goes uncaught.
     - serious
     - The pair study scales M2's width until the TC at tt changes sign at an L ratio of 0.601, and then trims the L ratio to 0.58, where the worst corner's box TC is least. The far end is 0.25. There the study's sweep gave 279 ppm/C to 306 ppm/C over the three corners, and the fault's sign-off run failed spec:tc at all three.
     - The lratio_far_end fault on every CI run, and the TC at both sweep ends for every corner in the lvref pair study (``make characterise``).
   * - F4
     - ngspice's default gmin of 1e-12 S steals a large part of the core current at -40 C and shifts VREF.
     - serious
     - Every simulation sets gmin to 1e-15, the sign-off through the configuration's spice options and our own runs through the ngspice runner.
     - tests/test_gmin.py, which compares VREF at ss and -40 C between gmin of 1e-15 and 1e-16. With the sizes of the pair study the two values were 0.1407872 V and 0.1407900 V, 2.8 uV apart, in a run of the test with ``pytest -s`` at commit f2ed787. The sign-off run gave 0.14079 V at ss_cold on the extracted netlist, which agrees with the test's schematic value.
   * - F5
     - Equation (6) is a square-law result and predicts about twice the simulated VREF in weak inversion.
     - serious
     - The comparison stays as a listed miss. At the chosen sizes the lvref pair study found that (6) gives 1.97 to 2.74 times the ngspice VREF over the three corners, with the Cox and mobility ratios kept. The weak-inversion form gave 0.86 to 0.92 times it.
     - tests/test_equation_check.py, where the weak-inversion cases must hold within 30% and the three cases of (6) are listed misses (xfail). The lvref pair study prints both predictions beside ngspice.
   * - F6
     - Rings drawn by the kit generators around each device hide a removed guard ring and break the common-centroid pitch.
     - minor
     - The lvref layout draws every device with ``guard 0`` and one substrate ring of its own around all devices and dummies. The layout check that looks for exactly one ring is not written yet.
     - Open items missing:layout_check and primitives:faults:*.
   * - F7
     - A fresh clone has an empty build/, so sign-off would find no views.
     - minor
     - ``make test`` and ``make signoff`` depend on ``make views``.
     - ``.ci/run`` on a clean clone at every landing.
   * - F8
     - The CI time may come close to the 60-minute limit on two cores.
     - minor
     - We measure the CI wall time at each landing and keep long sweeps out of CI.
     - The closing note of each landing.

Cases of the second review
--------------------------

The second review found five cases by reading the plan and the specification. None of the parts they concern is built yet, so nothing could be simulated for them. Each case is written here as a rule for that part and stays open under the item named. The premise of S4 holds for the first layout: the supply current in the sign-off run went from 0.0011 nA at ss_cold and -40 C to 4.9 nA at ff_hot and 85 C, a spread of about 4,500 times.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - What fails
     - Rule for the part
     - Open item
   * - S1
     - The one-shot window follows R and C, but the core's settling follows the transistors. By the review's figures, at ss and -40 C with R and C low the window is about 40% shorter than at the locked ss_cold corner, and VREF then takes about 285 us.
     - Size the window at ss and -40 C with R and C low, and run both start-up benches there as a required study case of our own beside the locked corners.
     - lvref:spec:startup_vdd, lvref:spec:startup_en
   * - S2
     - A short EN-low pulse or a short VDD dip leaves the timing capacitor charged, so the next start gets almost no window and the bare core charges 2 pF.
     - A switch discharges the timing capacitor quickly whenever EN is low or VDD collapses. Start-up cases after a 5 us EN-low pulse and after a short VDD dip join the start-up study.
     - lvref:spec:startup_vdd, lvref:spec:startup_en
   * - S3
     - No bench starts the block at 1.0 V, where it must still work. An OTA that needs 1.1 V passes every row and fails there.
     - The start-up assist must work at 1.0 V. Both start-up benches run at ss, -40 C and 1.0 V as a required study case.
     - lvref:spec:startup_vdd, lvref:spec:startup_en
   * - S4
     - A ramp current mirrored from the core varies 3,000 times over the corners, so no one clock serves the converter at both ends.
     - The ramp current comes from a bias with bounded spread, such as buffered VREF across an xhigh_po resistor, and one realistic clock frequency holds at all corners.
     - missing:slope_frontend
   * - S5
     - The primitives' offset and ratio figures are signed, so a large negative error passes a lone maximum.
     - Every primitives figure is printed as a magnitude, and each measurement is tested with an error of either sign just past its limit.
     - primitives:spec:*

Fault draw of the first review
------------------------------

The first review drew ten faults at random (seed 20261225), applied each to a copy of main and ran ``signoff run signoff/lvref.toml`` on each. Nine were counted as caught and one went through. The record of that draw names three of the ten faults, and the other seven appear in it only within the count of nine caught, so they are not listed here. We did not repeat the draw.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Drawn fault
     - What caught it in the draw
     - What catches it now
   * - Header removed, top of the M1 stack tied to VDD
     - Nothing binding. The supply current with EN low read 6.1 nA at ss_cold and 616 nA at ff_hot, and only the stretch leakage row noticed. This was the survivor.
     - Our row disable_current (at most 10 nA with EN low, at every corner) and the planted fault header_removed. In our sign-off run of that patch the row read 6.08 nA at ss_cold and 616 nA at ff_hot, and failed at tt and ff_hot.
   * - Pull-down removed
     - No specification row. It was counted as caught only because the vref_shorted patch no longer applied.
     - Our row disable_vref (VREF at most 10 mV, 10 us after EN falls, at every corner) and the planted fault pulldown_removed. In our sign-off run of that patch VREF read 174 mV to 186 mV at that time, at all three corners.
   * - One via removed in the layout
     - The start-up row, through a false settle time of -13414 us at tt. signoff fails a figure that meets a lone maximum only by being negative, but a small positive figure made the same way would have passed.
     - Both start-up decks print no settle time when VREF never leaves the 1% band or is still outside it at the end of the longest run, so the row fails for want of a figure. tests/test_startup_decks.py checks this on a stand-in waveform. The record does not say which via was removed, so we did not rebuild this fault.

Without a fault, ``signoff sim signoff/lvref.toml disable`` at each locked corner read VREF at most 0.00087 mV (at ss_cold) and the supply current at most 0.0067 nA (at ff_hot). As a second simulation of the current, the off bench's operating point with EN low gave 0.00036 nA at tt and 0.0067 nA at ff_hot, within 2% of the disable bench's settled transient, and 3.4e-6 nA against 3.7e-6 nA at ss_cold.
