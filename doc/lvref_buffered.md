# lvref with the buffered gate, design note

## The design

The buffered gate keeps the two-transistor core of lvref and moves M2's gate from the core node X to VREF. An always-on folded-cascode buffer drives VREF from X, so the 2 pF load and M2's gate sit on a node that the buffer drives, and X carries only junctions, the buffer's input and a capacitor of its own. A Vgs/R bias feeds the buffer, and a power-down cell turns everything off with EN low. This is the plan's scheme (architecture, The buffered gate), and it is the signed-off lvref cell. generators/lvref_buffered.py writes its netlist, as lvref for the sign-off and as lvref_buffered for the start-up study, and generators/lvref_layout.py lays it out from four cells drawn with the library's primitives.

generators/lvref_buffered.py writes five cells from params/lvref_buffered.toml, all of kit devices.

| Cell | Contents |
|---|---|
| lvref_core | M1 as six native nfet_03v3_nvt units of 1.2/0.5 um in series, gate on VSS. M2 as four nfet_01v8_lvt units of 17.85/4.0 um, each two fingers with one shared drain, gate on VREF. A cap_mim_m3_1 of 8.5 x 8.5 um (about 150 fF) from X to VSS. |
| lvref_buffer | native input pair of two 16/0.9 units a side, tail nfet_01v8 1.4/2, pfet_01v8_lvt sources 16/4 and cascodes 4/1, nfet_01v8 mirror 4/8 with a native cascode on its diode side, clamps on the tail and the mirror gate |
| lvref_bias | an nfet_01v8_lvt sense device whose Vgs sits across one res_xhigh_po_0p35 of 950 um (about 7.0 Mohm), a native follower, pfet_01v8_lvt mirrors, the tail and cascode bias lines, the kick (pfet_01v8_lvt 1/1) and its capacitor, clamps on every bias line |
| lvref_powerdown | the enable inverter, the core's header of one pfet_01v8 unit of 5/0.5, a header of sixteen such units for the buffer and bias rail VDDA, pull-downs on VDDA, VREF and X |
| lvref_buffered | the schematic top, ports VDD, VSS, EN and VREF as in lvref |

The L ratio is 3.0/4.0 = 0.75. M2's width was found in exploratory runs of the core alone, by scaling it until the TC at tt changed sign near that ratio. The study moves M2's length with everything else kept and finds the zero at 0.766, above the 0.55 that design review F3 asks for.

## Normal operation

With EN high the inverter pulls ENB low, both headers turn on and the clamps let go. The bias starts first. Its kick node starts at VSS, so the kick device lifts the sense device's drain, the follower turns on, current flows in the resistor, and the loop settles where the sense device's Vgs over the resistor equals the mirrored current. A mirror of the bias then pulls the kick node up to VDDA, which turns the kick off. The kick capacitor holds the node low while VDDA rises, and the clamp discharges it whenever EN is low, so the kick works again after a short EN-low pulse. Nothing discharges the kick node when VDD collapses with EN tied to VDD. A review helper's runs found it left at 0.41 V after a 5 us dip at ss, -40 C and 1.0 V.

The buffer then slews VREF up behind X. At DC the core's current balance is the plain one, and VREF sits above X by the buffer's offset over 1 + T, where T is the return ratio gm2/(gms1 + gds2) at M2's gate. T is just above one at every corner here.

## Budgets as met

Every figure in this section and the next comes from `make startup-study` at commit ddb73ab, whose generated report "lvref start-up study" beside this note holds every case. All 162 of its budgets are met.

| Budget | Target | Figure | Met |
|---|---|---|---|
| start-up, VDD and EN steps, EN pulse and VDD dip, in all fourteen cases | at most 80 us | slowest 64.1 us, after an EN pulse at ss, -40 C, 1.0 V, R and C high | yes |
| slowest of 40 mismatch samples, ss, -40 C, 1.2 V | at most 80 us | 76.6 us (VDD step), 76.8 us (EN step) | yes |
| supply current at sf, ff and fs, 85 C, 1.8 V, R low | at most 450 nA | 415 nA at sf, and 438 nA with the resistor's coefficient applied by hand | yes |
| phase margin wherever the return ratio crosses one, in twelve cases | at least 60 degrees | least 133 degrees, at sf, -40 C, 1.0 V, R and C low | yes |
| sigma/mean of VREF, 40 samples, ss, -40 C | at most 1.6% | 1.51% | yes |
| buffer input drain-source voltage, every case at 1.0 V | at least 4 UT | least 9.7 UT, at sf, 85 C | yes |
| VREF at 1.0 V against its value at 1.8 V, every case at 1.0 V | within 5% | at most 0.35% | yes |
| EN-low rows at every case at 1.0 V and at every process at 85 C, 1.8 V | 10 mV and 10 nA | at most 0.0088 mV and 0.036 nA | yes |
| header units over the units the worst case needs | at least 1 | 2.17 for the core's header, 1.27 for VDDA's | yes |

The fourteen start-up cases are tt, ss_cold and ff_hot at their locked supplies, ss at -40 C with R and C low at 1.2 V and with R and C high and low at 1.0 V, and sf and fs at -40 C and 85 C at 1.0 V, each with R and C high and low. The VDD dip case times a recovery, not a start. With VDD at 0 V the inverter cannot drive the pull-down, so VREF stays on its 2 pF near its value. A review helper's runs at an earlier commit with dips of 50 us, 500 us and 5 ms at ss, -40 C, 1.0 V and at tt recovered to within 0.2% 100 us after VDD returned.

| Row at schematic level | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VREF | 0.2198 V | 0.2078 V | 0.2304 V | at least 0.1 V |
| supply current, greatest of -40, 27 and 85 C | 221 nA | 176 nA | 359 nA | at most 500 nA |
| box TC | 29.0 ppm/C | 28.0 ppm/C | 33.3 ppm/C | at most 150 ppm/C |
| line regulation | 0.54 mV/V | 0.32 mV/V | 0.88 mV/V | at most 15 mV/V |
| minimum VDD, the supply bench's first crossing | 0.533 V | 0.534 V | 0.478 V | at most 1.0 V |
| vmin_band, within 5% from there up | 0.707 V | 0.785 V | 0.704 V | our row, 1.0 V |
| supply current with EN low, greatest of -40, 27 and 85 C | 0.032 nA | 0.028 nA | 0.034 nA | stretch leakage row, 1 nA |
| supply current with EN low, settled after the block was on | 0.0026 nA | 0.00003 nA | 0.034 nA | our disable row, 10 nA |
| VREF 10 us after EN falls | 0.0019 mV | 0.0003 mV | 0.0003 mV | our disable row, 10 mV |

## The bias law

| Bias current | ss_cold (ss, -40 C, R high) | ff_hot (ff, 85 C, R low) | ratio |
|---|---|---|---|
| as ngspice gives it | 46.6 nA | 41.1 nA | 0.88 |
| with the card's coefficient applied by hand | 39.0 nA | 46.8 nA | 1.20 |

ngspice reads the xhigh_po body at one value over temperature, because the kit writes it as a voltage-dependent resistor and its model's tc1 and tc2 are not applied. The study checks this, and one segment read 1.0000 times its -40 C value at 85 C. The card gives tc1 = -1.47e-3 - 5e-7 rs per kelvin, about -2.5e-3 at 2 kohm/sq. The study applies it by hand by stretching the resistor's length by 1.182 at ss_cold and 0.871 at ff_hot and running the bias again. Both ratios are near one, as the plan asks of this law, while a weak-inversion beta multiplier gave about 2.1 (design review H1). The resistor grew from 800 um to 950 um in this revision to bring the supply current at sf, 85 C and 1.8 V under its budget (see Low supply at the skewed corners).

## The core node and M2's drain charge

The plan's rule of at least 1.2 pA/fF assumed that C_X is mostly M2's drain junction. In the kit's models M2's drain charge also follows its gate. With M2's gate on VREF, the buffer moves the gate with X, and the charge that M2's drain takes from X then acts as a negative capacitance of about the transcapacitance cdg. At the chosen sizes cdg is 92 fF at ss, -40 C. A plain first-order analysis shows that the loop is stable only while C_X + g_X/w_b exceeds cdg, where g_X is the conductance at X and w_b the buffer's bandwidth. The capacitor on X is there to hold that margin, and with it the current over C_X is 0.52 pA/fF at ss_cold. The plan's rule of 1.2 pA/fF is therefore no longer a budget. The study prints the figure, and start-up and phase margin are budgeted directly.

We made three attempts at meeting the rule before it was dropped. They ran on exploratory netlists written by hand, outside the repository and not committed, with the same kit models and an ngspice runner of the project.

1. M1 as eight 1/0.5 units and M2 as 72/6.67 um at an L ratio of 0.6, with no capacitor on X. The core carried 88 pA at ss, -40 C over 45 fF, 1.9 pA/fF, and met the rule. M2's cdg was 157 fF. The return ratio crossed one at 114 kHz with a phase margin of -69 degrees, and VREF swung between 0.16 V and 0.32 V for the whole 300 us run at ss_cold.
2. The same core with 150 fF to 350 fF of capacitor on X. The loop became stable, with margins of 128 to 151 degrees, but the rule fell to about 0.3 pA/fF, and start-up at ss_cold took 63 us to 122 us. Less capacitor rang, more settled slowly.
3. M2 split into a series stack of two or three units, so that the unit on X takes a smaller share of the channel charge. Start-up at ss_cold grew to 113 us to 300 us, because the stack's inner nodes settle slowly at these currents, and we dropped it.

Widening both devices does not help, because the current, the junction and cdg all scale together. The ratio improves only with shorter devices, and M1's length is held by the sigma budget and its width by the supply-current budget. We moved the L ratio to 0.75, which shortens M2 and lowers cdg, and shortened M1 to six units. We see no size inside this pair and these budgets that meets the rule as written.

## Mismatch

| Corner | sigma/mean, 40 samples | core share | buffer share | shares in quadrature |
|---|---|---|---|---|
| ss_cold | 1.51% | 1.34% | 0.79% | 1.56% |
| tt | 1.41% | 1.24% | 0.76% | 1.46% |

The core share comes from 40 samples of lvref_core alone with M2 as a diode, and the buffer share from 40 samples of the buffer's offset with its input held at VREF, divided by 1 + T and by VREF. The buffer share grew from 0.59% to 0.79% when the tail went from 1.8/2 to 1.4/2, because the sources' mismatch then weighs more against the input pair's smaller current. The estimate from 40 samples moves by about 11%, so the 1.6% budget is met with little margin, and the specification's row is 2%.

## Power-down and low supply

With EN low the inverter turns both headers off and pulls VDDA, VREF and X to VSS. Clamps hold the tail, the mirror gate, NBIAS, PBIAS, PCASCODE, the sense device's drain and the kick node at VSS. The native input pair, the native mirror cascode and the native follower still conduct at zero gate voltage, which ties the fold nodes, the mirror's drain and the resistor's top to clamped nodes. A review of an earlier commit found PCASCODE unclamped, at -0.31 V 11 us after EN fell at ss_cold, and the clamp went back in. In the disable bench at ss_cold PCASCODE now reads -8 uV at that time.

An lvt header for VDDA leaked 5.9 nA with EN low at ff_hot in a study run on uncommitted code, so both headers are pfet_01v8. With the larger headers of this revision the settled supply current with EN low is at most 0.036 nA at 85 C and 1.8 V over all five process corners.

At low VDD the bias sits in deep subthreshold with its follower pulling PBIAS to VSS, the p-side conducts a little more than the mirror below it, and VREF rises above its value before it comes back. In the supply sweep VREF peaks at 0.344 V to 0.393 V at the locked corners and at 0.509 V to 0.517 V at fs, -40 C. The supply bench takes the first VDD at which VREF reaches 95% of its final value, and it reads 0.478 V to 0.534 V, on the way up to that peak. The VDD above which VREF stays within 5% of its final value is 0.704 V to 0.785 V. Both are inside the 1.0 V row, but the first figure does not describe the block, and the peak is a brown-out fault of its own that no row limits. The supply bench of the signed-off cell now prints both. vmin stays the first crossing, as the specification defines it, and vmin_band, the second figure, has a row of our own at 1.0 V beside it. The bench also prints the peak of VREF.

## Low supply at the skewed corners

The schematic at commit 2095f26 met every budget at tt, ss and ff and then failed at 1.0 V where the n and p devices are skewed (design review K1 to K3, L1 to L3). VREF never settled at sf, 85 C, start-up took 124 us to 145 us at sf, -40 C and 103 us at fs, -40 C, and the supply current at sf, 85 C, 1.8 V was 443 nA, or 470 nA with the resistor's coefficient, against 450 nA. This revision changes the parts below.

| Part | Before | After | Why |
|---|---|---|---|
| core's header | pfet_01v8 1/4 | one unit of 5/0.5 | passes the core's 237 nA at sf, 85 C, 1.0 V with less than 10 mV of drop |
| VDDA's header | pfet_01v8 10/0.5 | sixteen units of 5/0.5 | passes the buffer's and bias's 204 nA at sf, -40 C, 1.0 V with less than 10 mV of drop |
| capacitor on X | 10.25 x 10.25 um | 8.5 x 8.5 um | less C_X speeds the core node's last creep at fs, -40 C, where the core carries 77 pA |
| bias resistor | 800 um | 950 um | less bias current brings the supply at sf, 85 C, 1.8 V under 450 nA |
| buffer tail | 1.8/2 | 1.4/2 | keeps the tail below the sources' current under mismatch, so the output always has current to slew with |
| kick | pfet_01v8_lvt 0.42/4 | 1/1 | with C_X of 9 um it took the slowest of the 40 samples at schematic level from 76.7 us to 73.4 us |

### Headers

At 1.0 V a pfet_01v8 with its gate on VSS runs near or below its threshold, so the two headers are weakest at opposite ends. The core's header must pass most at 85 C, where the core draws most, and VDDA's header at -40 C, where the p device is weakest. The study takes the current each header must pass from a run in which both headers are replaced by ammeters from VDD, over all five process corners at -40 C, 27 C and 85 C at 1.0 V with R and C low and high. It divides that by the current of one drawn unit with its gate on VSS and 10 mV across it. The largest ratio is the number of units the header needs. We use 5 um units because the kit's pfet passes about 40% more current per um at 1 um than at 5 um or more, so a narrow unit would overstate what a wide header passes. The core's header needs 0.46 of a unit at sf, 85 C and has one. VDDA's needs 12.6 units at sf, -40 C, R and C low, and has sixteen.

### The swing at sf, 85 C, 1.0 V

The cause was the core's header. We ran the study's loop probe at sf, 85 C, 1.0 V on the parameter file of commit 270c823 in an exploratory run (the study's test top and characterise/loop.py, outside the committed study). The 1/4 header let through 104 nA of the 236 nA that the core draws with an ideal header, so it sat in saturation and fed M1's stack as a current source. The stack's conductance seen from X then nearly vanished, the return ratio gm2/(gms1 + gds2) at M2's gate rose from about 1.3 to 113, and the loop crossed one at 149 kHz with a phase margin of -9.7 degrees (-11.1 degrees at 188 kHz with R and C low). That is the swing between 0.190 V and 0.209 V that the review saw. With the new header the study gives a return ratio of 1.296 and one crossing at 11.6 kHz with 138.3 degrees at the same corner, and VREF at 1.0 V is within 0.35% of its value at 1.8 V.

### fs at -40 C and the supply current

With the headers mended, fs at -40 C and 1.0 V still took 97 us, and the supply current at sf, 85 C, 1.8 V was unchanged. At fs, -40 C the buffer brings VREF near X in about 20 us, and X then creeps into the 1% band with a time constant of about 34 us, set by C_X less M2's drain charge over the core's conductance at 77 pA. More core current would also raise the core's 240 nA at sf, 85 C, 1.8 V, so we took less C_X and less bias current. Each attempt below ran the fourteen start-up cases, the 40 mismatch samples and the return ratios through the study's own benches in exploratory runs on parameter files kept under build/ and not committed.

1. Headers alone, with C_X 10.25 um and 800 um of resistor. fs, -40 C took 96.9 us after a VDD step, and sf, 85 C, 1.8 V drew 443 nA, 470 nA with the coefficient. Both missed.
2. C_X of 8.5 um. The slowest case fell to 56 us and every margin stayed above 120 degrees, but the supply was unchanged. Buffer sources of 12/4 in place of 16/4 took the supply to 441 nA but fs, -40 C to 205 us, because the output then had too little current to slew with. 900 um of resistor gave 447 nA and 63 us, too close to the budget.
3. 950 um of resistor gave 437 nA. C_X of 9.5 um then met every nominal case within 52 us and the 40 samples within 63 us. Drawing the headers as units added devices to the netlist, which changed what each seed draws, and the next 40 samples held one start-up of 350 us. In that sample the fold node sat on the tail and VREF slewed at about 3 mV/us. We read this as the tail current exceeding that side's source current, with the other input device taking the rest of the tail current from the output. A tail of 1.4/2 holds the tail at 0.7 of the sources' current. It slowed the nominal start-up at fs, -40 C to 86 us, and larger tail devices of 7.2/8 over 2/8 for better matching slowed the bias lines instead (124 us in a sample). A kick of 1/1 with C_X of 9 um gave the present figures, 71.4 us for the slowest nominal case and 73.4 us for the slowest sample, against 67.6 us and 76.7 us with the old kick.

The settling time in the 1% band moves by tens of microseconds between neighbouring sizes of C_X, because the first overshoot of X may or may not end inside the band. C_X of 8.5 um gave a slowest nominal case of 64 us and a slowest sample of 77 us, and 9.5 um gave 88 us at fs, -40 C. We chose 9 um for the larger of the two smallest margins, 6.6 us on the samples. After extraction we took it to 8.5 um (see Figures after extraction), and the study's figures above are those of 8.5 um.

## Layout

generators/lvref_layout.py draws the four cells, each in a Magic cell of the schematic's name, and places them in two rows around one routing channel. The buffer and the bias sit above the channel, the power-down cell and the core below it. Every signal port of a cell leaves on the cell's edge that faces the channel as a metal3 stub, and each net has one metal2 track across the channel. The placement moves the right-hand cells sideways until no two stubs come closer than 1.5 um. A substrate ring surrounds the block and is tied to each cell's outer ring on metal1. VDD, EN and VREF leave at the block's left edge on metal2 and VSS on the ring. The block is 150.1 x 154.9 um.

| Cell | Drawn with | Size |
|---|---|---|
| lvref_core | M1 and M2 as one place_rows array of two rows, three M1 units between two M2 units in each, with end dummies and dummy rows, and CX from the single-capacitor primitive | 87.4 x 48.4 um |
| lvref_buffer | the input pair, the sources, the cascodes and the mirror as four place_rows arrays, each in its own ring, and the tail, the clamps and the native cascode as singles | 67.2 x 92.6 um |
| lvref_bias | the p devices in one n-well ring, the n devices as singles, the resistor as a serpentine of 38 bars of 25 um and CKICK from the single-capacitor primitive | 71.2 x 72.3 um |
| lvref_powerdown | the inverter, the core's header and sixteen VDDA header units as singles in one n-well ring, and the three pull-downs | 24.7 x 22.6 um |

## Figures after extraction

These come from the sign-off in `.ci/run` on a clean clone of commit 2610f6c, on the extracted layout with its wiring capacitance. The sign-off ran every binding row at the three locked corners and at seven corners of our own (ss at -40 C, 1.2 V, R and C low, ss at -40 C, 1.0 V, sf and fs at -40 C and 85 C at 1.0 V, and sf at 85 C, 1.8 V, R and C low), and its last line was SIGNOFF PASS lvref.

| Row | tt | ss_cold | ff_hot | Worst of all ten corners | Limit |
|---|---|---|---|---|---|
| VREF | 0.2198 V | 0.2079 V | 0.2304 V | 0.2026 V at fs, -40 C, 1.0 V | at least 0.1 V |
| supply current, greatest of -40, 27 and 85 C | 221 nA | 176 nA | 360 nA | 416 nA at sf, 85 C, 1.8 V, R low | at most 500 nA |
| box TC | 29.0 ppm/C | 27.7 ppm/C | 33.3 ppm/C | 69.3 ppm/C at sf, 1.0 V | at most 150 ppm/C |
| line regulation | 0.54 mV/V | 0.32 mV/V | 0.88 mV/V | 0.88 mV/V at ff_hot | at most 15 mV/V |
| minimum VDD, first crossing | 0.533 V | 0.534 V | 0.477 V | 0.850 V at sf, -40 C, 1.0 V | at most 1.0 V |
| vmin_band | 0.707 V | 0.785 V | 0.703 V | 0.850 V at sf, -40 C, 1.0 V | our row, 1.0 V |
| start-up after a VDD step | 22.2 us | 56.8 us | 14.7 us | 80.3 us at fs, -40 C, 1.0 V | at most 100 us |
| start-up after an EN step | 15.8 us | 56.9 us | 11.7 us | 82.0 us at fs, -40 C, 1.0 V | at most 100 us |
| restart after a 5 us EN-low pulse | 22.1 us | 56.9 us | 15.0 us | 83.4 us at fs, -40 C, 1.0 V | our row, 100 us |
| slowest of 40 mismatch samples, VDD and EN steps | | 72.7 us, 72.8 us | | | our rows, 100 us |
| VREF 10 us after EN falls | 0.0003 mV | 0.0003 mV | 0.0014 mV | 0.0094 mV at sf, -40 C, 1.0 V | our row, 10 mV |
| supply current with EN low, settled | 0.0026 nA | 0.00003 nA | 0.035 nA | 0.036 nA at sf, 85 C, 1.8 V | our row, 10 nA |

Sigma/mean of VREF over 40 samples at tt is 1.24%, against 2%. The schematic study's figures at the locked corners agree with these within 0.1 mV for VREF and within 0.5 ppm/C for TC. Start-up is slower after extraction, most at fs, -40 C, where the schematic took 50 us or less after a VDD step with C_X of 8.5 um. The wiring of X across the channel adds capacitance to the core node, whose last creep into the band sets that case. An earlier sign-off run with C_X of 9 um, the value before extraction, gave 97.6 us, 98.7 us and 99.7 us there, so we took C_X down to 8.5 um, which the schematic study also meets with its slowest case at 64.1 us.

The VREF pull-down turned out to be redundant. With it cut from VREF, VREF still fell below 10 mV within 10 us of EN falling at all three locked corners, because the clamped tail lets the buffer's input pair and its cascode drain VREF. The planted fault pulldown_removed therefore cuts both the pull-down and the tail clamp, and `signoff sim signoff/lvref.toml disable` on a patched copy then read 57 mV to 185 mV at the three locked corners.

| Planted fault | What the patch does | Caught by |
|---|---|---|
| lratio_far_end | M2 from 4.0 um to 12.0 um long, an L ratio of 0.25 | spec:tc, 321 ppm/C to 369 ppm/C at the locked corners in `signoff sim` on a patched copy |
| vref_shorted | the pull-downs' gate bar on EN in place of ENB | spec:vref |
| header_removed | a metal2 bridge across the core's header | spec:disable_current |
| pulldown_removed | the VREF pull-down's and the tail clamp's drain vias cut | spec:disable_vref |

The sign-off's fault runs in `.ci/run` on a clean clone of commit 2610f6c caught all four. Three patches change the layout only, so LVS fails under them as well, and the sign-off counted each as caught because its named row failed.

The extracted netlist holds the bias resistor as its 38 bars of 25 um, with the four dummy bars beside them, and the supply sweep ran at all ten corners without an error in ngspice's log. The overflow that eight segments gave in an earlier schematic run did not appear. The supply bench sweeps VDD in 2 mV steps. With 1 mV steps at sf, 85 C, 1.0 V, R and C high, ngspice returned three points near 1.765 V with VREF at 1.18 V and PBIAS at -0.79 V, which is no physical state, and vmin_band then read 1.768 V. A 10 ms supply ramp on the same extracted netlist peaked at 0.295 V near 0.57 V and settled by 0.8 V, and the 2 mV sweep gives 0.788 V.

## Second methods

| Corner | bias current, ngspice | bias current by hand | return ratio at DC, Tian | gm2/(gms1 + gds2) by hand |
|---|---|---|---|---|
| tt | 39.54 nA | 39.54 nA | 1.146 | 1.148 |
| ss_cold | 46.64 nA | 46.64 nA | 1.066 | 1.067 |
| ff_hot | 41.09 nA | 41.09 nA | 1.291 | 1.294 |

The hand bias current is V(SENSE) over the resistor's length times the sheet resistance of its corner over its effective width, as the card defines them, without its heads. The hand return ratio takes gm2 and gds2 of the four M2 units and gms1 of M1's stack, solved unit by unit from each unit's gm, gmbs and gds at the operating point. Tian's method reads the buffer's gain as well, which is 0.998, so the two agree to 0.1%. tests/test_startup_study.py repeats both at tt on every CI run, within 5% for the bias and as a range for the return ratio.

## Review cases

| Case | Where this note answers it | Covered by |
|---|---|---|
| K1, the swing at sf, 85 C, 1.0 V | The swing at sf, 85 C, 1.0 V | the study's start-up, phase-margin and low-supply budgets at sf and fs, -40 C and 85 C, 1.0 V |
| K2, slow start-up at sf, -40 C, 1.0 V | Headers | the same cases and the header ratio |
| K3 and L1, fs at -40 C, 1.0 V | fs at -40 C and the supply current | the fs, -40 C start-up cases and the 40 samples at ss, -40 C |
| K4, the peak of VREF in a slow ramp | Power-down and low supply | the peak printed for every case, not budgeted |
| K6, the core current over C_X | The core node and M2's drain charge | printed by the study, not budgeted |
| L2, the supply current at sf, 85 C, 1.8 V | fs at -40 C and the supply current | the supply-current budgets at sf, ff and fs, 85 C, 1.8 V, R low, with and without the coefficient |
| L3, the header rule | Headers | the header table and the EN-low budgets at every process, 85 C |

## Open items

The corner crossings and the comparison of matched units' contacts stay open in signoff/pending for the next issue. The start-up margin at fs, -40 C, 1.0 V is the smallest of the block, about 17 us after extraction.
