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
