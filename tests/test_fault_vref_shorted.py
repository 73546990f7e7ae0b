"""Own stand-in for the vref_shorted fault, which signoff's extraction refuses to simulate."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from skylayout import magic

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "vref_shorted.patch"


def copy_project(folder):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return folder


def build(project, folder):
    gds = folder / "lvref.gds"
    subprocess.run(
        [sys.executable, "generators/lvref_layout.py", "params/lvref.toml", str(gds)],
        cwd=project, check=True, capture_output=True, text=True,
    )
    return gds


def extract(gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = (
        f"gds read {gds}\n"
        "if {[lsearch [cellname list allcells] lvref] < 0} {error \"no cell lvref in the layout\"}\n"
        "load lvref\nselect top cell\nextract path .\nextract all\n"
        "ext2spice lvs\next2spice -o lvref_extracted.spice\n"
    )
    magic.run(script, folder, "extract")
    output = (folder / "extract.out").read_text()
    netlist = (folder / "lvref_extracted.spice").read_text()
    header = re.search(r"^\.subckt lvref (.*)$", netlist, re.MULTILINE)
    if header is None:
        raise AssertionError("no lvref subcircuit in the extracted netlist")
    return header.group(1).split(), output


def test_clean_layout_keeps_vref_apart(tmp_path):
    project = copy_project(tmp_path / "clean")
    ports, output = extract(build(project, tmp_path), tmp_path / "clean_extract")
    assert {"VDD", "VSS", "EN", "VREF"} <= set(ports)
    assert "electrically shorted" not in output


def test_patched_layout_shorts_vref_to_vss(tmp_path):
    project = copy_project(tmp_path / "fault")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ports, output = extract(build(project, tmp_path), tmp_path / "fault_extract")
    assert "VREF" not in ports
    assert re.search(r'Ports "VREF" and "VSS" are electrically shorted', output)


def test_patch_starts_with_its_purpose():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        extract(tmp_path / "absent.gds", tmp_path / "absent_extract")
