# skylayout primitives

## The design

skylayout draws every transistor, resistor and capacitor through the kit's own generator with its guard ring turned off and then adds the rings, dummies and wiring itself. It has two layers. The array calls draw a whole matched primitive, with its rows, dummies, wiring, ring and port labels. The row-level calls below them place rows of units, route them, ring them and tie their dummies, and a block with wiring of its own draws its cells from those.

| Module | Draws |
|---|---|
| `skylayout.pair` | a matched pair of two devices split into units, with a dummy at each row end, a dummy row below and above the array and one ring around all of it |
| `skylayout.mirror` | a 1:N current mirror of unit transistors, in the pair's rows and with its dummies and ring |
| `skylayout.resistor` | two matched halves of res_xhigh_po units, interleaved along the row, joined in series or parallel, with a dummy at each row end, and the single resistor `serpentine` |
| `skylayout.capacitor` | two matched halves of cap_mim_m3_1 units in common centroid, with a ring of dummy units around them, and the single capacitor `capacitor` |
| `skylayout.ring` | a closed substrate tap ring or an n-well ring around a set of shapes |
| `skylayout.arrange` | the row patterns, their centroid offset and the search for the closest rows |
| `skylayout.route` | rectangles, straps, vias and port labels |
| `skylayout.check` | the layout check of rings, dummy rows and unit contacts |

lvref is the first block built on the library. Its four cells, the core, the buffer, the bias and the power-down, live in generators/lvref_cells/. They draw their matched devices with the row-level calls `place_rows`, `route`, `surround`, `tie_dummies` and `band_taps`, the bias resistor with `serpentine` and the two capacitors with `capacitor`, and wire the rest with `skylayout.route`. They use none of the array calls, because each cell's wiring differs from the pair's. `.venv/bin/python generators/lvref_cell_layout.py params/lvref_buffered.toml CELL OUT.gds` draws one of them alone. lvref's roles, and the reader of its parameter file, live beside those generators in generators/lvref_parameters.py, and skylayout/params.py holds only the kit's device tables and the readers of the primitives' test instances.

## Set-up

The library installs as a package. `.ci/run` does this in `.venv` with

```
.venv/bin/pip install --no-build-isolation --no-deps -e .
```

Drawing needs Magic on the PATH and the SKY130 kit. The library finds the kit's magicrc through `PDK_ROOT` and `PDK` (sky130A unless set), and the pictures find the kit's KLayout colours the same way. The layout check needs only the klayout module, which `.venv` holds. The sign-off needs `signoff`, netgen, KLayout and ngspice.

## A worked example

This example draws a cell of our own from two primitives, an nfet pair and the 1:2 mirror that sinks its tail current, and signs it off. `make views` builds it on every CI run as the test instance tail_pair, and signoff/primitives.toml judges it with the other test instances, so every file quoted here is the one that runs.

### The script

<!-- quote examples/tail_pair/tail_pair.py -->
```python
"""An nfet pair on the 1:2 mirror that sinks its tail current, drawn as one cell."""

import sys
from pathlib import Path

from skylayout import magic
from skylayout.devices import Unit
from skylayout.mirror import mirror
from skylayout.pair import pair
from skylayout.ring import CLEARANCE, WIDTH
from skylayout.route import hstrap, via3

UNIT = Unit("nfet_01v8", 4.0, 1.0)


def main(gds):
    script = magic.Script("tail_pair")

    # input pair, with the tail and the body left unlabelled
    inputs = pair(script, "pair", UNIT, 2, nets={"S": None, "B": None})

    # tail mirror one micrometre right of the pair's ring
    x = inputs.ring.outer.x1 + 1.0 + CLEARANCE + WIDTH
    tail = mirror(script, "tail", UNIT, 2, 2, x=x, nets={"IN": "BIAS", "OUT": None, "S": "VSS"})

    # tail node on fourth metal
    source, drain = inputs.ports["S"], tail.ports["OUT"]
    via3(script, source.cx, source.cy)
    via3(script, drain.cx, source.cy)
    hstrap(script, "metal4", source.cx, drain.cx, source.cy)

    script.add("writeall force")
    script.write(gds_path=Path(gds).resolve())
    magic.run(script, Path("build/layout/tail_pair").resolve(), "tail_pair")


if __name__ == "__main__":
    main(sys.argv[1])
```

The name given to `magic.Script` becomes the top cell of the GDS, and LVS matches that cell by name, so it has to equal the cell's name in the netlist and in the sign-off configuration. The file name of the script does not matter. `magic.run` deletes every .mag file in the folder that it is given before Magic starts, because Magic's `load` reads a cell that it finds on disk and the script would only paint onto it. Give each cell a folder of its own under build/.

Both primitives take x and y, so the mirror stands to the right of the pair's ring. The `nets` argument renames port labels, and a port mapped to None keeps no label. The pair's common source and the mirror's output become one net through the strap on metal4, which crosses nothing else on that layer, so only one of them could be labelled, and we label neither. The pair's ring is left unlabelled too, since both rings tap the same substrate and LVS sees them as one net, B. Ports are numbered on from the last port of the script, so the mirror's follow the pair's.

Run it from the project's root with `.venv/bin/python examples/tail_pair/tail_pair.py build/gds/tail_pair.gds`.

![tail_pair](tail_pair.png)

### The netlist

We write the netlist by hand. The dummies are not in it, because LVS drops a device whose terminals are all on one net, as they are for every dummy that the library ties to its ring.

<!-- quote examples/tail_pair/tail_pair.spice -->
```
* tail_pair: an nfet pair on the 1:2 mirror that sinks its tail current
.subckt tail_pair DA DB GA GB BIAS VSS B
XA1 DA GA TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XA2 DA GA TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XB1 DB GB TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XB2 DB GB TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XIN1 BIAS BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XIN2 BIAS BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT1 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT2 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT3 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT4 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
.ends tail_pair
```

### The layout check

```
.venv/bin/python -m skylayout.check build/gds/tail_pair.gds
```

It prints `layout check PASS build/gds/tail_pair.gds: tail_pair, 36 devices, 2 arrays`. The section "The layout check" below says what it looks at.

### A sign-off configuration

A project of our own needs no locked limits to start with. This configuration holds the three corners that signoff asks for at least, the cell and one row with a limit of our own. `signoff run examples/tail_pair/signoff.toml`, run from the project's root after the script, ended in SIGNOFF PASS once, with DRC, LVS, extraction and the row. In this project the same cell, bench and row are part of signoff/primitives.toml instead, which runs on every CI run.

<!-- quote examples/tail_pair/signoff.toml -->
```toml
# Sign-off of one cell drawn with skylayout, with limits of its own
name = "tail_pair"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "low"

[library]
cells = ["tail_pair"]
layout = "build/gds/{cell}.gds"
schematic = "examples/tail_pair/{cell}.spice"
parasitics = "rc"

[[cell]]
name = "tail_pair"
ports = "DA DB GA GB BIAS VSS B"

[[bench]]
name = "tail_pair"
deck = "examples/tail_pair/tail_pair.sp"

[[spec]]
name = "tail_pair_balance"
figure = "tail_pair.balance_error_pct"
max = 0.5
unit = "%"
about = "drain currents of the two sides at equal gate voltages"
```

### A bench

A bench is an ngspice deck whose first line is its title and whose control block prints the figures by name. signoff puts its own header with the corner's models and `vdd` in front of it and swaps in the extracted netlist of the cell. This one holds both gates at one voltage and compares the drain currents of the two sides, which makes it a template for any ratio figure. For an offset figure, tie each side as a diode, feed both sides the same current and print the gate-voltage difference, as benches/primitives/pair_centroid.sp does.

<!-- quote examples/tail_pair/tail_pair.sp -->
```
tail_pair balance of the two sides at equal gate voltages
xdut da db g g bias 0 0 tail_pair
vdd vdd 0 {vdd}

* bias current, 10 uA per input unit of W 4 um L 1 um, which the 1:2 mirror doubles into the tail
.param ibias=20u
ibias vdd bias {ibias}

* both gates at one voltage and both drains on vdd through ammeters
vg g 0 {0.8 * vdd}
vda vdd da 0
vdb vdd db 0

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let ia_ua = i(vda) * 1e6
let ib_ua = i(vdb) * 1e6
let balance_error_pct = abs(i(vda) / i(vdb) - 1) * 100
print ia_ua ib_ua balance_error_pct
.endc
.end
```

`signoff sim examples/tail_pair/signoff.toml tail_pair --corner tt` prints what the bench prints, and `--schematic` runs it on the hand netlist.

## Drawing a pair

```python
from skylayout.pair import pair

drawn = pair(script, "pair", Unit("nfet_01v8", 4.0, 1.0), 4, arrangement="centroid", rows=2)
```

| Argument | Default | Meaning |
|---|---|---|
| name | | prefix of every unit's instance name, which the layout check reads back, and the name that a refusal starts with |
| unit | | kit device, W and L of one unit in um, W at least 1.8 um |
| units | | units on each side, 1 to 8 |
| arrangement | `"centroid"` | `"interdigitated"` (one row) or `"centroid"` (two rows or more) |
| rows | 2 | rows of a common-centroid arrangement, which must hold all units in rows of one length |
| order | `"ABBA"` | `"ABBA"` or `"ABAB"`, for an interdigitated row |
| centroid | `"exact"` | `"exact"` refuses rows whose two centroids lie more than 0.01 um apart, `"best"` draws the closest rows and says how far apart they are |
| body | `"B"` | name of the ring's port |
| x, y | 0, 0 | lower left corner of the lowest dummy row |
| nets | None | a map from port names to the names of the cell's nets, None for a port without a label |

| Arrangement | Rows for four units a side, lowest first |
|---|---|
| interdigitated, ABBA | ABBAABBA |
| interdigitated, ABAB | ABABABAB |
| centroid, two rows | ABBA, BAAB |

An ABAB row is drawn as asked and is not held to a common centroid, and the call warns with its offset.

| Port | Layer | Net |
|---|---|---|
| DA, DB | metal3 trunk | drains of side A and side B |
| GA, GB | metal3 trunk | gates of side A and side B |
| S | metal3 trunk | common source |
| B | metal1, on the ring | body, the ring itself |

Each unit's left strip is its source and its right strip its drain, so every unit conducts in the same direction. The source and drain buses run on metal2 across the strips, which needs a unit W of at least 1.8 um. The trunks stand right of the array inside the ring. Dummies have gate, source and drain joined on metal1 and are strapped to the ring.

The call returns a `Pair`. Its `ports` map each port name to the rectangle of its label, or of its trunk where the port has no label, in um. Its `array` holds the placed units by row, with `array.pattern` the rows of side letters and `array.outline` the box around all units, and its `ring` holds the ring's `inner` and `outer` rectangles. `offset` is the distance between the two sides' centroids in um, the larger of its horizontal and vertical parts.

## Drawing a mirror

```python
from skylayout.mirror import mirror

drawn = mirror(script, "mirror", Unit("nfet_01v8", 4.0, 1.0), 2, 4, arrangement="centroid", rows=2)
```

The call takes the unit, the number of input units, 1 or 2, and the ratio, 1 to 8, so this draws two diode-connected input units and eight output units. The input units are side A and the output units side B, and the rows for this call are BBABB over BBABB. The arrangement, rows, order, centroid, body, x, y and nets arguments mean what they mean for a pair, with the same defaults. A mirror has one output, and every gate sits on its unit's lower pad, joined to the input. The call returns a `Mirror` with the same `ports`, `array`, `ring` and `offset` as a pair, and its `ratio`.

| Port | Layer | Net |
|---|---|---|
| IN | metal3 trunk | input, the drains and all gates of the input units |
| OUT | metal3 trunk | drains of the output units |
| S | metal3 trunk | common source |
| B | metal1, on the ring | body, the ring itself |

## Drawing a resistor array

```python
from skylayout.resistor import resistor_array

drawn = resistor_array(script, "res", "res_xhigh_po_0p35", 10.0, 4, connection="series", rows=1)
```

This draws two halves of four res_xhigh_po_0p35 bars of l 10 um each in one row, ABBAABBA with a dummy bar at each end, so that a gradient along the row acts on both halves alike. The call takes any of the five xhigh_po widths, l from 0.5 um on a 0.01 um grid, 1 to 8 units a half, `series` (the default) or `parallel`, and a row count that divides the units a half, 1 by default. Each row holds as many units of A as of B, and with more rows every second row swaps A and B. The centroid, body (`"SUB"` by default), x, y and nets arguments mean what they mean for a pair, with x and y at the lower left corner of the lowest row's first bar.

In series, each half runs from its P port through its units in netlist order to its N port, and the rows run left to right and back by turns. Every unit end has one via1 onto its own half's metal2 track, and a strap that crosses the other half's bars runs at a height where those bars have no via. Both ends of each dummy are tied to the ring.

| Port | Layer | Net |
|---|---|---|
| PA, PB | metal2, at the array's left | first end of half A and half B |
| NA, NB | metal2, at the right after an odd row count and in parallel, at the left after an even row count in series | last end of half A and half B |
| SUB | metal1, on the ring | the ring, the dummies and the resistors' substrate terminal |

The call returns `Resistors` with `ports`, `array`, `ring` and `offset` as for a pair, and `wiring`, the strap length and via counts of each half.

## Drawing a capacitor array

```python
from skylayout.capacitor import capacitor_array

drawn = capacitor_array(script, "mim", 5.0, 5.0, 4, rows=2)
```

This draws two halves of four cap_mim_m3_1 units of 5 by 5 um each, in rows ABBA over BAAB, with a dummy row below and above and a dummy at each row end. The call needs an even row count that divides the units a half, 2 by default, because half B is wired as the mirror image of half A across the middle of the array, and top plates of l 4.77 um or more, which hold two bus vias. Each top plate reaches its half's metal5 bus over its row through one via4. Each bottom plate reaches its half's metal3 bus in the channel beside its row through one metal4 stub of the same size and one via3. Both plates of every dummy are joined and tied to the ring. The body, x, y and nets arguments mean what they mean for a pair. The call returns `Capacitors` with `ports`, `array` and `ring`, and the `wires` and `vias` of each net.

| Port | Layer | Net |
|---|---|---|
| PA, PB | metal4 trunk | top plates of half A and half B |
| NA, NB | metal4 trunk | bottom plates of half A and half B |
| SUB | metal1, on the ring | the ring and the dummies |

## Counts and common centroids

Every array call draws whole rows of one length. Two sides share a centroid in such rows whenever at least one of their counts is even, and the calls then find such rows in one row and in every row count that divides the units. Where both counts are odd, no whole rows give them one centroid. Their total is even, so any grid of whole rows has an even number of rows or of columns, and along that direction the centre of the grid falls halfway between two units. An odd number of units cannot average to such a point, since their positions add up to a whole number of pitches. The centroids then lie at least a third of a pitch apart for three units a side, a fifth for five and a seventh for seven, and two thirds of a pitch for a 1:3 mirror of one input unit. A 1:3 mirror of one input unit, a pair of three units a side and a resistor array of three units a half are such cases.

By default the call refuses them. The refusal names the cell, the counts, the rows that `centroid="best"` would draw with the distance between the centroids, and the nearest counts that do share a centroid. With `centroid="best"` the call searches every placement of the units in the asked rows, draws the one whose centroids lie closest in um, with the best interleaving on a tie, warns with an `OffsetWarning` that gives the distance, and returns it as `offset`. A count outside the range in the tables above is refused with the range.

| Call | Counts with a common centroid |
|---|---|
| pair | 2, 4, 6 and 8 units a side, in one row or in rows of one length |
| mirror | every ratio with two input units, even ratios with one input unit, in one row, and in two dimensions where the total is not prime |
| resistor array | 2, 4, 6 and 8 units a half, in one row or more |
| capacitor array | every count a half with an even row count that divides it |

Each array module has a `pattern` call with the arrangement arguments of its array call, which returns the rows, lowest first and without dummies, and draws nothing. `skylayout.arrange.offset` gives the centroid of side A less that of side B of such rows in unit pitches, with every row centred.

```pycon
>>> from skylayout import capacitor, mirror, pair, resistor
>>> from skylayout.arrange import offset
>>> pair.pattern("centroid", 4, 4, rows=2)
['ABBA', 'BAAB']
>>> mirror.pattern(2, 3)
['BABB', 'BBAB']
>>> mirror.pattern(1, 3, arrangement="interdigitated", rows=1, centroid="best")
['BABB']
>>> offset(['BABB'])
(-0.6666666666666666, 0.0)
>>> pair.pattern("interdigitated", 3, 3, centroid="best")
['ABABBA']
>>> resistor.pattern(3, centroid="best")
['ABABBA']
>>> capacitor.pattern(4, rows=2)
['ABBA', 'BAAB']
>>> mirror.pattern(1, 3)
Traceback (most recent call last):
  ...
skylayout.arrange.NoCentroid: 1 and 3 units are both odd, so no whole rows give them one centroid; centroid='best' draws AB over BB with the centroids 0.667 times the unit pitch apart
```

The three test instances below were drawn with `centroid="best"` in one row, and the pictures show them.

| Instance | Rows | Distance between the centroids |
|---|---|---|
| mirror_three, 1:3, one input unit of nfet_01v8_lvt 2.0/2.0 | BABB | 2.12 um, two thirds of a pitch |
| pair_three, three pfet_01v8 4.0/1.0 units a side | ABABBA | 0.85 um, a third of a pitch |
| res_three, three res_xhigh_po_0p35 units a half in series | ABABBA | 0.33 um, a third of a pitch |

![mirror_three](mirror_three.png)

![pair_three](pair_three.png)

![res_three](res_three.png)

## The row-level calls

A block whose wiring differs from the array calls' draws its arrays with these calls, as lvref's cells do.

| Call | What it does |
|---|---|
| `pair.place_rows(script, name, units, rows, x=0.0, y=0.0, gap=0.6, band=2.0, check_centroid=True)` | places rows of transistor units named by letter, with a dummy at each row end and a dummy row below and above, centring rows of other lengths, and refuses two letters whose centroids lie more than 0.01 um apart unless check_centroid is off. `units` maps each letter to a `Unit`, and units of one letter may differ from those of another. It returns the `Array`. |
| `pair.route(script, array, wiring)` | draws three metal2 buses along every active row and one metal3 trunk a net at the array's right, from a `Wiring` that names the nets of each side's drains and gates and the gate pad that each side uses, and returns the trunks |
| `pair.surround(script, array, extra=(), name=None, index=None)` | draws the array's ring around its units and the extra shapes, a p-tap ring for n devices and an n-well ring for p devices, labelled where a name is given |
| `pair.tie_dummies(script, array)` | joins every dummy to the ring on metal1 through its row's ends |
| `pair.band_taps(script, array)` | draws a tap strip in each band between two active rows, for arrays taller than the kit's 15 um latch-up distance |
| `resistor.serpentine(script, name, device, l, segments, rows=1, body="SUB", label=False, x=0.0, y=0.0)` | draws one resistor of segments xhigh_po bars of l um each, in series from P to N, with a dummy bar at each row end and its own substrate ring. lvref's 950 um bias resistor is 38 bars of 25 um in two rows. |
| `capacitor.capacitor(script, name, w, l, body="SUB", label=False, x=0.0, y=0.0)` | draws one cap_mim_m3_1 inside a ring of eight dummies of its size and a substrate ring, with P on the top plate and N on the bottom plate |

`serpentine` and `capacitor` label their ports only when `label=True`, so that a cell that places them names its own nets. Both return the same `array`, `ports` and `ring` as the array calls.

A `Unit` may have two fingers, `Unit("nfet_01v8_lvt", 17.85, 4.0, fingers=2)`, where w is the device's whole width. The kit draws the two fingers around one shared middle strip, which the library treats as the drain, and `devices.place` joins the two gates on metal1. lvref's M2 units are drawn this way.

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

Both calls draw one closed ring of 0.57 um tap, 1.0 um clear of the given shapes, with local interconnect and metal1 over all of it. The port sits on the middle of the ring's left side. `well_ring` also draws the n-well over the shapes and the ring. So an array call's ring lies 1.57 um outside its units, `ring.CLEARANCE + ring.WIDTH`, which the worked example uses to place its second primitive.

## Errors

Every refusal of a drawing call is a `LayoutError`, a `ValueError` that `skylayout.pair` and `skylayout.arrange` both export. `Unit` refuses a finger count or a width off the grid with a plain `ValueError`. The refusal of counts that share no centroid is its subclass `NoCentroid`, whose `best` holds the closest rows. An array call's message starts with the name that the call was given. A drawing that `centroid="best"` or an ABAB order allowed comes with an `OffsetWarning`, a `UserWarning` that Python prints once for each line of the script, and generators/primitives_layout.py prints it as one line. The readers of parameter files refuse with `ParameterError`, and `magic.run` raises `MagicError` when Magic fails or stops early.

## Building and checking

| Command | What it does |
|---|---|
| `make views` | builds the netlists and layouts of lvref and of the nine test instances, and the layout of the worked example, under build/ |
| `make check-layout` | runs the layout check on every built GDS |
| `signoff run signoff/primitives.toml` | DRC, LVS, extraction, the offset and ratio rows and the three faults of the test instances and the worked example |
| `signoff run signoff/primitives.toml -j 2` | the same on two cores, where it takes all the cores it may run on unless told |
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
| pair_three | pfet_01v8 | 4.0/1.0 | 3 | interdigitated, closest row ABABBA | 633.54 um2 |
| mirror_three | nfet_01v8_lvt | 2.0/2.0 | 1 in, 3 out | interdigitated, closest row BABB | 395.46 um2 |
| res_three | res_xhigh_po_0p35 | 0.35/10 | 3 in series | closest row ABABBA | 258.69 um2 |
| tail_pair | nfet_01v8 | 4.0/1.0 | 2 a side, and 2 in, 4 out | the worked example, AB over BA beside BAB over BAB | 958.37 um2 |

The sizes live in params/primitives.toml, apart from the worked example's, which lie in its script. The areas come from `signoff run signoff/primitives.toml`. pair_pfet has no bench. It is there so that DRC, LVS and the layout check see an n-well ring. pair_three, mirror_three and res_three are the three counts that no whole rows give a common centroid, drawn with `centroid="best"`, and their rows are ours, at the limits of the locked rows of their kind. The section "Counts and common centroids" shows their pictures.

![pair_interdigitated](pair_interdigitated.png)

![pair_centroid](pair_centroid.png)

![mirror](mirror.png)

![res_array](res_array.png)

![mim_array](mim_array.png)

The pictures were made from the built GDS with `.venv/bin/python generators/render_layout.py build/gds/pair_interdigitated.gds doc/pair_interdigitated.png build/gds/pair_centroid.gds doc/pair_centroid.png` and, for the last three, `.venv/bin/python generators/render_layout.py build/gds/mirror.gds doc/mirror.png build/gds/res_array.gds doc/res_array.png build/gds/mim_array.gds doc/mim_array.png`.

## Offset

Each bench ties both sides as diodes, feeds each side 10 uA a unit, which the instance is sized for, and prints the magnitude of the gate-voltage difference on the extracted netlist with wire resistance. The pfet bench of pair_three puts the common source and the body on vdd and sinks the side currents into ground. The figures come from one `signoff run signoff/primitives.toml` in the work tree of the change that added pair_three, and which gave the same figures for the older instances, to the digits shown, as the run that first signed them off.

| Instance | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| pair_interdigitated | 0.00850 mV | 0.00851 mV | 0.00850 mV | at most 0.5 mV |
| pair_centroid | 0.0000090 mV | 0.0000084 mV | 0.0000098 mV | at most 0.5 mV |
| pair_three | 0.00337 mV | 0.00334 mV | 0.00339 mV | at most 0.5 mV |

The simulation holds no gradient across the die, so the figure of pair_three shows only its wiring, and its 0.85 um between the centroids would add to it in silicon in proportion to the gradient.

We compared the interdigitated figure with a hand calculation of the IR drop in the source bus. The bus is 0.4 um of metal2 at 0.125 ohm per square, and the unit pitch is 2.18 um, so one pitch is 0.68 ohm. All eight units feed the bus towards the trunk at the right. In the row ABBAABBA the B units sit on average one pitch farther from the trunk than the A units, which puts their mean source 10 uA times 0.68 ohm, or 6.8 uV, higher. The body stays on ground, so the gate has to rise by n times that, and a one-off ngspice operating point of one unit at 10 uA and tt gave n = 1 + gmbs/gm = 1.23. The hand figure is 8.4 uV against 8.50 uV from the sign-off run. Solving the extracted source network alone with 10 uA into each unit gave 6.82 uV before the factor n, so the remaining 1% lies in the devices. In the centroid pair both rows carry the same letters mirrored, and the same sum gives zero. The sign-off figure of a few nanovolts is the simulator's residue.

The wire resistance comes from one extraction for all three corners, so the figure barely moves between them.

## Ratios

Each bench runs on the extracted netlist with wire resistance, and its figure is the magnitude of a relative error in percent. The mirror bench feeds 20 uA into IN, which is 10 uA a unit as for the pair, and holds OUT at the voltage of IN through an ammeter. It compares the output current with four times the input current. The bench of mirror_three does the same with 10 uA into its one input unit and three times the input current. The resistor benches put 0.5 V across each half and compare the two resistances with their mean. The capacitor bench drives one bottom plate at a time with 1 V at 1 MHz while every other port sits at AC ground, so each figure is the whole capacitance on that bottom plate with its wiring and plate parasitics. The worked example's bench is quoted in its section. The figures come from the same run as those of the offsets.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| mirror.ratio_error_pct | 0.0119 % | 0.0138 % | 0.0107 % | at most 1 % |
| mirror_three.ratio_error_pct | 0.0148 % | 0.0175 % | 0.0132 % | at most 1 % |
| res_array.ratio_error_pct | 3.1e-7 % | 2.7e-7 % | 3.7e-7 % | at most 0.5 % |
| res_three.ratio_error_pct | 2.4e-7 % | 2.1e-7 % | 2.8e-7 % | at most 0.5 % |
| mim_array.ratio_error_pct | 0.0073 % | 0.0063 % | 0.0081 % | at most 0.5 % |
| tail_pair.balance_error_pct | 5.2e-6 % | 5.7e-6 % | 4.9e-6 % | at most 0.5 % |

We compared each kind of figure once with a hand calculation at tt, from `signoff sim signoff/primitives.toml NAME --corner tt` with and without `--schematic`.

| Figure | Hand calculation | Schematic | Extracted |
|---|---|---|---|
| mirror output over input | 4, the drawn ratio | 80.000 uA over 20 uA | 80.01 uA over 20 uA |
| res_array, one half | 294.1 kOhm | 294.16 kOhm | 294.32 kOhm |
| mim_array, one half | 212.2 fF | 212.18 fF | 250.88 fF |

The resistor figure comes from the kit's model as signoff simulates it, 2000 ohm per square on the bar's effective size. A bar of l 10 um and w 0.35 um is 9.94 um long and 0.271 um wide once the model's length and width offsets and its current-crowding term are taken off, which gives 73.31 kOhm of body. Each contact head adds 188.2 / (0.271 + 1.41) = 112 ohm, so a unit is 73.53 kOhm and four in series make 294.1 kOhm. The extracted half adds 0.16 kOhm of metal and vias.

The capacitor model in the same model set takes only area, 2.0 fF per um2 on a plate widened by 0.15 um, which is how it counts the perimeter. A 5 by 5 um unit is 2.0 x 5.15 x 5.15 = 53.05 fF, of which 3.05 fF is the perimeter's share (about 0.15 fF per um of edge), and four units make 212.2 fF. The extracted half adds 38.7 fF, mostly its metal3 buses and bottom plates over the substrate, and the same for both halves.

Each hand figure lies within 0.1 % of the schematic figure, so a unit of twice or half the size, or a mirror read the wrong way round, which would give a ratio of 1/4 in place of 4, would stand out.

The newer instances print figures of the same kinds, and their extracted currents and resistances in the same run agree with the same hand figures. mirror_three gives 30.004 uA out for 10 uA in at tt, against three times the input. One half of res_three is 220.74 kOhm at tt, against three units of 73.53 kOhm, 220.6 kOhm. In tail_pair the 1:2 mirror turns 20 uA into a tail of 40 uA, so each side should carry 20 uA. The run gave 19.79 uA a side at tt and 18.04 uA at ss_cold, where the gates sit at 0.96 V and leave the tail mirror's output little headroom. A bench that swapped the sides or halved the tail would stand out against these figures.

## Faults

| Fault | What the patch does | Caught in the sign-off run by |
|---|---|---|
| ring_spacing_cut | draws the ring 0.1 um from the devices | DRC, difftap.3 on pair_centroid |
| ring_removed | returns the ring's outline without drawing it | `make check-layout`, guard ring missing |
| dummy_row_removed | keeps the place of the dummy row below every array but draws none of its units | `make check-layout`, dummy row missing |

The patches are in tests/faults/, and signoff applies each one to a copy of the project.
