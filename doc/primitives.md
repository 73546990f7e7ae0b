# skylayout primitives

## The design

skylayout draws every transistor, resistor and capacitor through the kit's own generator with its guard ring turned off and then adds the rings, dummies and wiring itself. This release holds five primitives.

| Module | Draws |
|---|---|
| `skylayout.ring` | a closed substrate tap ring or an n-well ring around a set of shapes |
| `skylayout.pair` | a matched pair of two devices split into units, with a dummy at each row end, a dummy row below and above the array and one ring around all of it |
| `skylayout.mirror` | a 1:N current mirror of unit transistors, in the pair's rows and with its dummies and ring |
| `skylayout.resistor` | two matched halves of res_xhigh_po units, interleaved along the row, joined in series or parallel, with a dummy at each row end |
| `skylayout.capacitor` | two matched halves of cap_mim_m3_1 units in common centroid, with a ring of dummy units around them |

lvref is the first block built on them. Its four cells, the core, the buffer, the bias and the power-down, are drawn from these primitives by the modules in generators/lvref_cells/, and `.venv/bin/python generators/lvref_cell_layout.py params/lvref_buffered.toml CELL OUT.gds` draws one of them alone.

The library installs as a package. `.ci/run` does this in `.venv` with

```
.venv/bin/pip install --no-build-isolation --no-deps -e .
```

## Drawing a pair

A pair is drawn into a Magic script, which Magic then runs in batch with the kit's magicrc.

```python
from pathlib import Path

from skylayout import magic
from skylayout.devices import Unit
from skylayout.pair import pair

script = magic.Script("my_pair")
drawn = pair(script, "pair", Unit("nfet_01v8", 4.0, 1.0), 4, arrangement="centroid", rows=2)
script.add("writeall force")
script.write(gds_path=Path("my_pair.gds").resolve())
magic.run(script, Path("layout").resolve(), "my_pair")
```

`magic.run` deletes every .mag file in its folder before Magic starts, because Magic's `load` reads a cell it finds on disk and the script would only paint onto it, so shapes that a change removed would stay.

| Argument | Meaning |
|---|---|
| name | prefix of every unit's instance name, which the layout check reads back |
| unit | kit device, W and L of one unit in um |
| units | units on each side |
| arrangement | `interdigitated` (one row) or `centroid` (two or more rows) |
| rows | rows of a common-centroid pair |
| order | `ABBA` (the default) or `ABAB` |
| body | name of the ring's port, B unless given |

| Arrangement | Rows for four units a side, lowest first |
|---|---|
| interdigitated, ABBA | ABBAABBA |
| interdigitated, ABAB | ABABABAB |
| centroid, two rows | ABBA, BAAB |

The call refuses an arrangement whose two centroids would lie more than 0.01 um apart, such as an odd count on both sides of an ABBA row. An ABAB row is placed as asked and is not held to a common centroid.

| Port | Layer | Net |
|---|---|---|
| DA, DB | metal3 trunk | drains of side A and side B |
| GA, GB | metal3 trunk | gates of side A and side B |
| S | metal3 trunk | common source |
| B | metal1, on the ring | body, the ring itself |

Each unit's left strip is its source and its right strip its drain, so every unit conducts in the same direction. The source and drain buses run on metal2 across the strips, which needs a unit W of at least 1.8 um. The trunks stand right of the array inside the ring. Dummies have gate, source and drain joined on metal1 and are strapped to the ring.

## Drawing a mirror

```python
from skylayout.mirror import mirror

script = magic.Script("my_mirror")
drawn = mirror(script, "mirror", Unit("nfet_01v8", 4.0, 1.0), 2, 4, arrangement="centroid", rows=2)
```

The call takes the unit, the number of input units and the ratio, so this draws two diode-connected input units and eight output units. The input units are side A and the output units side B of the pair's row patterns, and the rows for this call are BBABB over BBABB. The arrangement, rows, order and body arguments mean what they mean for a pair. A mirror has one output, and every gate sits on its unit's lower pad, joined to the input.

| Port | Layer | Net |
|---|---|---|
| IN | metal3 trunk | input, the drains and all gates of the input units |
| OUT | metal3 trunk | drains of the output units |
| S | metal3 trunk | common source |
| B | metal1, on the ring | body, the ring itself |

## Drawing a resistor array

```python
from skylayout.resistor import resistor_array

script = magic.Script("my_resistors")
drawn = resistor_array(script, "res", "res_xhigh_po_0p35", 10.0, 4, connection="series", rows=1)
```

This draws two halves of four res_xhigh_po_0p35 bars of l 10 um each in one row, ABBAABBA with a dummy bar at each end, so that a gradient along the row acts on both halves alike. With more rows, every second row swaps A and B. The call takes any of the five xhigh_po widths, l from 0.5 um on a 0.01 um grid, and `series` or `parallel`. In series, each half runs from its P port through its units in netlist order to its N port. Every unit end has one via1 onto its own half's metal2 track, and a strap that crosses the other half's bars runs at a height where those bars have no via. Both ends of each dummy are tied to the ring.

| Port | Layer | Net |
|---|---|---|
| PA, PB | metal2, at the array's left | first end of half A and half B |
| NA, NB | metal2, at the array's right | last end of half A and half B |
| SUB | metal1, on the ring | the ring, the dummies and the resistors' substrate terminal |

## Drawing a capacitor array

```python
from skylayout.capacitor import capacitor_array

script = magic.Script("my_capacitors")
drawn = capacitor_array(script, "mim", 5.0, 5.0, 4, rows=2)
```

This draws two halves of four cap_mim_m3_1 units of 5 by 5 um each, in rows ABBA over BAAB, with a dummy row below and above and a dummy at each row end. The call needs an even row count, because half B is wired as the mirror image of half A across the middle of the array, and top plates of l 4.77 um or more, which hold two bus vias. Each top plate reaches its half's metal5 bus over its row through one via4. Each bottom plate reaches its half's metal3 bus in the channel beside its row through one metal4 stub of the same size and one via3. Both plates of every dummy are joined and tied to the ring.

| Port | Layer | Net |
|---|---|---|
| PA, PB | metal4 trunk | top plates of half A and half B |
| NA, NB | metal4 trunk | bottom plates of half A and half B |
| SUB | metal1, on the ring | the ring and the dummies |

## Single resistors, single capacitors and two-finger units

A block often needs one long resistor or one capacitor rather than a matched pair. `skylayout.resistor.serpentine(script, name, device, l, segments, rows=1)` draws one resistor of `segments` xhigh_po bars of l um each, joined in series from P to N with rows running left to right and back, a dummy bar at each row end and its own substrate ring. The bias resistor of lvref, 950 um, is 38 bars of 25 um in two rows. `skylayout.capacitor.capacitor(script, name, w, l)` draws one cap_mim_m3_1 inside a ring of eight dummies of its size and a substrate ring, with P on the top plate and N on the bottom plate. Both draw their port labels only when `label=True`, so that a cell that places them names its own nets.

A `Unit` may have two fingers, `Unit("nfet_01v8_lvt", 17.85, 4.0, fingers=2)`, where w is the device's whole width. The kit draws the two fingers around one shared middle strip, which the library treats as the drain, and `place` joins the two gates on metal1. lvref's M2 units are drawn this way.

## Drawing a ring

```python
from skylayout.devices import Unit, place
from skylayout.ring import substrate_ring, well_ring

script = magic.Script("my_ring")
nfet = place(script, "MN", Unit("nfet_01v8", 2.0, 0.5), 0.0, 0.0)
pfet = place(script, "MP", Unit("pfet_01v8", 2.0, 0.5), 0.0, 10.0)
substrate_ring(script, [nfet.box], name="VSS", index=1)
well_ring(script, [pfet.box], name="VDD", index=2)
```

Both calls draw one closed ring of 0.57 um tap, 1.0 um clear of the given shapes, with local interconnect and metal1 over all of it. The port sits on the middle of the ring's left side. `well_ring` also draws the n-well over the shapes and the ring. An array taller than the kit's 15 um latch-up distance (LU.2) needs taps inside the ring as well. `skylayout.pair.band_taps` draws a tap strip in each band between two active rows and ties it to the ring on metal1. The strips stop short of the ring, so that the ring keeps one hole around the whole array. lvref's core uses one such strip.

## Building and checking

| Command | What it does |
|---|---|
| `make views` | builds the netlists and layouts of lvref and of the six test instances under build/ |
| `make check-layout` | runs the layout check on every built GDS |
| `signoff run signoff/primitives.toml` | DRC, LVS, extraction, the offset and ratio rows and the three faults of the test instances |
| `.venv/bin/python generators/render_layout.py GDS PNG` | a picture of a GDS in the kit's KLayout colours |

`make signoff` runs `make check-layout` first and then both sign-off configurations.

## The layout check

`python -m skylayout.check FILE.gds ...` reads each GDS with KLayout and prints one line for each finding. It exits with 0 when every file passes, 1 on a finding, and 2 when a file is missing, is not GDS or cannot be read. A crash exits with 3.

| Finding | When |
|---|---|
| guard ring missing | a device lies inside no closed tap ring, or an array has no closed ring around all its units that holds no other device. A ring with a gap is no ring. |
| dummy row missing | a row does not end in a dummy at both sides, or a transistor or capacitor array has fewer than three rows, its lowest or highest row holds an active unit, is shorter than its neighbour or leaves a unit of its neighbour without a dummy beside it, or the active units of an array do not each hold one device of one kind |
| unit contacts differ | an active unit of an array holds another number of cuts on one cut layer than the other units drawn from the same kit cell |

The check counts three kinds of device. A transistor is poly over diffusion, a resistor is poly under the poly-resistor marker, and a MiM capacitor is its capm plate. A resistor array needs only the dummy at each row end, as the design asks, while transistor and capacitor arrays also need their dummy rows.

The check finds arrays by the instance names that `place_rows` gives, `NAME__aN`, `NAME__bN` and `NAME__dummyN`, which Magic writes into the GDS.

For the contact comparison we group the active units of each array by the kit cell they are instances of, so that M1 and M2 in lvref's core are only compared among themselves. For each unit the check counts the cut shapes on licon, mcon, via1, via2, via3 and via4 whose centre lies inside the unit's instance box, taken flat over every level of the hierarchy. That takes in the kit's own contacts as well as the vias that our routing draws onto the unit. A unit off the most common count of its group is named with its count and the count of the others. Where a group has no most common count, as with two units that differ, the finding names every unit of the group with its count. Dummies are not compared.

lvref_core keeps the vias of the block's own wiring, the ends of the M1 stack and the join of the GATE bars, outside its units' boxes, so that every M1 unit and every M2 unit holds the same cuts.

Each patch tests/faults/unit_*.patch takes one via or contact off one active unit, one patch for lvref's core and one for each test instance below. tests/test_unit_contacts.py applies each to a copy of the project, builds the affected layout and expects one finding that names the patched unit.

The check does not cover everything a reader might expect. It knows no other kind of device, so a layout of diodes alone is refused. It compares whole instance boxes, so two gates that touch merge into one. A row of active units is checked only at its ends, not for gaps inside. Any closed ring on the tap layer counts, and the whole-cell rule accepts a separate ring around each device. The contact comparison counts cuts and does not compare their positions, so a via moved to another terminal of the same unit passes, and so does a missing via that an extra one on the same layer elsewhere in the unit makes up for. Cuts whose centre lies outside the unit's box are not counted, which leaves out the vias on the buses and trunks beside the array, and a unit alone in its group, such as the one active unit of a single MiM capacitor, has nothing to be compared with. A missing cut that all units of a group share is not seen either.

## Test instances

| Instance | Device | W/L per unit (um) | Units a side | Arrangement | Area |
|---|---|---|---|---|---|
| pair_interdigitated | nfet_01v8 | 4.0/1.0 | 4 | interdigitated, ABBA | 638.65 um2 |
| pair_centroid | nfet_01v8 | 4.0/1.0 | 4 | centroid, ABBA over BAAB | 586.01 um2 |
| pair_pfet | pfet_01v8 | 4.0/1.0 | 4 | centroid, ABBA over BAAB, in an n-well ring | 677.48 um2 |
| mirror | nfet_01v8 | 4.0/1.0 | 2 in, 8 out | centroid, BBABB over BBABB | 602.77 um2 |
| res_array | res_xhigh_po_0p35 | 0.35/10 | 4 in series | ABBAABBA | 293.79 um2 |
| mim_array | cap_mim_m3_1 | 5/5 | 4 | centroid, ABBA over BAAB | 1968.3 um2 |

The sizes live in params/primitives.toml, and the areas come from `signoff run signoff/primitives.toml`. pair_pfet has no bench. It is there so that DRC, LVS and the layout check see an n-well ring.

![pair_interdigitated](pair_interdigitated.png)

![pair_centroid](pair_centroid.png)

![mirror](mirror.png)

![res_array](res_array.png)

![mim_array](mim_array.png)

The pictures were made from the built GDS with `.venv/bin/python generators/render_layout.py build/gds/pair_interdigitated.gds doc/pair_interdigitated.png build/gds/pair_centroid.gds doc/pair_centroid.png` and, for the last three, `.venv/bin/python generators/render_layout.py build/gds/mirror.gds doc/mirror.png build/gds/res_array.gds doc/res_array.png build/gds/mim_array.gds doc/mim_array.png`.

## Offset

Each bench ties both sides as diodes, feeds each side 40 uA (10 uA a unit, which the instance is sized for) and prints the magnitude of the gate-voltage difference on the extracted netlist with wire resistance. The figures come from `signoff run signoff/primitives.toml` on the layouts of this change.

| Instance | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| pair_interdigitated | 0.00850 mV | 0.00851 mV | 0.00850 mV | at most 0.5 mV |
| pair_centroid | 0.0000090 mV | 0.0000084 mV | 0.0000098 mV | at most 0.5 mV |

We compared the interdigitated figure with a hand calculation of the IR drop in the source bus. The bus is 0.4 um of metal2 at 0.125 ohm per square, and the unit pitch is 2.18 um, so one pitch is 0.68 ohm. All eight units feed the bus towards the trunk at the right. In the row ABBAABBA the B units sit on average one pitch farther from the trunk than the A units, which puts their mean source 10 uA times 0.68 ohm, or 6.8 uV, higher. The body stays on ground, so the gate has to rise by n times that, and a one-off ngspice operating point of one unit at 10 uA and tt gave n = 1 + gmbs/gm = 1.23. The hand figure is 8.4 uV against 8.50 uV from the sign-off run. Solving the extracted source network alone with 10 uA into each unit gave 6.82 uV before the factor n, so the remaining 1% lies in the devices. In the centroid pair both rows carry the same letters mirrored, and the same sum gives zero. The sign-off figure of a few nanovolts is the simulator's residue.

The wire resistance comes from one extraction for all three corners, so the figure barely moves between them.

## Ratios

Each of the three benches runs on the extracted netlist with wire resistance, and its figure is the magnitude of a relative error in percent. The mirror bench feeds 20 uA into IN, which is 10 uA a unit as for the pair, and holds OUT at the voltage of IN through an ammeter. It compares the output current with four times the input current. The resistor bench puts 0.5 V across each half and compares the two resistances with their mean. The capacitor bench drives one bottom plate at a time with 1 V at 1 MHz while every other port sits at AC ground, so each figure is the whole capacitance on that bottom plate with its wiring and plate parasitics. The figures come from `signoff run signoff/primitives.toml` on the layouts of this change.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| mirror.ratio_error_pct | 0.0119 % | 0.0138 % | 0.0107 % | at most 1 % |
| res_array.ratio_error_pct | 3.1e-7 % | 2.7e-7 % | 3.7e-7 % | at most 0.5 % |
| mim_array.ratio_error_pct | 0.0073 % | 0.0063 % | 0.0081 % | at most 0.5 % |

We compared each kind of figure once with a hand calculation at tt, from `signoff sim signoff/primitives.toml NAME --corner tt` with and without `--schematic`.

| Figure | Hand calculation | Schematic | Extracted |
|---|---|---|---|
| mirror output over input | 4, the drawn ratio | 80.000 uA over 20 uA | 80.01 uA over 20 uA |
| res_array, one half | 294.1 kOhm | 294.16 kOhm | 294.32 kOhm |
| mim_array, one half | 212.2 fF | 212.18 fF | 250.88 fF |

The resistor figure comes from the kit's model as signoff simulates it, 2000 ohm per square on the bar's effective size. A bar of l 10 um and w 0.35 um is 9.94 um long and 0.271 um wide once the model's length and width offsets and its current-crowding term are taken off, which gives 73.31 kOhm of body. Each contact head adds 188.2 / (0.271 + 1.41) = 112 ohm, so a unit is 73.53 kOhm and four in series make 294.1 kOhm. The extracted half adds 0.16 kOhm of metal and vias.

The capacitor model in the same model set takes only area, 2.0 fF per um2 on a plate widened by 0.15 um, which is how it counts the perimeter. A 5 by 5 um unit is 2.0 x 5.15 x 5.15 = 53.05 fF, of which 3.05 fF is the perimeter's share (about 0.15 fF per um of edge), and four units make 212.2 fF. The extracted half adds 38.7 fF, mostly its metal3 buses and bottom plates over the substrate, and the same for both halves.

Each hand figure lies within 0.1 % of the schematic figure, so a unit of twice or half the size, or a mirror read the wrong way round, which would give a ratio of 1/4 in place of 4, would stand out.

## Faults

| Fault | What the patch does | Caught in the sign-off run by |
|---|---|---|
| ring_spacing_cut | draws the ring 0.1 um from the devices | DRC, difftap.3 on pair_centroid |
| ring_removed | returns the ring's outline without drawing it | `make check-layout`, guard ring missing |
| dummy_row_removed | keeps the place of the dummy row below every array but draws none of its units | `make check-layout`, dummy row missing |

The patches are in tests/faults/, and signoff applies each one to a copy of the project.
