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
     - No boost is built. The buffered gate of the plan is the assist, and it is now the signed-off lvref. The bare core had settled in 75 ms at ss_cold with the first layout and in 16 ms with the pair study's sizes. In the sign-off of ``.ci/run`` on a clean clone of commit 2610f6c the extracted buffered gate settles in 56.8 us at ss_cold, 22.2 us at tt and 14.7 us at ff_hot after a VDD step, and in 83.4 us at most over the seven corners of our own.
     - The rows startup_vdd and startup_en at every corner of signoff/lvref.toml.
   * - F2
     - Under mismatch the step at hand-over leaves the 1% band, and signoff judges the start-up rows without mismatch.
     - serious
     - The buffered gate has no hand-over, so no step is left to bound. Both start-up benches run over 40 mismatch samples at ss, -40 C and at fs, -40 C, 1.0 V instead (see N1). In a sign-off run with the sizes of commit cfa4763 the slowest extracted sample took 71.8 us, at ss, -40 C.
     - Our rows startup_vdd_mismatch and startup_en_mismatch at ss_cold and fs_cold_1v0 in signoff/lvref.toml.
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
     - The library draws every device with ``guard 0``. Each array from ``skylayout.pair`` has end dummies, a dummy row below and above and one ring of its own, and lvref's core is such an array. ``make check-layout`` fails a cell with a device outside a closed tap ring, an array without a ring of its own and an array without its dummies, and ``make signoff`` runs it first.
     - tests/test_check.py on small drawn cases, tests/test_check_built.py on the built pairs and lvref with the ring, a piece of the ring, a dummy row and each end dummy removed, and the faults ring_spacing_cut, ring_removed and dummy_row_removed of the primitives' sign-off on every CI run. The contacts of matched units are not compared, which stays open as missing:unit_contacts.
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

The second review found five cases by reading the plan and the specification. Each case is written here as a rule for the part it concerns, with the item that covers it. S1 to S3 were written for a one-shot window, which the buffered gate replaced. Their cases now run in ``make startup-study`` on the schematic top, and at commit 52c4998 every one of them started within 54.9 us. The premise of S4 holds for the first layout: the supply current in the sign-off run went from 0.0011 nA at ss_cold and -40 C to 4.9 nA at ff_hot and 85 C, a spread of about 4,500 times.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - What fails
     - Rule for the part
     - Covered by
   * - S1
     - The one-shot window follows R and C, but the core's settling follows the transistors. By the review's figures, at ss and -40 C with R and C low the window is about 40% shorter than at the locked ss_cold corner, and VREF then takes about 285 us.
     - Size the window at ss and -40 C with R and C low, and run both start-up benches there as a required study case of our own beside the locked corners.
     - The corner ss_cold_low of signoff/lvref.toml, where the extracted block starts in 42.2 us at most.
   * - S2
     - A short EN-low pulse or a short VDD dip leaves the timing capacitor charged, so the next start gets almost no window and the bare core charges 2 pF.
     - A switch discharges the timing capacitor quickly whenever EN is low or VDD collapses. Start-up cases after a 5 us EN-low pulse and after a short VDD dip join the start-up study.
     - Our row restart_en at every corner, 83.4 us at most after extraction, and the study's VDD-dip cases.
   * - S3
     - No bench starts the block at 1.0 V, where it must still work. An OTA that needs 1.1 V passes every row and fails there.
     - The start-up assist must work at 1.0 V. Both start-up benches run at ss, -40 C and 1.0 V as a required study case.
     - The five corners of our own at 1.0 V in signoff/lvref.toml.
   * - S4
     - A ramp current mirrored from the core varies 3,000 times over the corners, so no one clock serves the converter at both ends.
     - The ramp current comes from a bias with bounded spread, such as buffered VREF across an xhigh_po resistor, and one realistic clock frequency holds at all corners.
     - missing:slope_frontend
   * - S5
     - The primitives' offset and ratio figures are signed, so a large negative error passes a lone maximum.
     - Every primitives figure is printed as a magnitude, and each measurement is tested with an error of either sign just past its limit.
     - primitives:spec:*

Review of the start-up revision
-------------------------------

This review read the plan's start-up revision, an always-on buffer with a preset from a copy of the core, and found five faults. The plan then moved to the buffered gate. Each row says what became of the finding, and the runs named are ``make startup-study`` at commit 52c4998 on the schematic top lvref_buffered, whose report is the generated "lvref start-up study".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - The time budget of the window, the core node and the buffer's lag did not add up, about 101 us to 116 us at ss, -40 C.
     - serious
     - The buffered gate has no window and no hand-over. Start-up is budgeted as a whole at 80 us. The slowest of the six cases took 54.9 us and the slowest of 40 mismatch samples 62.1 us.
     - The start-up study's budgets at schematic level, and the start-up rows of signoff/lvref.toml on the extracted layout.
   * - G2
     - An RC window is bounded at one end only, so it is too long at R and C high or too short at R and C low.
     - serious
     - There is no window. The resistor now sets the bias, so both start-up benches run at ss, -40 C with R and C low and high, at 1.2 V and at 1.0 V. The four cases took 35.4 us to 54.9 us after a VDD or EN step.
     - The start-up study's cases with R and C low and high.
   * - G3
     - A copy of the core cannot preset the core node within 5%, from its own time constant, line regulation and mismatch.
     - serious
     - The preset was dropped. VREF sits on the core's own balance, off by the buffer's offset over 1 + T. The buffer's share of sigma/mean is 0.59% at ss_cold.
     - The sigma budget and its shares in the start-up study.
   * - G4
     - A native-input follower has no headroom at 1.0 V.
     - serious
     - The buffer is a folded cascode with a native pair of L 0.9 and pfet_01v8_lvt sources and cascodes. Its input devices keep 24.4 UT of drain-source voltage at ss, -40 C and 1.0 V. pfet_01v8 sources were not used because a 10/1 device needed 0.95 V of Vsg at 20 nA at ss, -40 C in an exploratory run, which leaves the fold no room at 1.0 V.
     - The buffer's operating point at 1.0 V in the start-up study.
   * - G5
     - With M2's gate on the core node, the C/g budget forces a short M2 and removes the L-ratio trim.
     - serious
     - With M2's gate on VREF, M2's length no longer sets the core node's time by its gate. The L ratio is 0.75, and the TC's zero at tt lies at 0.766. M2's drain charge still follows its gate, which is why the core node carries a capacitor (design note, The core node and M2's drain charge).
     - The TC against the L ratio and the TC budgets in the start-up study.

Review of the buffered gate
---------------------------

This review read the plan with the buffered gate and ran short decks of its own. The runs named are the same study run as above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H1
     - A weak-inversion beta multiplier gives about 2.1 times more bias at ff, 85 C, R low than at ss, -40 C, R high, so it cannot meet both the supply current and start-up. ngspice reads xhigh_po at one value over temperature.
     - serious
     - The bias is a Vgs/R law. Its ratio is 0.85 as ngspice gives it and 1.16 with the card's coefficient applied by hand, and the supply current at ff, 85 C, R low is 380 nA, or 407 nA with that coefficient.
     - The bias ratio, the supply-current budget and the start-up cases with R high and low in the start-up study.
   * - H2
     - A longer core slows the core node, because its conductance follows the core current.
     - serious
     - M2 is drawn as two-finger units with one shared drain, and M1 as six 0.5 um units. The budget of 1.2 pA/fF is missed at 0.43 pA/fF, because the core node needs a capacitor against M2's drain charge. Three attempts are recorded in the design note. Start-up meets its budget in every case.
     - The current over C_X and the start-up budgets in the start-up study.
   * - H3
     - The buffer's offset comes mostly from its lvt current sources, which leaves too little of the sigma budget for the core.
     - serious
     - In our buffer the native pair gave the larger part of the offset. We kept pfet_01v8_lvt sources of 16/4 for headroom at 1.0 V (see G4) and made the pair two 16/0.9 units a side. The offset sigma is 2.52 mV at ss_cold, the buffer's share 0.59% and sigma/mean 1.40%.
     - The sigma budget and its shares in the start-up study.
   * - H4
     - A ramp current taken from VREF pulls VREF, about 0.9 mV per nA at ss, -40 C.
     - serious
     - This is a rule for the converter. Its ramp current is a mirror of the buffer's resistor-defined bias, and VREF carries no DC load. The converter is not built yet.
     - Open item missing:slope_frontend, whose benches must print VREF during a conversion.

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
     - Our row disable_vref (VREF at most 10 mV, 10 us after EN falls, at every corner) and the planted fault pulldown_removed. In our sign-off run of that patch on the first layout VREF read 174 mV to 186 mV at that time, at all three corners, and on the layout whose core ``skylayout.pair`` draws it read 119 mV to 147 mV.
   * - One via removed in the layout
     - The start-up row, through a false settle time of -13414 us at tt. signoff fails a figure that meets a lone maximum only by being negative, but a small positive figure made the same way would have passed.
     - Both start-up decks print no settle time when VREF never leaves the 1% band or is still outside it at the end of the longest run, so the row fails for want of a figure. tests/test_startup_decks.py checks this on a stand-in waveform. The record does not say which via was removed, so we did not rebuild this fault.

Without a fault, ``signoff sim signoff/lvref.toml disable`` at each locked corner read VREF at most 0.00087 mV (at ss_cold) and the supply current at most 0.0067 nA (at ff_hot). As a second simulation of the current, the off bench's operating point with EN low gave 0.00036 nA at tt and 0.0067 nA at ff_hot, within 2% of the disable bench's settled transient, and 3.4e-6 nA against 3.7e-6 nA at ss_cold.

Review of the schematic buffered gate and of the low-supply revision
--------------------------------------------------------------------

These reviews ran the schematic buffered gate at cases its own study does not cover, and drew ten faults at random (seed 20261226) against the signed-off bare core. The rows on the benches, the minimum VDD and the fault draw (K5, K7, L4, L5) name figures from ``signoff run signoff/lvref.toml`` on the change that added them, on the extracted bare core. The rows on the skewed corners name figures from ``make startup-study`` at commit 2ba5dca, on the schematic top lvref_buffered, whose generated report "lvref start-up study" holds every case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - K1
     - VREF never settled at sf, 85 C, 1.0 V. It swung between 0.190 V and 0.209 V, and VREF at 1.0 V was 0.857 of its 1.8 V value.
     - serious
     - The core's header (pfet_01v8 1/4) passed 104 nA of the 236 nA the core draws, sat in saturation and raised the return ratio at M2's gate to 113, with a phase margin of -9.7 degrees at 149 kHz (exploratory loop run on the parameters of commit 270c823). Both headers are now sized by the study's header ratio at a 10 mV drop. The core's header is one 5/0.5 unit where 0.46 is needed. The return ratio is 1.296 with 138.3 degrees, and VREF at 1.0 V is within 0.35% of its 1.8 V value.
     - The study's cases sf and fs at -40 C and 85 C, 1.0 V, R and C high and low, with start-up, phase margin, VREF at 1.0 V and the header ratio. The corners sf_cold_1v0, sf_hot_1v0, fs_cold_1v0 and fs_hot_1v0 of signoff/lvref.toml, where every binding row is met on the extracted layout.
   * - K2
     - Start-up took 124 us to 145 us at sf, -40 C, 1.0 V, with VDDA at 0.73 V to 0.77 V behind its 10/0.5 header.
     - serious
     - VDDA's header is sixteen 5/0.5 units where 12.6 are needed at sf, -40 C, R and C low. Start-up there takes 42.2 us at most.
     - As K1.
   * - K3
     - Start-up took 102.9 us at fs, -40 C, 1.0 V, R and C high, with the core carrying 77 pA into C_X.
     - serious
     - C_X is 8.5 x 8.5 um in place of 10.25 x 10.25 um, the tail 1.4/2 and the kick 1/1. In the study the case takes 49.5 us, and after extraction 80.3 us after a VDD step and 83.4 us after an EN pulse, the slowest of the block. The design note records the attempts. Mismatch at this corner then took samples past 100 us, and N1 took C_X to 7.0 um.
     - As K1, with the 40-sample start-up at ss, -40 C (slowest 76.8 us in the study, 72.8 us after extraction).
   * - K4
     - A 10 ms supply ramp lifted VREF to 0.50 V to 0.52 V near a VDD of 0.9 V at fs, -40 C.
     - minor
     - No change. The study prints the peak of VREF over the supply sweep for every case, 0.509 V to 0.517 V at fs, -40 C, and the supply bench prints it as vref_peak. It gates nothing.
     - The study's low-supply table and the supply bench's vref_peak.
   * - K5
     - The supply bench's first 95% crossing read 0.585 V to 0.618 V for the buffered gate, on the way up to a peak of VREF, while VREF stayed within 5% of its 1.8 V value only above 0.871 V to 0.965 V.
     - serious
     - The supply bench keeps vmin and also prints vmin_band, the lowest VDD above which VREF stays within 5% of its 1.8 V value, and the peak of VREF. A VREF that is outside the band one step below 1.8 V prints no vmin_band. Our row vmin_band holds it to 1.0 V. On the extracted bare core it reads 0.749 V at tt, 0.703 V at ss_cold and 0.799 V at ff_hot, equal to vmin within 1 uV, since this VREF does not overshoot.
     - The row vmin_band at every corner, and tests/test_supply_bench.py on stand-ins that rise monotonically, overshoot above or dip below the band, enter it just past 1.0 V, or leave it at the top of the sweep.
   * - K6
     - The core-current-per-C_X budget could not be met with a stable loop, since M2's drain charge follows its gate on VREF.
     - minor
     - The study prints the figure, 0.52 pA/fF at ss_cold, and no longer budgets it. Start-up and phase margin are budgeted directly, and ``make startup-study`` exits non-zero only on a missed budget.
     - The study's core node section and its start-up and phase-margin budgets.
   * - K7
     - Five faults of the draw passed every check that judges the circuit. These were three bench edits, M2 with 6 units in place of 8 (TC 124 ppm/C) and one missing M2 drain via.
     - serious
     - characterise/conformance.py holds every deck under benches/lvref to the words of its rows, and the parameter file to the sizes that the committed pair study chose. Each survivor except the via is a planted patch that the test applies to a copy. The off bench also prints VREF with EN low under our row off_vref, at most 10 mV. With that bench's EN tied high, ``signoff sim signoff/lvref.toml off`` read 140.8 mV to 152.9 mV over the three corners.
     - tests/test_conformance.py with the planted patches bench_temperature_cut, bench_disable_unloaded, bench_off_enabled and m2_six_units, and the layout check's comparison of unit contacts with the planted patch unit_lvref_m2_drain.
   * - L1
     - Headers of 50/0.5 and 55/0.5 did not mend fs at -40 C, 1.0 V, where start-up still took 91.1 us.
     - serious
     - This corner got its own change, less C_X, judged in the same study run as the supply current at sf, 85 C, 1.8 V. See K3.
     - As K1.
   * - L2
     - The supply current at sf, 85 C, 1.8 V, R low was 443 nA, 470 nA with the resistor's coefficient, outside every budget.
     - serious
     - The bias resistor is 950 um in place of 800 um. The study budgets the supply current at sf, ff and fs at 85 C, 1.8 V, R low, with and without the coefficient. The largest is 438 nA with the coefficient at sf.
     - The study's supply-current budgets, and the iq row at our own corner sf_hot_low, 416 nA on the extracted layout.
   * - L3
     - The header rule named the wrong corner and the wrong current.
     - serious
     - Each header is sized from the largest ratio of the current it must pass with an ideal header to a unit's current at a 10 mV drop, over all five process corners at -40 C, 27 C and 85 C, 1.0 V, R and C low and high. The EN-low rows hold at every case at 1.0 V and at every process at 85 C, 1.8 V, at most 0.011 mV and 0.036 nA.
     - The study's header table and its EN-low budgets.
   * - L4
     - A start-up band of 2% and a temperature sweep of one 125 C step both passed a test that held only spans, loads and EN levels.
     - serious
     - The same test holds the 1% band of the start-up and restart decks, the 1 us ramps of VDD and EN, a temperature step of at most 1 C, the supply sweep's end at 1.8 V, the disable deck's read 10 us after EN has fallen and the 95% of vmin. The values come from the rows' own words, and a row without them fails the test.
     - tests/test_conformance.py with the planted patches bench_band_two_percent, bench_ramp_ten_us, bench_temperature_step, bench_disable_late_read and bench_vmin_ninety, and cases just inside and just past each bound.
   * - L5
     - The revision computed a settled figure under the name vmin, so the table would have printed it as the paper's.
     - moderate
     - vmin stays the first crossing of 95%, as the specification defines it. vmin_band stands beside it under its own name and row.
     - The rows vmin and vmin_band, and the planted patch bench_vmin_ninety.

Fault draw of the schematic-gate review
---------------------------------------

The record of this draw names five of its ten faults, the five that passed every check that judges the circuit. It counts six faults as caught by LVS or a specification row, which with the five makes eleven, so the record does not add up, and it does not name the caught ones. We list the five it names and did not repeat the draw.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Drawn fault
     - What caught it in the draw
     - What catches it now
   * - Temperature sweep cut at 27 C
     - Nothing. TC read 38 ppm/C in place of 43 ppm/C.
     - tests/test_conformance.py with the planted patch bench_temperature_cut.
   * - Disable bench without its 2 pF load
     - Nothing.
     - tests/test_conformance.py with the planted patch bench_disable_unloaded.
   * - Off bench with EN high
     - Only the stretch leakage row read it.
     - tests/test_conformance.py with the planted patch bench_off_enabled, and our row off_vref, which that bench misses at all three corners.
   * - M2 with 6 units in place of 8
     - Only the comparison of the committed LEF, and nothing once the LEF was rebuilt. TC read 124 ppm/C, under the 150 ppm/C row.
     - tests/test_conformance.py with the planted patch m2_six_units, which holds the parameter file to the pair study's choice.
   * - One M2 drain via missing
     - Only the comparison of the committed LEF. The drain still reaches VREF through the metal1 bar.
     - The layout check, which compares the cuts of the units of every matched array, with the planted patch unit_lvref_m2_drain in tests/test_unit_contacts.py.

Start-up under mismatch
-----------------------

The sign-off of main 4d85506 judged start-up under mismatch at ss, -40 C only. The figures in this row come from ``signoff sim`` and our own runner on the extracted netlist, and from a sign-off run with the sizes of commit cfa4763. The design note "lvref with the buffered gate" gives the analysis and the attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N1
     - At fs, -40 C, 1.0 V, R and C high, 14 of 100 mismatch samples took more than 100 us after a VDD step and 15 after an EN step, seed 12 the slowest at 131.6 us and 133.9 us.
     - serious
     - The slow samples carry less core current, mostly through M1's threshold shift and the buffer's offset, and X creeps into the band with a time constant of C_X less M2's drain charge over a conductance that follows the core current. C_X is 7.0 x 7.0 um in place of 8.5 x 8.5 um, and the buffer's tail and its references are four times the area (2.6/4 over 1.0/4), so that no sample starves a folded branch and rings. After extraction the slowest of the 40 samples takes 60.6 us after a VDD step and 62.9 us after an EN step, and 76.5 us over seeds 1 to 100. The cost is at ss, -40 C, where the study's slowest case is within 0.5 us of its 80 us budget on the schematic.
     - Our rows startup_vdd_mismatch and startup_en_mismatch at ss_cold and fs_cold_1v0, restart_vdd and restart_vdd_long at every corner, and iq_mismatch over 40 samples at sf_hot_low. The study's 40 samples at both cases, its 500 us dip in every case and its supply current over 40 samples. Start-up at all 40 corner crossings.

The library for other teams
---------------------------

A try at drawing five cells that no test instance covered, following the README and the user page as a new user would, found the counts that designers use most refused or drawn off-centroid without a word. The user page "skylayout primitives" gives the counts, the worked example and the row-level calls.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - A 1:3 nfet_01v8_lvt mirror of one input unit, a pfet_01v8 pair of three units a side and a res_xhigh_po array of three units a half were refused in every common-centroid form, or drawn as ABAB with the centroids up to 2.12 um apart and no message. Refusals did not name the cell, two primitives could not share a cell, and the page did not describe the calls that lvref uses.
     - serious
     - The pair takes 1 to 8 units a side, the mirror one or two input units at ratios of 1 to 8, and the resistor array 1 to 8 units a half. Where one count is even, the calls find rows with one centroid in one row and in two dimensions. Where both are odd, no whole rows have one, and the page gives the reason. The call then refuses with the cell's name, the counts, the closest rows and the nearest counts that work, and draws the closest rows only with ``centroid="best"``, with a warning and the offset. Every array call takes x, y and a map of port names, the row-level calls are documented, and lvref's roles moved to its own generator folder with every netlist and layout unchanged.
     - tests/test_arrange.py for every count from 1 to 8 and the first past each end. The test instances pair_three, mirror_three and res_three with our rows pair_three_offset, mirror_three_ratio and res_three_ratio, and the worked example tail_pair with our row tail_pair_balance, in signoff/primitives.toml. tests/test_user_page.py holds the page's quotes and sessions to the files, and tests/test_built_views.py holds every built netlist and layout to its committed copy.

Corner crossings
----------------

``make crossings`` runs the op bench and both start-up benches on the extracted lvref at every process corner of the kit, at -40 C and 85 C, at 1.0 V and 1.8 V, with R and C high and low, 40 cases. Start-up runs at every case, because it is the tightest row and no operating-point figure predicts it. The report also names the cases whose VREF, supply current or input headroom lies within 20% of its limit. It runs once and outside CI, and its generated report "lvref corner crossings" names its run, at commit 6b17a86. No case missed a limit, and the slowest start-up was 70.5 us at ss, -40 C, 1.0 V, R and C high. The rows below are what the crossings found closest to a limit.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Case
     - Finding
     - Covered by
   * - sf, 85 C, 1.8 V, R and C low
     - The supply current is the highest of the 40 cases, 413 nA, and lies within 20% of 500 nA.
     - The iq row and our row iq_mismatch at our corner sf_hot_low of signoff/lvref.toml, and the start-up study's supply-current budgets at sf, ff and fs, 85 C, 1.8 V.
   * - fs, -40 C, 1.0 V
     - VREF is the lowest of the 40 cases, about twice its 0.1 V limit.
     - The vref row at our corner fs_cold_1v0.
   * - sf, 85 C, 1.0 V
     - The buffer's input devices keep the least drain-source voltage, about 10 UT against the 4 UT that the design note budgets.
     - The start-up study's headroom budget at every case at 1.0 V.
