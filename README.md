# Blerin

Blerin is a Python library of SKY130 layout primitives, `skylayout`, and the first block built with it, `lvref`. The block is the low-voltage form of the two-transistor work-function reference. A native nfet_03v3_nvt stack (M1) with its gate on ground feeds an nfet_01v8_lvt (M2), and the two thresholds set VREF. The lvref pair study chose that pair. In the buffered gate, M2's gate sits on VREF, which a folded-cascode buffer drives from the core node with a Vgs/R bias, so that the 2 pF load does not slow the core. An enable inverter drives the headers, clamps and pull-downs that turn it all off. The plan for the block, its layout and its sign-off lives in the project's architecture document.

| Port | Function |
|---|---|
| VDD | supply, 1.2 V to 1.8 V in operation |
| VSS | ground and substrate |
| EN | high enables the reference |
| VREF | reference output, loaded by 2 pF |

## Set-up on a fresh machine

```
bash .ci/run       # installs the Debian packages and both virtual environments, then runs make test
make               # builds the views, runs the layout check and the sign-off
make check-layout  # the guard-ring, dummy and unit-contact check on every built GDS
make test          # runs the tests, the short comparison and the sign-off, then prints the open items and the comparison
make characterise  # the pair study, the L-ratio sweep and the equation check, about a minute on eight cores
make startup-study # the buffered gate's start-up, return ratio, bias, headers and mismatch over fourteen cases, about three minutes on eight cores
make crossings     # the op bench and both start-up benches on the extracted lvref at the 40 corner crossings, once and outside CI
```

The set-up needs `python3` to be Python 3.11, 3.12 or 3.13. The pinned numpy takes nothing older than 3.11, and `.ci/run` checks the interpreter first and stops with a message on any other version. It creates `.venv` (numpy, scipy, pytest, gdstk, matplotlib, klayout) from requirements.txt and `.venv-hdl21` (hdl21, sky130-hdl21) from requirements-hdl21.txt, both with exact versions, and installs the skylayout package into `.venv` with `pip install -e .`. The package's user page, "skylayout primitives", lies in doc/primitives.md. requirements.txt also pins setuptools, which builds that package. The netlist generator runs in `.venv-hdl21` and everything else in `.venv`.

Python 3.13 takes a route of its own, because Debian 13's own /usr/bin/python3 is 3.13. hdl21 7.0.0, sky130-hdl21 7.0.0 and vlsirtools 7.0.0 declare nothing newer than 3.12, and the pydantic 2.6.4 that hdl21 gets on 3.11 has no pydantic-core build for 3.13. On 3.13, `.ci/run` therefore fills `.venv-hdl21` from requirements-hdl21-py313.txt, which pins pydantic 1.10.27 in its place and keeps the other versions, and passes `--ignore-requires-python` to pip there. The skylayout package itself declares 3.11 to 3.13. requirements.txt installs on 3.13 as it is. On that route the netlists that `make views` writes equal those from 3.11 byte for byte, and `make test` passes.

`.ci/run` installs make and patch from Debian where they are missing, and also the interpreter's venv package, python3.13-venv for Debian 13's Python, where the interpreter has no ensurepip. Debian's Python makes a venv with pip only through that package. It installs none of the tools below.

`make test` took 26 minutes (1535 s) on two cores, run as `taskset -c 4,5 make test` from a clean build/ on the 3.13 route at commit facadb6. The spec check of the lvref sign-off took 1190 s of that. `signoff run` uses the cores of its CPU affinity unless given `-j N`, and `make signoff` gives no `-j`, so `taskset -c 0,1 make test` keeps the whole run on two cores. By hand, `signoff run -j 2 signoff/lvref.toml` does the same for one sign-off.

## Tools the project needs

The set-up expects these tools on `PATH` and the sky130A kit in the folder that `PDK_ROOT` names, with `PDK=sky130A`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off |
| magic (Magic 8.3) | layout generation through the kit's device generators |
| ngspice | benches and studies |
| netgen, klayout | called by signoff for LVS and DRC |
| SKY130 kit | sky130A under `PDK_ROOT`, the kit that `PDK` names |

`make signoff` runs `signoff run` on signoff/lvref.toml and on signoff/primitives.toml, which judges the test instances of the layout primitives. Only the last line of `signoff run`, SIGNOFF PASS, signs a design off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| params | the sizes of each block and of the primitives' test instances, read by both generators |
| skylayout | the layout library: the kit's device tables and the test instances' reader, Magic Tcl writer and runner, devices, guard rings, row patterns, matched arrays, routing and the layout check |
| generators | the Hdl21 netlist generators, lvref's roles and parameter reader, the layout generators and the KLayout picture writer |
| examples | the worked example of the user page, a cell of two primitives with its hand-written netlist, bench and sign-off configuration |
| benches | ngspice decks that signoff runs, for lvref and for the primitives |
| signoff | sign-off configurations, the locked limits files and the open items |
| tests | pytest tests, their input cases, the committed copies of the built netlists and layout digests, and the planted faults |
| views | hand-over views, now the LEF abstract |
| characterise | the ngspice runner, the design equations, the return ratio, the lvref pair study and the start-up study |
| doc | the design review table, the design notes, the primitives' user page, and the studies' reports, plot and layout pictures |

`make characterise` writes the lvref pair study to doc/lvref_study.md and its plot to doc/lvref_tc_lratio.png. It does not touch params/lvref.toml. The study prints the sizes it chose, and we copy them into the parameter file by hand. tests/test_conformance.py fails while M1 and M2 in params/lvref.toml differ from the sizes in the committed study report, and while a deck under benches/lvref differs from the ramp, load, band, sweep, EN level or read time that its rows state. `.venv/bin/python -m characterise.conformance` prints the same findings. `make comparison` prints the conventional against low-voltage table at tt, and `make test` runs it on every CI run without gating on it.

The signed-off lvref is the buffered gate. generators/lvref_buffered.py writes its netlist from params/lvref_buffered.toml, as build/netlist/lvref.spice for the sign-off and as build/netlist/lvref_buffered.spice for the start-up study, and generators/lvref_layout.py lays it out from the four cells in generators/lvref_cells/. `make startup-study` runs the project's benches and its own test tops on the schematic and writes doc/lvref_startup.md. It exits with an error while any budget of the plan is missed, and its run at commit cfa4763 met all 179, including the skewed corners sf and fs at 1.0 V and 40 mismatch samples at ss, -40 C and at fs, -40 C, 1.0 V. tests/test_conformance.py also fails while params/lvref_buffered.toml differs from the sizes that the committed report ran. The design note "lvref with the buffered gate" explains the sizes and gives the figures after extraction. The study is not part of `make test`, and its tests in tests/test_startup_study.py run one operating point and one return ratio of the top on every CI run.

The user page "skylayout primitives", doc/primitives.md, starts with a worked example from a script to a clean sign-off of a cell of our own. It then shows how to draw a pair, a mirror, a resistor array, a capacitor array and a ring, which counts share a common centroid, how to place several primitives in one cell and the row-level calls that lvref's cells use, and it describes the layout check, the test instances and their figures. tests/test_user_page.py holds the page's quoted files and Python sessions equal to the code.

`make views` writes build/netlist/lvref.spice, build/netlist/lvref_buffered.spice, build/gds/lvref.gds and build/lef/lvref.lef from a clean clone, the netlist and GDS of each primitive test instance (pair_interdigitated, pair_centroid, pair_pfet, mirror, res_array, mim_array, pair_three, mirror_three and res_three) and the GDS of the worked example, tail_pair. Nothing under build/ is committed. The LEF abstract is also kept under views/, and the sign-off checks that the committed copy equals the one just built, so a layout change needs `cp build/lef/lvref.lef views/lvref.lef`. tests/test_built_views.py also holds every built netlist, apart from its comment lines, to a copy under tests/cases/views/ and every built GDS, apart from its date fields, to a digest there, so that neither a change of interpreter nor a refactor changes a view unseen. After a change that is meant to alter a view, `make views` and `.venv/bin/python tests/cases/views/record.py` write the copies and digests again.
