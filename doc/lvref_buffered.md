# lvref with the buffered gate, design note

## The design

The buffered gate keeps the two-transistor core of lvref and moves M2's gate from the core node X to VREF. An always-on folded-cascode buffer drives VREF from X, so the 2 pF load and M2's gate sit on a node that the buffer drives, and X carries only junctions, the buffer's input and a capacitor of its own. A Vgs/R bias feeds the buffer, and a power-down cell turns everything off with EN low. This is the plan's scheme (architecture, The buffered gate), and it is the signed-off lvref cell. generators/lvref_buffered.py writes its netlist, as lvref for the sign-off and as lvref_buffered for the start-up study, and generators/lvref_layout.py lays it out from four cells drawn with the library's primitives.

generators/lvref_buffered.py writes five cells from params/lvref_buffered.toml, all of kit devices.

| Cell | Contents |
|---|---|
| lvref_core | M1 as six native nfet_03v3_nvt units of 1.2/0.5 um in series, gate on VSS. M2 as four nfet_01v8_lvt units of 17.85/4.0 um, each two fingers with one shared drain, gate on VREF. A cap_mim_m3_1 of 7.0 x 7.0 um from X to VSS. |
| lvref_buffer | native input pair of two 16/0.9 units a side, tail nfet_01v8 2.6/4, pfet_01v8_lvt sources 16/4 and cascodes 4/1, nfet_01v8 mirror 4/8 with a native cascode on its diode side, clamps on the tail and the mirror gate |
| lvref_bias | an nfet_01v8_lvt sense device whose Vgs sits across one res_xhigh_po_0p35 of 950 um (about 7.0 Mohm), a native follower, pfet_01v8_lvt mirrors, the tail and cascode bias lines from nfet_01v8 references of 1.0/4, the kick (pfet_01v8_lvt 1/1) and its capacitor, clamps on every bias line |
| lvref_powerdown | the enable inverter, the core's header of one pfet_01v8 unit of 5/0.5, a header of sixteen such units for the buffer and bias rail VDDA, pull-downs on VDDA, VREF and X |
| lvref_buffered | the schematic top, ports VDD, VSS, EN and VREF as in lvref |

The L ratio is 3.0/4.0 = 0.75. M2's width was found in exploratory runs of the core alone, by scaling it until the TC at tt changed sign near that ratio. The study moves M2's length with everything else kept and finds the zero at 0.766, above the 0.55 that design review F3 asks for.

## Normal operation

With EN high the inverter pulls ENB low, both headers turn on and the clamps let go. The bias starts first. Its kick node starts at VSS, so the kick device lifts the sense device's drain, the follower turns on, current flows in the resistor, and the loop settles where the sense device's Vgs over the resistor equals the mirrored current. A mirror of the bias then pulls the kick node up to VDDA, which turns the kick off. The kick capacitor holds the node low while VDDA rises, and the clamp discharges it whenever EN is low, so the kick works again after a short EN-low pulse. Nothing discharges the kick node when VDD collapses with EN tied to VDD. A review helper's runs found it left at 0.41 V after a 5 us dip at ss, -40 C and 1.0 V.

The buffer then slews VREF up behind X. At DC the core's current balance is the plain one, and VREF sits above X by the buffer's offset over 1 + T, where T is the return ratio gm2/(gms1 + gds2) at M2's gate. T is just above one at every corner here.

## Budgets as met

Every figure in this section and the next comes from `make startup-study` at commit cfa4763, whose generated report "lvref start-up study" beside this note holds every case. All 179 of its budgets are met.

| Budget | Target | Figure | Met |
|---|---|---|---|
| start-up, VDD and EN steps, EN pulse, 5 us and 500 us VDD dips, in all fourteen cases | at most 80 us | slowest 79.6 us, after an EN pulse at ss, -40 C, 1.0 V, R and C high | yes |
| slowest of 40 mismatch samples, ss, -40 C, 1.2 V | at most 80 us | 79.5 us after a VDD step and after an EN step | yes |
| slowest of 40 mismatch samples, fs, -40 C, 1.0 V, R and C high | at most 80 us | 72.8 us (VDD step), 74.2 us (EN step) | yes |
| supply current at sf, ff and fs, 85 C, 1.8 V, R low | at most 450 nA | 412 nA at sf, and 435 nA with the resistor's coefficient applied by hand | yes |
| supply current, greatest of 40 mismatch samples at sf, 85 C, 1.8 V, R low, with the coefficient's share at the nominal run added | at most 500 nA, our row iq_mismatch | 461 nA | yes |
| phase margin wherever the return ratio crosses one, in twelve cases | at least 60 degrees | least 123 degrees, at sf, -40 C, 1.0 V, R and C low | yes |
| sigma/mean of VREF, 40 samples, ss, -40 C | at most 1.6% | 1.49% | yes |
| buffer input drain-source voltage, every case at 1.0 V | at least 4 UT | least 9.8 UT, at sf, 85 C | yes |
| VREF at 1.0 V against its value at 1.8 V, every case at 1.0 V | within 5% | at most 0.37% | yes |
| EN-low rows at every case at 1.0 V and at every process at 85 C, 1.8 V | 10 mV and 10 nA | at most 0.012 mV and 0.036 nA | yes |
| header units over the units the worst case needs | at least 1 | 2.17 for the core's header, 1.26 for VDDA's | yes |

The fourteen start-up cases are tt, ss_cold and ff_hot at their locked supplies, ss at -40 C with R and C low at 1.2 V and with R and C high and low at 1.0 V, and sf and fs at -40 C and 85 C at 1.0 V, each with R and C high and low. The VDD dip case times a recovery, not a start. With VDD at 0 V the inverter cannot drive the pull-down, so VREF stays on its 2 pF near its value. A review helper's runs at an earlier commit with dips of 50 us, 500 us and 5 ms at ss, -40 C, 1.0 V and at tt recovered to within 0.2% 100 us after VDD returned.

| Row at schematic level | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VREF | 0.2198 V | 0.2079 V | 0.2303 V | at least 0.1 V |
| supply current, greatest of -40, 27 and 85 C | 219 nA | 177 nA | 357 nA | at most 500 nA |
| box TC | 27.6 ppm/C | 29.6 ppm/C | 31.7 ppm/C | at most 150 ppm/C |
| line regulation | 0.56 mV/V | 0.33 mV/V | 0.90 mV/V | at most 15 mV/V |
| minimum VDD, the supply bench's first crossing | 0.533 V | 0.537 V | 0.478 V | at most 1.0 V |
| vmin_band, within 5% from there up | 0.707 V | 0.774 V | 0.704 V | our row, 1.0 V |
| supply current with EN low, greatest of -40, 27 and 85 C | 0.032 nA | 0.028 nA | 0.034 nA | stretch leakage row, 1 nA |
| supply current with EN low, settled after the block was on | 0.0026 nA | 0.00003 nA | 0.034 nA | our disable row, 10 nA |
| VREF 10 us after EN falls | 0.0020 mV | 0.0003 mV | 0.0001 mV | our disable row, 10 mV |

## The bias law

| Bias current | ss_cold (ss, -40 C, R high) | ff_hot (ff, 85 C, R low) | ratio |
|---|---|---|---|
| as ngspice gives it | 46.6 nA | 41.1 nA | 0.88 |
| with the card's coefficient applied by hand | 39.0 nA | 46.8 nA | 1.20 |

ngspice reads the xhigh_po body at one value over temperature, because the kit writes it as a voltage-dependent resistor and its model's tc1 and tc2 are not applied. The study checks this, and one segment read 1.0000 times its -40 C value at 85 C. The card gives tc1 = -1.47e-3 - 5e-7 rs per kelvin, about -2.5e-3 at 2 kohm/sq. The study applies it by hand by stretching the resistor's length by 1.182 at ss_cold and 0.871 at ff_hot and running the bias again. Both ratios are near one, as the plan asks of this law, while a weak-inversion beta multiplier gave about 2.1 (design review H1). The resistor grew from 800 um to 950 um in this revision to bring the supply current at sf, 85 C and 1.8 V under its budget (see Low supply at the skewed corners).

## The core node and M2's drain charge

The plan's rule of at least 1.2 pA/fF assumed that C_X is mostly M2's drain junction. In the kit's models M2's drain charge also follows its gate. With M2's gate on VREF, the buffer moves the gate with X, and the charge that M2's drain takes from X then acts as a negative capacitance of about the transcapacitance cdg. At the chosen sizes cdg is 92 fF at ss, -40 C. A plain first-order analysis shows that the loop is stable only while C_X + g_X/w_b exceeds cdg, where g_X is the conductance at X and w_b the buffer's bandwidth. The capacitor on X is there to hold that margin, and with it the current over C_X is 0.72 pA/fF at ss_cold. The plan's rule of 1.2 pA/fF is therefore no longer a budget. The study prints the figure, and start-up and phase margin are budgeted directly.

We made three attempts at meeting the rule before it was dropped. They ran on exploratory netlists written by hand, outside the repository and not committed, with the same kit models and an ngspice runner of the project.

1. M1 as eight 1/0.5 units and M2 as 72/6.67 um at an L ratio of 0.6, with no capacitor on X. The core carried 88 pA at ss, -40 C over 45 fF, 1.9 pA/fF, and met the rule. M2's cdg was 157 fF. The return ratio crossed one at 114 kHz with a phase margin of -69 degrees, and VREF swung between 0.16 V and 0.32 V for the whole 300 us run at ss_cold.
2. The same core with 150 fF to 350 fF of capacitor on X. The loop became stable, with margins of 128 to 151 degrees, but the rule fell to about 0.3 pA/fF, and start-up at ss_cold took 63 us to 122 us. Less capacitor rang, more settled slowly.
3. M2 split into a series stack of two or three units, so that the unit on X takes a smaller share of the channel charge. Start-up at ss_cold grew to 113 us to 300 us, because the stack's inner nodes settle slowly at these currents, and we dropped it.

Widening both devices does not help, because the current, the junction and cdg all scale together. The ratio improves only with shorter devices, and M1's length is held by the sigma budget and its width by the supply-current budget. We moved the L ratio to 0.75, which shortens M2 and lowers cdg, and shortened M1 to six units. We see no size inside this pair and these budgets that meets the rule as written.

## Mismatch

| Corner | sigma/mean, 40 samples | core share | buffer share | shares in quadrature |
|---|---|---|---|---|
| ss_cold | 1.49% | 1.34% | 0.75% | 1.53% |
| tt | 1.39% | 1.24% | 0.71% | 1.43% |

The core share comes from 40 samples of lvref_core alone with M2 as a diode, and the buffer share from 40 samples of the buffer's offset with its input held at VREF, divided by 1 + T and by VREF. The buffer share grew from 0.59% to 0.79% when the tail went from 1.8/2 to 1.4/2, because the sources' mismatch then weighs more against the input pair's smaller current, and it is 0.75% with the tail of 2.6/4. The estimate from 40 samples moves by about 11%, so the 1.6% budget is met with little margin, and the specification's row is 2%.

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

The settling time in the 1% band moves by tens of microseconds between neighbouring sizes of C_X, because the first overshoot of X may or may not end inside the band. C_X of 8.5 um gave a slowest nominal case of 64 us and a slowest sample of 77 us, and 9.5 um gave 88 us at fs, -40 C. We chose 9 um for the larger of the two smallest margins, 6.6 us on the samples. After extraction we took it to 8.5 um, and the start-up under mismatch took it to 7.0 um (see Start-up under mismatch at fs, -40 C, 1.0 V).

## Start-up under mismatch at fs, -40 C, 1.0 V

The slowest nominal corner of the extracted block was fs, -40 C, 1.0 V, R and C high, at 80.3 us after a VDD step. Over the 100 samples of `signoff sim signoff/lvref.toml startup_vdd --corner fs_cold_1v0 --samples 100` on the extracted netlist of main 4d85506, the settling time ran from 23.3 us to 131.6 us, with a median of about 81 us, and 14 samples took more than 100 us. The sign-off judged start-up under mismatch at ss, -40 C only, so none of this showed.

### What makes a slow sample slow

We ran the same 100 seeds through an operating point on the same netlist with our own ngspice runner, which draws the same mismatch for the same seed (seed 12 gives VREF of 0.195045 V in both). The run read every active device's threshold, the core current, the buffer's branch currents and its offset, VREF less X. It was an exploratory run with scripts under build/, which are not committed. The table gives the correlation of each figure with the settling time over the 100 samples.

| Figure | Correlation with the settling time |
|---|---|
| core current | -0.83 |
| VREF | -0.84 |
| M1's threshold shift, mean of its six units | +0.66 |
| buffer offset, VREF less X | -0.37 |
| buffer tail current | -0.39 |
| threshold shift of the tail's reference, 0.5/2 | -0.36 |
| bias current | -0.15 |
| M2's threshold shift, mean of its eight fingers | -0.02 |

| Seed | Settling time, VDD step | Core current | M1's mean threshold shift | Buffer offset | Tail current |
|---|---|---|---|---|---|
| nominal | 80.3 us | 76.8 pA | 0 | +0.21 mV | 51.4 nA |
| 12 | 131.6 us | 55.7 pA | +5.1 mV | -6.35 mV | 56.8 nA |
| 100 | 123.9 us | 58.5 pA | +8.2 mV | -1.46 mV | 54.0 nA |
| 92 | 121.7 us | 59.2 pA | +8.8 mV | -2.44 mV | 49.3 nA |
| 91 | 23.3 us | 95.2 pA | -12.3 mV | +3.29 mV | 57.5 nA |
| 5 | 24.8 us | 102.4 pA | -13.0 mV | +1.08 mV | 53.7 nA |

The core current sets the time. Each of M1's 1.2/0.5 units has a threshold sigma of about 12 mV, and the stack's mean about 5 mV, which in weak inversion at -40 C moves the core current by about a fifth. The buffer's offset adds to it, because M2's gate sits at X plus the offset, and a negative offset lowers the current at which the core balances. M2's eight fingers are large and move by 0.35 mV. The bias and the kick hardly matter.

The waveforms show how. While VREF slews up behind X, M2 is nearly off and M1 charges X alone. In a slow sample VREF catches up about 17 us after the step, with X about 15% below its final value (0.17 V against 0.20 V for seed 12). From there X creeps into the 1% band with a time constant of C_X less M2's drain charge over the conductance at X, and that conductance is about (1 + T) gms1, which scales with the core current. Seed 12 took 114 us to creep from there, against about 63 us at the nominal draw. In a fast sample the core charges X faster than VREF slews, X runs past its final value while M2's gate lags, and it comes back into the band from above within 25 us. Over the 100 samples the settling time follows one over the core current with a correlation of 0.84.

A second mechanism appeared once C_X was made smaller. With C_X of 7.0 um and the old tail, seed 13 took 99.5 us. Its tail drew 78.4 nA against sources of 46.5 nA and 45.0 nA, so each folded branch carried about 6.5 nA, VREF slewed at about 5 mV/us, and X overshot to 0.25 V before the loop caught it. The tail's reference was an nfet_01v8 of 0.5/2 with a threshold sigma of 5.5 mV, about a fifth of the tail current at -40 C. The same overshoot sets a floor on C_X at ss, -40 C, 1.2 V, where X reaches its value within 5 us and then runs ahead of VREF's slew. The small-signal phase margin does not show it. With the old tail it moved only from 132.6 to 124.1 degrees as C_X went from 8.5 um to 6.0 um.

### The change

| Part | Before | After | Why |
|---|---|---|---|
| capacitor on X | 8.5 x 8.5 um | 7.0 x 7.0 um | the creep's time constant follows C_X less M2's drain charge. The study's node capacitance at ss, -40 C fell from 241 fF to 187 fF, with M2's cdg at 92 fF |
| buffer tail | nfet_01v8 1.4/2 | 2.6/4 | four times the area halves its threshold sigma, and at 4 um it follows its reference alike at every corner |
| the tail's reference and the cascode sink in the bias | nfet_01v8 0.5/2 | 1.0/4 | the same ratio at four times the area, so PCASCODE's current does not move |

The tail now draws 1.07, 1.08 and 1.13 times one source's current at tt, ss, -40 C and fs, -40 C, 1.0 V, where the old one drew 0.91, 0.90 and 1.12 times (nominal runs on the edited netlist). None of the changes moves the supply current at sf, 85 C, 1.8 V, R low by more than 3 nA (415.8 nA before, 413.0 nA with the new tail), because the tail's current comes out of the sources' current. We built no start-up assist. The sizes alone meet the rows, and an assist would add a device that must turn itself off at every corner and after every dip.

### Attempts

Each attempt ran on the extracted netlist of main 4d85506 with the capacitor's and the tail devices' lines edited in place, so that each seed draws the mismatch of the sign-off. The start-up bench ran with seeds 1 to 100 at fs, -40 C, 1.0 V, R and C high unless the table says 40, and the phase margin is the least of the study's twelve loop cases on the schematic with the same sizes. These were exploratory runs with scripts under build/, which are not committed. The supply current at sf, 85 C, 1.8 V is given once above, since no attempt moved it.

| Attempt | Slowest sample, fs, -40 C, 1.0 V | Slowest sample, ss, -40 C, 1.2 V | Least phase margin | Outcome |
|---|---|---|---|---|
| 1. C_X 7.0 um, old tail | 99.5 us of seeds 1 to 40, 100.1 us of 41 to 100 | 93.0 us of 40 | 132.9 degrees | the creep is faster (median 47 us), but samples with a starved folded branch ring |
| 2. C_X 6.0 um, old tail | 112.5 us of 40 | | 124.1 degrees | more ringing |
| 3. C_X 7.5 um and 8.0 um, old tail | 90.7 us and 112.2 us of 40 | | 132.9 and 132.7 degrees | the low-current samples still creep |
| 4. tail 2.8/4 over references of 1.0/4, C_X 7.5 um | 86.3 us | 78.3 us of 40 | 120.9 degrees | the ringing samples are gone, seed 12 still creeps |
| 5. as 4, C_X 7.0 um | 66.1 us | 78.1 us | 120.4 degrees | meets both |
| 6. as 4, C_X 6.5 um | 78.3 us | | | ringing returns |
| 7. as 5, tails of 2.4/4 and 3.2/4 | 69.7 us and 128.0 us | 80.4 us and 99.5 us of 40 | 126.2 and 113.1 degrees | a tail well above the sources' current starves the slew again |
| 8. as 5, kick 2/1 | 67.2 us | 77.5 us of 40 | 120.4 degrees | no gain |
| 9. tail 2.6/4, C_X 7.0 um | 66.8 us | 76.9 us | 123.4 degrees | chosen |
| 10. as 9, C_X 7.5 um, laid out and extracted | 89.0 us (VDD step) and 94.6 us (EN step) of 40 | 70.9 us of 40 | 123.5 degrees | faster at ss, but seed 14 creeps at fs |

Attempt 10 ran on its own layout, whose seeds draw other values than those of main 4d85506. On the schematic it looked the better choice (slowest sample 72.6 us at ss, -40 C and 69.1 us at fs, -40 C, against 79.5 us and 72.8 us for attempt 9), because the schematic lacks the wiring capacitance of X. We sign off on the extracted netlist, so attempt 9 stands.

### What it costs

The smaller C_X speeds up fs at -40 C and slows ss at -40 C, where the overshoot during VREF's slew now sets the time. After extraction the nominal start-up at ss_cold went from 56.8 us to 66.9 us. In the study, on the schematic, the slowest nominal case is 79.6 us at ss, -40 C, 1.0 V and the slowest sample at ss, -40 C is 79.5 us, both within 0.5 us of the 80 us budget. The specification's row is 100 us, and after extraction these cases take 70.5 us and 71.8 us.

## Layout

generators/lvref_layout.py draws the four cells, each in a Magic cell of the schematic's name, and places them in two rows around one routing channel. The buffer and the bias sit above the channel, the power-down cell and the core below it. Every signal port of a cell leaves on the cell's edge that faces the channel as a metal3 stub, and each net has one metal2 track across the channel. The placement moves the right-hand cells sideways until no two stubs come closer than 1.5 um. A substrate ring surrounds the block and is tied to each cell's outer ring on metal1. VDD, EN and VREF leave at the block's left edge on metal2 and VSS on the ring. The block is 145.6 x 154.9 um.

| Cell | Drawn with | Size |
|---|---|---|
| lvref_core | M1 and M2 as one place_rows array of two rows, three M1 units between two M2 units in each, with end dummies and dummy rows, and CX from the single-capacitor primitive | 82.9 x 48.4 um |
| lvref_buffer | the input pair, the sources, the cascodes and the mirror as four place_rows arrays, each in its own ring, and the tail, the clamps and the native cascode as singles | 67.2 x 92.6 um |
| lvref_bias | the p devices in one n-well ring, the n devices as singles, the resistor as a serpentine of 38 bars of 25 um and CKICK from the single-capacitor primitive | 71.2 x 72.3 um |
| lvref_powerdown | the inverter, the core's header and sixteen VDDA header units as singles in one n-well ring, and the three pull-downs | 24.7 x 22.6 um |

## Figures after extraction

These come from `signoff run signoff/lvref.toml` in the work tree with the sizes of commit cfa4763, on the extracted layout with its wiring capacitance, before the pending rows it named were dropped. The sign-off ran every binding row at the three locked corners and at seven corners of our own (ss at -40 C, 1.2 V, R and C low, ss at -40 C, 1.0 V, sf and fs at -40 C and 85 C at 1.0 V, and sf at 85 C, 1.8 V, R and C low). Every row and all four faults passed.

| Row | tt | ss_cold | ff_hot | Worst of all ten corners | Limit |
|---|---|---|---|---|---|
| VREF | 0.2198 V | 0.2079 V | 0.2303 V | 0.2026 V at fs, -40 C, 1.0 V | at least 0.1 V |
| supply current, greatest of -40, 27 and 85 C | 219 nA | 177 nA | 358 nA | 413 nA at sf, 85 C, 1.8 V, R low | at most 500 nA |
| box TC | 27.6 ppm/C | 29.4 ppm/C | 31.7 ppm/C | 70.9 ppm/C at sf, -40 C, 1.0 V | at most 150 ppm/C |
| line regulation | 0.56 mV/V | 0.33 mV/V | 0.90 mV/V | 0.90 mV/V at sf, 85 C, 1.0 V | at most 15 mV/V |
| minimum VDD, first crossing | 0.533 V | 0.538 V | 0.477 V | 0.850 V at sf, -40 C, 1.0 V | at most 1.0 V |
| vmin_band | 0.706 V | 0.773 V | 0.703 V | 0.850 V at sf, -40 C, 1.0 V | our row, 1.0 V |
| start-up after a VDD step | 22.9 us | 66.9 us | 19.7 us | 70.5 us at ss, -40 C, 1.0 V | at most 100 us |
| start-up after an EN step | 17.4 us | 66.7 us | 15.2 us | 70.4 us at ss, -40 C, 1.0 V | at most 100 us |
| restart after a 5 us EN-low pulse | 22.6 us | 66.7 us | 19.5 us | 70.5 us at ss, -40 C, 1.0 V | our row, 100 us |
| restart after a 5 us VDD dip | 5.2 us | 27.3 us | 3.7 us | 36.6 us at ss, -40 C, 1.2 V, R and C low | our row, 100 us |
| restart after a 500 us VDD dip | 7.3 us | 39.7 us | 19.6 us | 71.5 us at fs, -40 C, 1.0 V | our row, 100 us |
| slowest of 40 mismatch samples, VDD and EN steps | | 71.8 us, 71.5 us | | 60.6 us and 62.9 us at fs, -40 C, 1.0 V | our rows, 100 us |
| supply current, greatest of 40 mismatch samples | | | | 442.7 nA at sf, 85 C, 1.8 V, R low | our row, 500 nA |
| VREF 10 us after EN falls | 0.0002 mV | 0.0004 mV | 0.0013 mV | 0.013 mV at ss, -40 C, 1.0 V | our row, 10 mV |
| supply current with EN low, settled | 0.0026 nA | 0.00003 nA | 0.035 nA | 0.036 nA at sf, 85 C, 1.8 V | our row, 10 nA |

Sigma/mean of VREF over 40 samples at tt is 1.16%, against 2%. Seeds 1 to 100 at fs, -40 C, 1.0 V on the same extracted netlist, run with our own runner, took at most 74.2 us after a VDD step and 76.5 us after an EN step (seed 56). The schematic study's figures at the locked corners agree with these within 0.1 mV for VREF and within 0.2 ppm/C for TC. Start-up is faster after extraction at ss, -40 C and slower at fs, -40 C, because the wiring of X across the channel adds capacitance to the core node (see Start-up under mismatch at fs, -40 C, 1.0 V).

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
| ff_hot | 41.09 nA | 41.09 nA | 1.292 | 1.294 |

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
| N1, start-up under mismatch at fs, -40 C, 1.0 V | Start-up under mismatch at fs, -40 C, 1.0 V | our rows startup_vdd_mismatch and startup_en_mismatch at ss_cold and fs_cold_1v0, and the study's 40 samples at both cases |

## Open items

No row of lvref stays open. The thinnest margins are the study's start-up at ss, -40 C on the schematic, within 0.5 us of its 80 us budget, and the supply current's greatest sample after extraction, 442.7 nA of the 500 nA row.
