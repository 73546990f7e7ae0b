# skylayout primitives

## The design

skylayout draws every transistor through the kit's own generator with its guard ring turned off (`guard 0`) and then adds the rings, dummies and wiring itself. This release holds two primitives. `skylayout.ring` draws a closed substrate tap ring or an n-well ring around a set of shapes. `skylayout.pair` draws a matched pair of two devices split into units, with a dummy at each row end, a dummy row below and above the array and one ring around all of it. lvref is the first block built on them. Its core rows come from `skylayout.pair.place_rows`, the same row builder that the pair uses, because its M1 stack and M2 diodes are not a source-coupled pair.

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
| `make views` | builds the netlists and layouts of lvref and of the three test instances under build/ |
| `make check-layout` | runs the layout check on every built GDS |
| `signoff run signoff/primitives.toml` | DRC, LVS, extraction, the offset rows and the three faults of the test instances |
| `.venv/bin/python generators/render_layout.py GDS PNG` | a picture of a GDS in the kit's KLayout colours |

`make signoff` runs `make check-layout` first and then both sign-off configurations.

## The layout check

`python -m skylayout.check FILE.gds ...` reads each GDS with KLayout and prints one line for each finding. It exits with 0 when every file passes, 1 on a finding, and 2 when a file is missing, is not GDS or cannot be read. A crash exits with 3.

| Finding | When |
|---|---|
| guard ring missing | a transistor lies inside no closed tap ring, or an array has no closed ring around all its units that holds no other transistor. A ring with a gap is no ring. |
| dummy row missing | an array has fewer than three rows, its lowest or highest row holds an active unit, is shorter than its neighbour or leaves a unit of its neighbour without a dummy beside it, or a row does not end in a dummy at both sides |

The check finds arrays by the instance names that `place_rows` gives, `NAME__aN`, `NAME__bN` and `NAME__dummyN`, which Magic writes into the GDS. It does not check everything a reader might expect. It counts only transistors as devices, so a layout of resistors or capacitors alone is refused. It compares whole instance boxes, so two gates that touch merge into one. A row of active units is checked only at its ends, not for gaps inside. Any closed ring on the tap layer counts, and the whole-cell rule accepts a separate ring around each device. It does not compare the contacts of matched units, which stays open as missing:unit_contacts.

## Test instances

| Instance | Device | W/L per unit (um) | Units a side | Arrangement | Area |
|---|---|---|---|---|---|
| pair_interdigitated | nfet_01v8 | 4.0/1.0 | 4 | interdigitated, ABBA | 638.65 um2 |
| pair_centroid | nfet_01v8 | 4.0/1.0 | 4 | centroid, ABBA over BAAB | 586.01 um2 |
| pair_pfet | pfet_01v8 | 4.0/1.0 | 4 | centroid, ABBA over BAAB, in an n-well ring | 677.48 um2 |

The sizes live in params/primitives.toml. pair_pfet has no bench. It is there so that DRC, LVS and the layout check see an n-well ring.

![pair_interdigitated](pair_interdigitated.png)

![pair_centroid](pair_centroid.png)

Both pictures were made from the built GDS with `.venv/bin/python generators/render_layout.py build/gds/pair_interdigitated.gds doc/pair_interdigitated.png build/gds/pair_centroid.gds doc/pair_centroid.png`.

## Offset

Each bench ties both sides as diodes, feeds each side 40 uA (10 uA a unit, which the instance is sized for) and prints the magnitude of the gate-voltage difference on the extracted netlist with wire resistance. The figures come from `signoff run signoff/primitives.toml` on the layouts of this change.

| Instance | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| pair_interdigitated | 0.00850 mV | 0.00851 mV | 0.00850 mV | at most 0.5 mV |
| pair_centroid | 0.0000090 mV | 0.0000084 mV | 0.0000098 mV | at most 0.5 mV |

We compared the interdigitated figure with a hand calculation of the IR drop in the source bus. The bus is 0.4 um of metal2 at 0.125 ohm per square, and the unit pitch is 2.18 um, so one pitch is 0.68 ohm. All eight units feed the bus towards the trunk at the right. In the row ABBAABBA the B units sit on average one pitch farther from the trunk than the A units, which puts their mean source 10 uA times 0.68 ohm, or 6.8 uV, higher. The body stays on ground, so the gate has to rise by n times that, and a one-off ngspice operating point of one unit at 10 uA and tt gave n = 1 + gmbs/gm = 1.23. The hand figure is 8.4 uV against 8.50 uV from the sign-off run. Solving the extracted source network alone with 10 uA into each unit gave 6.82 uV before the factor n, so the remaining 1% lies in the devices. In the centroid pair both rows carry the same letters mirrored, and the same sum gives zero. The sign-off figure of a few nanovolts is the simulator's residue.

The wire resistance comes from one extraction for all three corners, so the figure barely moves between them.

## Faults

| Fault | What the patch does | Caught in the sign-off run by |
|---|---|---|
| ring_spacing_cut | draws the ring 0.1 um from the devices | DRC, difftap.3 on pair_centroid |
| ring_removed | returns the ring's outline without drawing it | `make check-layout`, guard ring missing |
| dummy_row_removed | leaves out the dummy row below every array | `make check-layout`, dummy row missing |

The patches are in tests/faults/, and signoff applies each one to a copy of the project.
