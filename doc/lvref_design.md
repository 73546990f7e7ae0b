# lvref design note

## The design

This note covers the bare core, which was the signed-off form of lvref until the buffered gate was laid out. The signed-off cell is now the buffered gate, and the design note "lvref with the buffered gate" holds its sizes, layout and figures after extraction. The bare core's sizes in params/lvref.toml still drive the pair study (`make characterise`) and the comparison of the two forms, which are what this note reports.

lvref is the low-voltage form of the two-transistor work-function reference (Low Voltage Operation CMOS Voltage Reference Circuit, section 2-3). M1 is a stack of native nfet_03v3_nvt units with its gate on VSS and its source on VREF, so its gate-source voltage is -VREF and the body effect raises its threshold. M2 is a diode from VREF to VSS. The same drain current flows through both devices, and VREF settles where that holds. An inverter makes the active-low enable, a pfet header cuts the core from VDD and an nfet pull-down holds VREF at VSS while EN is low.

| Port | Function |
|---|---|
| VDD | supply, 1.2 V to 1.8 V in operation |
| VSS | ground and substrate |
| EN | high enables the reference |
| VREF | reference output, loaded by 2 pF |

| Device | Kit device | Units | W/L per unit (um) | Role |
|---|---|---|---|---|
| M1 | nfet_03v3_nvt | 4 in series | 2.0/0.9 | current source, gate on VSS, total L of 3.6 um |
| M2 | nfet_01v8_lvt | 8 in parallel | 9.0/6.21 | diode that sets VREF |
| header | pfet_01v8 | 1 | 1.0/4.0 | cuts the core from VDD while EN is low |
| pull-down | nfet_01v8 | 1 | 1.0/0.5 | holds VREF at VSS while EN is low |
| inverter | pfet_01v8 and nfet_01v8 | 1 each | 1.0/0.5 | active-low enable |

The L ratio L1/L2 is 3.6/6.21 = 0.58. The sizes live in params/lvref.toml.

## Layout of the bare core

The core was one array drawn by `skylayout.pair.place_rows`. It has two rows that read M2, M2, M1, M1, M2, M2 from left to right, so that each row holds half of M1 with a quarter of M2 on either side and both centroids fall on the array's centre. Each row ends in a dummy, and a dummy row lies below and above. One substrate ring surrounds the array, and a tap strip in the band between the two rows keeps every diffusion within the kit's 15 um latch-up distance of a tap. The M1 stack runs left to right in the lower row and back in the upper row. The header, pull-down and inverter sit right of the core ring, and a second substrate ring surrounds the whole block. The layout check of `make check-layout` passes on the built GDS.

## Figures of the bare core after extraction

These came from `signoff run signoff/lvref.toml` on the extracted bare core whose core `skylayout.pair` drew, run on the change that introduced it. The earlier layout gave the same figures to the digits shown in its run on a clean checkout of commit c8bcdb5, except 39.9 ppm/C for the TC and 16.3 ms for the start-up at ss_cold. The schematic figures of the pair study (`make characterise` at commit 6f60329) agree with them to the fourth digit for VREF and to 0.1 ppm/C for TC.

| Figure | tt, 1.8 V, 27 C | ss_cold, 1.2 V, -40 C | ff_hot, 1.8 V, 85 C | Limit |
|---|---|---|---|---|
| VREF | 0.1479 V | 0.1408 V | 0.1529 V | at least 0.1 V |
| supply current at the corner's temperature | 1.00 nA | 0.0061 nA | 17.8 nA | at most 500 nA |
| box TC, -40 C to 85 C | 37.5 ppm/C | 39.8 ppm/C | 42.6 ppm/C | at most 150 ppm/C, stretch 50 ppm/C |
| line regulation, 1.2 V to 1.8 V | 0.79 mV/V | 0.54 mV/V | 1.09 mV/V | at most 15 mV/V |
| minimum VDD | 0.749 V | 0.703 V | 0.799 V | at most 1.0 V |
| start-up after a VDD step, 2 pF | 151 us | 16.2 ms | 12.9 us | at most 100 us |

Two rows of our own came later, with figures from `signoff run signoff/lvref.toml` on the change that added them. vmin_band is the lowest VDD above which VREF stays within 5% of its value at 1.8 V. It guards the minimum VDD against a VREF that overshoots on its way up, which the first crossing cannot see. The off bench now prints VREF with EN low under a row of its own, so that a bench with EN left high fails. With the off bench's EN tied high, `signoff sim signoff/lvref.toml off` read 140.8 mV to 152.9 mV over the three corners. The supply bench's peak of VREF equalled its value at 1.8 V at all three corners, so the extracted core shows no overshoot.

| Figure | tt, 1.8 V, 27 C | ss_cold, 1.2 V, -40 C | ff_hot, 1.8 V, 85 C | Limit |
|---|---|---|---|---|
| vmin_band | 0.749 V | 0.703 V | 0.799 V | at most 1.0 V |
| VREF with EN low, 2 pF | 5.1e-7 mV | 6.6e-9 mV | 1.7e-6 mV | at most 10 mV |

Sigma/mean of VREF over 40 samples at tt is 1.45% on the extracted netlist, against a limit of 2%. The area is 3321 um2, against 1697 um2 for the earlier layout without dummy rows. Most of the difference is the two dummy rows of large M2 units. Start-up was the one binding row that the bare core missed, and the buffered gate meets it.

## Choosing the pair

The pair study characterises all four candidate pairs. Each starts from the first layout's geometry, M1 as four 2.0/0.9 um units and M2 as eight units of 5.0 um. The study scales M2's width until the TC at tt changes sign at an L ratio near 0.6, then trims the L ratio between 0.55 and 0.70 to the value where the worst corner's box TC is least. Every figure in this section comes from `make characterise` at commit 6f60329, and the generated report "lvref pair study" beside this note holds the whole table.

| M1 | M2 | M2 unit W | L ratio | lowest VREF | current ss_cold / ff_hot | worst box TC | C/g of the core node, ss_cold | sigma/mean |
|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | nfet_01v8 | 9.22 um | 0.61 | 0.167 V | 0.0016 / 6.4 nA | 22 ppm/C | 6.8 ms | 1.03% |
| nfet_03v3_nvt | nfet_01v8_lvt | 9.0 um | 0.58 | 0.141 V | 0.0061 / 17.8 nA | 43 ppm/C | 1.5 ms | 1.12% |
| nfet_01v8_lvt | nfet_01v8 | 5.0 um | 0.65 | 0.002 V | 0.000005 / 0.012 nA | 4114 ppm/C | 3.2 s | 4.14% |
| nfet_01v8_lvt | nfet_01v8_lvt | 5.0 um | 0.75 | 0.001 V | 0.000005 / 0.012 nA | 2607 ppm/C | 0.92 s | 4.18% |

With an lvt M1 the gate on VSS leaves M1 far below its threshold, so it carries only femtoamperes and VREF falls to a few millivolts. Each lvt M1 pair was simulated at its starting widths only, and the table gives it at the L ratio of the whole sweep where its worst box TC is least. For lvt with lvt the TC does not fall as the L ratio grows, and for lvt with nfet_01v8 a straight-line fit puts the zero at an M2 width far below the kit's minimum, so the study places no zero for either. Both native pairs meet the six binding rows that the study screens (VREF, current, TC, line, minimum VDD and sigma). The study does not judge start-up. We take the native pair whose core node is fastest at ss and -40 C, because start-up is the block's open problem. The lvt M2 carries 3.9 times the current of the nfet_01v8 at ss and -40 C, and the core node's C/g is 1.5 ms against 6.8 ms. In the sign-off run the bare core's start-up at ss_cold fell from 75 ms with the first layout's sizes to 16.3 ms.

The choice has a cost. VREF is 26 mV lower than with the nfet_01v8, so the buffer's offset will be a larger share of VREF once the buffered gate is built, and the worst box TC is 43 ppm/C against 22 ppm/C. Both stay inside their rows.

## TC and the L ratio

![TC against L ratio](lvref_tc_lratio.png)

The plot shows the end-point TC, (VREF at 85 C - VREF at -40 C) over VREF at 27 C and 125 K, against the L ratio at the chosen widths. The dashed line marks the chosen 0.58 and the dotted line the least zero of 0.55 that design review F3 asks for. In the low-voltage form the TC falls by 383 ppm/C to 397 ppm/C over the sweep, about 350 ppm/C for each e-fold of L ratio. The zero at tt lies at 0.601, at ss_cold at 0.611 and at ff_hot at 0.552.

| Form | Corner | box TC at 0.25 | box TC at 0.75 |
|---|---|---|---|
| low-voltage | tt | 303 ppm/C | 86 ppm/C |
| low-voltage | ss_cold | 306 ppm/C | 78 ppm/C |
| low-voltage | ff_hot | 279 ppm/C | 119 ppm/C |
| conventional | tt | 56 ppm/C | 541 ppm/C |
| conventional | ss_cold | 49 ppm/C | 475 ppm/C |
| conventional | ff_hot | 118 ppm/C | 634 ppm/C |

The sweep end farther from 0.58 is 0.25, where every corner is above the 150 ppm/C row, so the lratio_far_end fault fails spec:tc at all three corners. The conventional form at the same widths has its zero below the sweep at tt and ff_hot. Its TC falls with the L ratio too, about 1.3 times as steeply, which agrees with the paper's section 4-3, where the low-voltage form depends less on the L ratio.

## Design equations

characterise/equations.py holds equations (4) to (8) of the reference paper with the Cox ratio kept, because M1 is thick oxide (toxe 11.6 nm) and M2 thin (4.148 nm), and the weak-inversion form of the same current balance. The pair study feeds them thresholds and n (1 + gmbs/gm) from the operating point, and u0 and toxe from the model bins that ngspice chose.

| Corner | ngspice | equation (6) | weak-inversion form |
|---|---|---|---|
| tt | 0.1479 V | 0.3407 V (2.30 times) | 0.1303 V (0.88 times) |
| ss_cold | 0.1408 V | 0.3853 V (2.74 times) | 0.1296 V (0.92 times) |
| ff_hot | 0.1529 V | 0.3007 V (1.97 times) | 0.1318 V (0.86 times) |

Equation (6) is a square-law result, and both devices sit in weak inversion, so it reads about twice the simulated VREF, as design review F5 expects. tests/test_equation_check.py keeps its three cases as listed misses. The weak-inversion form agrees within 14% at every corner, and the same test holds it to 30%.

## Conventional against low-voltage form

Both forms have the chosen sizes. The conventional form ties M1's gate to its source. Figures are at tt from `make characterise` at commit 6f60329, and `make test` prints the same table on every CI run.

| Figure | Conventional | Low-voltage |
|---|---|---|
| VREF | 0.2663 V | 0.1479 V |
| supply current | 42.5 nA | 1.00 nA |
| sigma of VREF, 40 samples | 2.70 mV (1.01%) | 1.66 mV (1.12%) |
| minimum VDD | 0.958 V | 0.749 V |

The trends follow the paper's section 4. The low-voltage form has 0.56 times the VREF, 0.024 times the current, 0.78 times the minimum VDD and 0.61 times the absolute sigma. The paper measured 0.36, 0.14 and 0.40 times for the first three on its half-micron process, and 0.46 times for sigma.

## Checks of the study's own figures

| Figure | Second method | Result |
|---|---|---|
| C/g of the core node from a 1 Hz AC admittance | time to 63% after a 0.1 pA step into VREF, in the pair study and in tests/test_equation_check.py | 1541 us against 1540 us at the chosen sizes, from `make characterise` at commit 6f60329. A one-off run of the same two methods at the first layout's sizes, not kept as a test, gave 4437 us and 4485 us, with 416 fF and 93.7 pS, the figures of the plan's budget table. |
| sigma/mean at tt from 40 samples | `signoff sim signoff/lvref.toml op --schematic --samples 40`, run with the sizes of commit c8bcdb5 | 1.12% from both |
| VREF, TC, line and minimum VDD on the schematic | the sign-off run on the extracted layout | equal to the fourth digit for VREF, within 0.1 ppm/C for TC, equal to 0.01 mV/V for line and within 2 mV for minimum VDD |

Over the 40 locked samples the extracted netlist's sigma was 1.02% on the earlier layout and is 1.45% on the layout with dummy rows, against the schematic's 1.12%. With 40 samples the estimate itself is uncertain by about 11%. We ran `signoff sim signoff/lvref.toml op --corner tt --samples 300` on a clean checkout of commit 2095f26 and on the change that draws the core with `skylayout.pair`, and both gave 1.21%. The layout does not change the spread, and the 40-sample figure moves with the draw that each seed gives, which changes with the devices of the extracted netlist, dummies included.
