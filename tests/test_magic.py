import pytest

from skylayout import magic


def test_tcl_error_fails_with_message(tmp_path):
    script = magic.Script("broken")
    script.add("no_such_command 1 2")
    with pytest.raises(magic.MagicError, match="no_such_command"):
        magic.run(script, tmp_path)


def test_good_script_runs(tmp_path):
    script = magic.Script("plain")
    script.paint("metal1", 0, 0, 1, 1)
    script.write(gds_path=tmp_path / "plain.gds")
    magic.run(script, tmp_path)
    assert (tmp_path / "plain.gds").stat().st_size > 0


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="no magicrc"):
        magic.run(magic.Script("any"), tmp_path)


def test_cells_of_an_earlier_run_are_cleared(tmp_path):
    first = magic.Script("cell")
    first.paint("metal2", 0, 0, 5, 5)
    first.add("writeall force")
    magic.run(first, tmp_path)
    assert "metal2" in (tmp_path / "cell.mag").read_text()

    # A second run that paints only metal1 must not keep the first run's metal2.
    second = magic.Script("cell")
    second.paint("metal1", 0, 0, 1, 1)
    second.add("writeall force")
    magic.run(second, tmp_path)
    text = (tmp_path / "cell.mag").read_text()
    assert "metal1" in text and "metal2" not in text
