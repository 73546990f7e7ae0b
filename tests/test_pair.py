import subprocess
import sys
from pathlib import Path

import pytest

from skylayout import magic
from skylayout.devices import Unit
from skylayout.pair import LayoutError, centroid, pair, pattern, place_rows
from skylayout.params import ParameterError, read_primitives

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "params" / "primitives.toml"
UNIT = Unit("nfet_01v8", 4.0, 1.0)


def positions(rows, letter):
    return [(column, row) for row, letters in enumerate(rows) for column, found in enumerate(letters) if found == letter]


def mean(points):
    return tuple(sum(axis) / len(points) for axis in zip(*points))


def test_interdigitated_rows():
    assert pattern("interdigitated", 4, 4) == ["ABBAABBA"]
    assert pattern("interdigitated", 4, 4, order="ABAB") == ["ABABABAB"]


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_unequal_sides_share_a_centroid(first, second):
    row = pattern("interdigitated", first, second)[0]
    assert row == row[::-1]
    assert row.count("A") == first and row.count("B") == second


def test_centroid_rows():
    rows = pattern("centroid", 4, 4, rows=2)
    assert rows == ["ABBA", "BAAB"]
    assert mean(positions(rows, "A")) == mean(positions(rows, "B"))


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("interdigitated", 3, 3), "both odd"),
        (("interdigitated", 4, 4, 2), "one row"),
        (("centroid", 3, 3, 2), "both odd"),
        (("diagonal", 4, 4), "not one of"),
        (("interdigitated", 0, 4), "at least one unit"),
        (("interdigitated", 4, 4, 1, "AABB"), "not one of"),
    ],
)
def test_impossible_arrangements_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        pattern(*arguments)


def test_rows_gain_end_dummies_and_dummy_rows():
    script = magic.Script("case")
    array = place_rows(script, "pair", {"A": UNIT, "B": UNIT}, ["ABBA", "BAAB"])
    assert len(array.rows) == 4
    assert all(member.dummy for member in array.rows[0] + array.rows[-1])
    assert all(row[0].dummy and row[-1].dummy for row in array.rows)
    assert [len(row) for row in array.active_rows] == [4, 4]
    assert centroid(array.side("a")) == pytest.approx(centroid(array.side("b")))
    names = [line.split()[2] for line in script.lines if line.startswith("magic::gencell")]
    assert "pair__dummy1" in names and "pair__a4" in names and "pair__b4" in names


def test_pair_returns_its_port_shapes():
    drawn = pair(magic.Script("case"), "pair", UNIT, 4)
    assert sorted(drawn.ports) == ["B", "DA", "DB", "GA", "GB", "S"]
    assert drawn.ports["B"] == drawn.ring.label.snapped()
    trunks = sorted(drawn.ports[net].cx for net in ("DA", "DB", "GA", "GB", "S"))
    assert trunks[0] > drawn.array.outline.x1
    assert all(right - left > 0.4 for left, right in zip(trunks, trunks[1:]))


def test_rows_off_centre_refused():
    with pytest.raises(LayoutError, match="centroids"):
        place_rows(magic.Script("case"), "pair", {"A": UNIT, "B": UNIT}, ["AABB"])


def test_project_instances_read():
    instances = read_primitives(PRIMITIVES)
    assert set(instances) == {"pair_interdigitated", "pair_centroid", "pair_pfet", "mirror", "res_array", "mim_array", "pair_three", "mirror_three", "res_three"}
    assert {name for name, instance in instances.items() if getattr(instance, "centroid", "exact") == "best"} == {"pair_three", "mirror_three", "res_three"}
    assert instances["pair_centroid"].rows == 2
    assert instances["pair_interdigitated"].units == 4


def variant(tmp_path, old, new):
    text = PRIMITIVES.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rows = 2", "rows = 2.5", "whole number"),
        ("rows = 2", "rows = 1", "at least two rows"),
        ('order = "ABBA"', 'order = "AABB"', "order"),
        ('arrangement = "centroid"', 'arrangement = "diagonal"', "arrangement"),
        ("units = 4\narrangement = \"centroid\"", "units = 4.5\narrangement = \"centroid\"", "whole number"),
        ("[pair_centroid]", "[ladder_centroid]", "no known test instance"),
        ('centroid = "best"', 'centroid = "closest"', "centroid 'closest' is not one of exact, best"),
        ('rows = 1\ncentroid = "best"', "rows = 1\ncentroid = 2", "centroid 2 is not one of exact, best"),
        ('device = "nfet_01v8"\nw = 4.0\nl = 1.0\nunits = 4\narrangement = "centroid"', 'device = "nokit_fet"\nw = 4.0\nl = 1.0\nunits = 4\narrangement = "centroid"', "not one of"),
    ],
)
def test_bad_instances_refused(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        read_primitives(variant(tmp_path, old, new))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("ratio = 4", "ratio = 0", "at least 1"),
        ("ratio = 4", "ratio = 4.5", "whole number"),
        ("ratio = 4\n", "", "whole number"),
        ('device = "res_xhigh_po_0p35"', 'device = "nokit_resistor"', "not one of"),
        ("w = 0.35", "w = 0.5", "drawn 0.35 um wide"),
        ("l = 10.0", "l = 0.49", "under 0.5 um"),
        ('connection = "series"', 'connection = "ladder"', "not one of"),
        ("units = 4\nconnection", "units = 0\nconnection", "at least 1"),
        ('device = "cap_mim_m3_1"', 'device = "cap_mim_m3_2"', "not cap_mim_m3_1"),
        ("w = 5.0", "w = 1.99", "outside"),
        ("l = 5.0", "l = 30.01", "outside"),
        ("l = 5.0", 'l = "five"', "needs a number"),
    ],
)
def test_bad_mirror_resistor_and_capacitor_refused(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        read_primitives(variant(tmp_path, old, new))


def test_interdigitated_with_two_rows_refused(tmp_path):
    path = variant(tmp_path, 'arrangement = "interdigitated"', 'arrangement = "interdigitated"\nrows = 2')
    with pytest.raises(ParameterError, match="one row"):
        read_primitives(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ParameterError):
        read_primitives(tmp_path / "absent.toml")
    with pytest.raises(ParameterError, match="not valid TOML"):
        read_primitives(ROOT / "tests" / "cases" / "primitives_garbled.toml")


def generate(*arguments):
    command = [sys.executable, "generators/primitives_layout.py", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_generator_refuses_unknown_instance(tmp_path):
    gds = tmp_path / "ladder.gds"
    result = generate(PRIMITIVES, "ladder", gds)
    assert result.returncode == 1
    assert "no test instance ladder" in result.stderr
    assert not gds.exists()


def test_generator_refuses_garbled_parameters(tmp_path):
    gds = tmp_path / "pair_centroid.gds"
    result = generate(ROOT / "tests" / "cases" / "primitives_garbled.toml", "pair_centroid", gds)
    assert result.returncode == 1
    assert not gds.exists()


def test_generator_usage():
    assert generate().returncode == 2
