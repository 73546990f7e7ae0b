"""Layouts of the primitives' test instances, drawn by Magic."""

import sys
import warnings
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from skylayout import magic  # noqa: E402
from skylayout.devices import Unit  # noqa: E402
from skylayout.capacitor import capacitor_array  # noqa: E402
from skylayout.mirror import mirror  # noqa: E402
from skylayout.pair import LayoutError, OffsetWarning, pair  # noqa: E402
from skylayout.params import (  # noqa: E402
    CapacitorInstance,
    MirrorInstance,
    PairInstance,
    ParameterError,
    ResistorInstance,
    read_primitives,
)
from skylayout.resistor import resistor_array  # noqa: E402

FOLDER = Path(__file__).resolve().parents[1] / "build" / "layout"


def draw(instance):
    script = magic.Script(instance.name)
    if isinstance(instance, PairInstance):
        drawn = pair(
            script,
            "pair",
            Unit.of(instance.device),
            instance.units,
            arrangement=instance.arrangement,
            rows=instance.rows,
            order=instance.order,
            centroid=instance.centroid,
        )
    elif isinstance(instance, MirrorInstance):
        drawn = mirror(
            script,
            "mirror",
            Unit.of(instance.device),
            instance.units,
            instance.ratio,
            arrangement=instance.arrangement,
            rows=instance.rows,
            order=instance.order,
            centroid=instance.centroid,
        )
    elif isinstance(instance, ResistorInstance):
        drawn = resistor_array(
            script,
            "res",
            instance.device,
            instance.l,
            instance.units,
            connection=instance.connection,
            rows=instance.rows,
            centroid=instance.centroid,
        )
    elif isinstance(instance, CapacitorInstance):
        drawn = capacitor_array(script, "mim", instance.w, instance.l, instance.units, rows=instance.rows)
    else:
        raise LayoutError(f"{instance.name}: no layout generator for {type(instance).__name__}")
    return script, drawn


def main(argv):
    if len(argv) != 4:
        print("usage: primitives_layout.py PARAMETERS NAME OUTPUT.gds", file=sys.stderr)
        return 2
    parameters, name, gds = Path(argv[1]), argv[2], Path(argv[3]).resolve()
    try:
        instances = read_primitives(parameters)
        if name not in instances:
            raise ParameterError(f"{parameters}: no test instance {name}; it has {', '.join(instances)}")
        with warnings.catch_warnings(record=True) as said:
            warnings.simplefilter("always", OffsetWarning)
            script, drawn = draw(instances[name])
        for warning in said:
            print(f"primitives_layout: {warning.message}", file=sys.stderr)
        script.add("writeall force")
        gds.parent.mkdir(parents=True, exist_ok=True)
        script.write(gds_path=gds)
        magic.run(script, FOLDER / name, name)
    except (ParameterError, LayoutError, magic.MagicError) as error:
        print(f"primitives_layout: {error}", file=sys.stderr)
        return 1
    outline = drawn.ring.outer
    print(f"primitives_layout: {gds} is {outline.width:.2f} x {outline.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
