"""The interpreter check that .ci/run makes before the virtual environments."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / ".ci" / "python-check"


def check(interpreter):
    return subprocess.run(["bash", str(CHECK), str(interpreter)], capture_output=True, text=True)


def stand_in(tmp_path, printed):
    path = tmp_path / "python"
    path.write_text(f"#!/bin/sh\necho '{printed}'\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("version", ["3.11", "3.12", "3.13"])
def test_accepted_versions(tmp_path, version):
    result = check(stand_in(tmp_path, version))
    assert result.returncode == 0
    assert result.stdout == f"{version}\n"


@pytest.mark.parametrize("version", ["3.10", "3.14"])
def test_versions_just_outside_refused(tmp_path, version):
    result = check(stand_in(tmp_path, version))
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"is Python {version}; the set-up needs Python 3.11, 3.12 or 3.13" in result.stderr
    assert "hdl21 7.0.0" in result.stderr


def test_garbled_version_refused(tmp_path):
    result = check(stand_in(tmp_path, "Python three"))
    assert result.returncode == 1
    assert "needs Python 3.11, 3.12 or 3.13" in result.stderr


def test_missing_interpreter_refused(tmp_path):
    result = check(tmp_path / "absent")
    assert result.returncode == 1
    assert "gives no Python version" in result.stderr


def test_this_interpreter_accepted():
    assert check(sys.executable).returncode == 0
