"""Planted missing cuts on one unit of each built array, caught by the layout check."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from skylayout import check

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
LVREF = "lvref"


def build_command(name, gds):
    if name == LVREF:
        return [sys.executable, "generators/lvref_layout.py", "params/lvref_buffered.toml", str(gds)]
    return [sys.executable, "generators/primitives_layout.py", "params/primitives.toml", name, str(gds)]


# Each finding ends in the kit cell's name, whose suffix Magic makes up, so it is matched on both sides of it.
@pytest.mark.parametrize(
    "patch, name, before, after",
    [
        (
            "unit_lvref_m2_drain",
            LVREF,
            "lvref_core array core: core__b1 has 2 via1, the other 3 units of sky130_fd_pr__nfet_01v8_lvt_",
            " have 3",
        ),
        ("unit_pair_interdigitated", "pair_interdigitated", "pair_interdigitated array pair: pair__b2 has 2 via1, the other 7 units of sky130_fd_pr__nfet_01v8_", " have 3"),
        ("unit_pair_centroid", "pair_centroid", "pair_centroid array pair: pair__a3 has 2 via1, the other 7 units of sky130_fd_pr__nfet_01v8_", " have 3"),
        ("unit_pair_pfet", "pair_pfet", "pair_pfet array pair: pair__b4 has 2 via1, the other 7 units of sky130_fd_pr__pfet_01v8_", " have 3"),
        ("unit_mirror", "mirror", "mirror array mirror: mirror__b5 has 2 via1, the other 9 units of sky130_fd_pr__nfet_01v8_", " have 3"),
        ("unit_res_array", "res_array", "res_array array res: res__a2 has 1 via1, the other 7 units of sky130_fd_pr__res_xhigh_po_0p35_", " have 2"),
        ("unit_mim_array", "mim_array", "mim_array array mim: mim__b2 has 0 via4, the other 7 units of sky130_fd_pr__cap_mim_m3_1_", " have 1"),
    ],
)
def test_planted_missing_cut_fails(tmp_path, patch, name, before, after):
    copy = tmp_path / "copy"
    for folder in ("skylayout", "generators", "params"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # patch
    path = FAULTS / f"{patch}.patch"
    assert path.read_text().startswith("deliberate test bug:")
    result = subprocess.run(["patch", "-s", "-p1", "-i", str(path)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Build with the copy first on the path, so that the patched skylayout is the one imported.
    gds = tmp_path / f"{name}.gds"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run(build_command(name, gds), cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    (line,) = check.check_file(gds)
    start = f"unit contacts differ: {before}"
    assert line.startswith(start) and line.endswith(after)
    assert line[len(start) : -len(after)].isalnum()
