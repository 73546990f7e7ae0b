"""One cell of the buffered gate, drawn alone, for its own DRC and LVS."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from generators.lvref_parameters import read_buffered  # noqa: E402
from skylayout import magic  # noqa: E402
from skylayout.pair import LayoutError  # noqa: E402
from skylayout.params import ParameterError  # noqa: E402

CELLS = ("core", "buffer", "bias", "powerdown")
FOLDER = Path(__file__).resolve().parents[1] / "build" / "layout" / "lvref_cells"


def main(argv):
    if len(argv) != 4 or argv[2] not in CELLS:
        print(f"usage: lvref_cell_layout.py PARAMETERS {{{'|'.join(CELLS)}}} OUTPUT.gds", file=sys.stderr)
        return 2
    parameters, cell, gds = Path(argv[1]), argv[2], Path(argv[3]).resolve()
    try:
        parts = read_buffered(parameters)
        module = importlib.import_module(f"generators.lvref_cells.{cell}")
        script = magic.Script(f"lvref_{cell}")
        drawn = module.draw(script, parts[cell])
        script.add("writeall force")
        gds.parent.mkdir(parents=True, exist_ok=True)
        script.write(gds_path=gds)
        magic.run(script, FOLDER / cell, f"lvref_{cell}")
    except (ParameterError, LayoutError, magic.MagicError) as error:
        print(f"lvref_cell_layout: {error}", file=sys.stderr)
        return 1
    outline = drawn.outline
    print(f"lvref_cell_layout: {gds} is {outline.width:.2f} x {outline.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
