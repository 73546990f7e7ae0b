# lvref with the buffered gate, design note

## The design

The buffered gate keeps the two-transistor core of lvref and moves M2's gate from the core node X to VREF. An always-on folded-cascode buffer drives VREF from X, so the 2 pF load and M2's gate sit on a node that the buffer drives, and X carries only junctions, the buffer's input and a capacitor of its own. A Vgs/R bias feeds the buffer, and a power-down cell turns everything off with EN low. This is the plan's scheme (architecture, The buffered gate). It exists at schematic level only. The signed-off lvref cell and its layout are unchanged, and the layout of the buffered gate is the next issue's work.

generators/lvref_buffered.py writes five cells from params/lvref_buffered.toml, all of kit devices.

| Cell | Contents |
|---|---|
| lvref_core | M1 as six native nfet_03v3_nvt units of 1.2/0.5 um in series, gate on VSS. M2 as four nfet_01v8_lvt units of 17.85/4.0 um, each two fingers with one shared drain, gate on VREF. A cap_mim_m3_1 of 10.25 x 10.25 um (about 216 fF) from X to VSS. |
| lvref_buffer | native input pair of two 16/0.9 units a side, tail nfet_01v8 1.8/2, pfet_01v8_lvt sources 16/4 and cascodes 4/1, nfet_01v8 mirror 4/8 with a native cascode on its diode side, clamps on the tail and the mirror gate |
| lvref_bias | an nfet_01v8_lvt sense device whose Vgs sits across one res_xhigh_po_0p35 of 800 um (about 6.8 Mohm), a native follower, pfet_01v8_lvt mirrors, the tail and cascode bias lines, the kick and its capacitor, clamps on every bias line |
| lvref_powerdown | the enable inverter, the core's header, a pfet_01v8 header of 10/0.5 for the buffer and bias rail VDDA, pull-downs on VDDA, VREF and X |
| lvref_buffered | the schematic top, ports VDD, VSS, EN and VREF as in lvref |

The L ratio is 3.0/4.0 = 0.75. M2's width was found in exploratory runs of the core alone, by scaling it until the TC at tt changed sign near that ratio. The study moves M2's length with everything else kept and finds the zero at 0.766, above the 0.55 that design review F3 asks for.

## Normal operation

With EN high the inverter pulls ENB low, both headers turn on and the clamps let go. The bias starts first. Its kick node starts at VSS, so the kick device lifts the sense device's drain, the follower turns on, current flows in the resistor, and the loop settles where the sense device's Vgs over the resistor equals the mirrored current. A mirror of the bias then pulls the kick node up to VDDA, which turns the kick off. The kick capacitor holds the node low while VDDA rises, and the clamp discharges it whenever EN is low, so the kick works again after a short EN-low pulse. Nothing discharges the kick node when VDD collapses with EN tied to VDD. A review helper's runs found it left at 0.41 V after a 5 us dip at ss, -40 C and 1.0 V.

The buffer then slews VREF up behind X. At DC the core's current balance is the plain one, and VREF sits above X by the buffer's offset over 1 + T, where T is the return ratio gm2/(gms1 + gds2) at M2's gate. T is just above one at every corner here.

## Budgets as met

Every figure in this section and the next comes from `make startup-study` at commit 52c4998, whose generated report "lvref start-up study" beside this note holds every case. 60 of its 61 budgets are met.

| Budget | Target | Figure | Met |
|---|---|---|---|
| start-up, VDD and EN steps, EN pulse and VDD dip, in all six cases | at most 80 us | slowest 54.9 us, after an EN step at ss, -40 C, 1.0 V, R and C high | yes |
| slowest of 40 mismatch samples, ss, -40 C, 1.2 V | at most 80 us | 60.9 us (VDD step), 62.1 us (EN step) | yes |
| core current over C_X, ss, -40 C | at least 1.2 pA/fF | 134 pA over 316 fF, 0.43 pA/fF | no, see below |
| supply current, ff, 85 C, R low | at most 450 nA | 380 nA, and 407 nA with the resistor's coefficient applied by hand | yes |
| phase margin wherever the return ratio crosses one | at least 60 degrees | 134 degrees at tt, 150 at ss_cold, 135 at ff_hot | yes |
| sigma/mean of VREF, 40 samples, ss, -40 C | at most 1.6% | 1.40% | yes |
| buffer input drain-source voltage, ss, -40 C, 1.0 V | at least 4 UT | 24.4 UT | yes |

The six start-up cases are tt, ss_cold and ff_hot at their locked supplies, and ss at -40 C with R and C low at 1.2 V, and with R and C high and low at 1.0 V. The slowest VDD step is 54.4 us at ss, -40 C and 1.0 V. The VDD dip case reads 4 us to 10 us, but it times a recovery, not a start. With VDD at 0 V the inverter cannot drive the pull-down, so VREF stays on its 2 pF within about 1% of its value. A review helper's runs with dips of 50 us, 500 us and 5 ms at ss, -40 C, 1.0 V and at tt recovered to within 0.2% 100 us after VDD returned.

| Row at schematic level | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VREF | 0.2198 V | 0.2078 V | 0.2303 V | at least 0.1 V |
| supply current, greatest of -40, 27 and 85 C | 248 nA | 212 nA | 380 nA | at most 500 nA |
| box TC | 27.1 ppm/C | 30.5 ppm/C | 31.6 ppm/C | at most 150 ppm/C |
| line regulation | 0.56 mV/V | 0.33 mV/V | 0.96 mV/V | at most 15 mV/V |
| minimum VDD, the supply bench's first crossing | 0.618 V | 0.599 V | 0.585 V | at most 1.0 V |
| supply current with EN low, greatest of -40, 27 and 85 C | 0.0086 nA | 0.0055 nA | 0.011 nA | stretch leakage row, 1 nA |
| supply current with EN low, settled after the block was on | 0.0017 nA | 0.000012 nA | 0.011 nA | our disable row, 10 nA |
| VREF 10 us after EN falls | 0.0015 mV | 0.0001 mV | 0.0006 mV | our disable row, 10 mV |

## The bias law

| Bias current | ss_cold (ss, -40 C, R high) | ff_hot (ff, 85 C, R low) | ratio |
|---|---|---|---|
| as ngspice gives it | 56.1 nA | 47.7 nA | 0.85 |
| with the card's coefficient applied by hand | 46.9 nA | 54.4 nA | 1.16 |

ngspice reads the xhigh_po body at one value over temperature, because the kit writes it as a voltage-dependent resistor and its model's tc1 and tc2 are not applied. The study checks this, and one segment read 1.0000 times its -40 C value at 85 C. The card gives tc1 = -1.47e-3 - 5e-7 rs per kelvin, about -2.5e-3 at 2 kohm/sq. The study applies it by hand by stretching the resistor's length by 1.182 at ss_cold and 0.871 at ff_hot and running the bias again. Both ratios are near one, as the plan asks of this law, while a weak-inversion beta multiplier gave about 2.1 (design review H1).

## The core node and M2's drain charge

The plan's rule of at least 1.2 pA/fF assumed that C_X is mostly M2's drain junction. In the kit's models M2's drain charge also follows its gate. With M2's gate on VREF, the buffer moves the gate with X, and the charge that M2's drain takes from X then acts as a negative capacitance of about the transcapacitance cdg. At the chosen sizes cdg is 92 fF at ss, -40 C. A plain first-order analysis shows that the loop is stable only while C_X + g_X/w_b exceeds cdg, where g_X is the conductance at X and w_b the buffer's bandwidth. The capacitor on X is there to hold that margin, and it is what drops the current over C_X to 0.43 pA/fF. Start-up meets its budget in every case, so we record this as a miss of the sizing rule, not of start-up.

We made three attempts at meeting the rule. They ran on exploratory netlists written by hand, outside the repository and not committed, with the same kit models and an ngspice runner of the project.

1. M1 as eight 1/0.5 units and M2 as 72/6.67 um at an L ratio of 0.6, with no capacitor on X. The core carried 88 pA at ss, -40 C over 45 fF, 1.9 pA/fF, and met the rule. M2's cdg was 157 fF. The return ratio crossed one at 114 kHz with a phase margin of -69 degrees, and VREF swung between 0.16 V and 0.32 V for the whole 300 us run at ss_cold.
2. The same core with 150 fF to 350 fF of capacitor on X. The loop became stable, with margins of 128 to 151 degrees, but the rule fell to about 0.3 pA/fF, and start-up at ss_cold took 63 us to 122 us. Less capacitor rang, more settled slowly.
3. M2 split into a series stack of two or three units, so that the unit on X takes a smaller share of the channel charge. Start-up at ss_cold grew to 113 us to 300 us, because the stack's inner nodes settle slowly at these currents, and we dropped it.

Widening both devices does not help, because the current, the junction and cdg all scale together. The ratio improves only with shorter devices, and M1's length is held by the sigma budget and its width by the supply-current budget. We moved the L ratio to 0.75, which shortens M2 and lowers cdg, and shortened M1 to six units. With the capacitor that keeps the margin, this met every start-up case with 20 us of margin. We see no size inside this pair and these budgets that meets the rule as written, and we leave it as a stated miss.

## Mismatch

| Corner | sigma/mean, 40 samples | core share | buffer share | shares in quadrature |
|---|---|---|---|---|
| ss_cold | 1.40% | 1.34% | 0.59% | 1.46% |
| tt | 1.28% | 1.24% | 0.56% | 1.36% |

The core share comes from 40 samples of lvref_core alone with M2 as a diode, and the buffer share from 40 samples of the buffer's offset with its input held at VREF, divided by 1 + T and by VREF. The native input pair was the largest part of the offset. Quadrupling it took the offset sigma from 5.1 mV to 3.0 mV in an exploratory run. The estimate from 40 samples moves by about 11%, and an earlier study run on uncommitted code, with the same core but an lvt header and clamps on the p-side lines, gave 1.62%. The budget has that margin in mind, and the specification's row is 2%.

## Power-down and low supply

With EN low the inverter turns both headers off and pulls VDDA, VREF and X to VSS. Clamps hold the tail, the mirror gate, NBIAS, PBIAS, PCASCODE, the sense device's drain and the kick node at VSS. The native input pair, the native mirror cascode and the native follower still conduct at zero gate voltage, which ties the fold nodes, the mirror's drain and the resistor's top to clamped nodes. A review of an earlier commit found PCASCODE unclamped, at -0.31 V 11 us after EN fell at ss_cold, and the clamp went back in. In the disable bench at ss_cold PCASCODE now reads -8 uV at that time.

An lvt header for VDDA leaked 5.9 nA with EN low at ff_hot in a study run on uncommitted code, so the header is a pfet_01v8 of 10/0.5, which leaks 0.011 nA.

Below about 0.85 V of VDD the pfet_01v8 header does not turn fully on and VDDA stays low. The bias then sits in deep subthreshold with its follower pulling PBIAS to VSS, the p-side conducts a little more than the mirror below it, and VREF rises to 0.34 V to 0.39 V before it comes back to its value. The supply bench takes the first VDD at which VREF reaches 95% of its final value, and it reads 0.585 V to 0.618 V, on the way up to that peak. The study also reports the VDD above which VREF stays within 5% of its final value, 0.871 V to 0.965 V. Both are inside the 1.0 V row, but the first figure does not describe the block, the second leaves only 35 mV at ff_hot, and the peak is a brown-out fault of its own. The supply bench of the signed-off cell now prints both. vmin stays the first crossing, as the specification defines it, and vmin_band, the second figure, has a row of our own at 1.0 V beside it. The bench also prints the peak of VREF.

## Second methods

| Corner | bias current, ngspice | bias current by hand | return ratio at DC, Tian | gm2/(gms1 + gds2) by hand |
|---|---|---|---|---|
| tt | 47.99 nA | 47.99 nA | 1.147 | 1.148 |
| ss_cold | 56.10 nA | 56.10 nA | 1.067 | 1.067 |
| ff_hot | 47.72 nA | 47.72 nA | 1.293 | 1.294 |

The hand bias current is V(SENSE) over the resistor's length times the sheet resistance of its corner over its effective width, as the card defines them, without its heads. The hand return ratio takes gm2 and gds2 of the four M2 units and gms1 of M1's stack, solved unit by unit from each unit's gm, gmbs and gds at the operating point. Tian's method reads the buffer's gain as well, which is 0.998, so the two agree to 0.1%. tests/test_startup_study.py repeats both at tt on every CI run, within 5% for the bias and as a range for the return ratio.

## Open items

Nothing of the buffered gate is laid out or extracted yet. The start-up rows and missing:startup_mismatch stay in signoff/pending until the layout issue meets them after extraction. The resistor is one 800 um segment in the schematic. With eight segments in series the supply sweep at ss_cold stopped with overflow errors in the resistor's voltage coefficient at the floating inner nodes, so a serpentine in layout will need its inner nodes checked in the same sweep.
