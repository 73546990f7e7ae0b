import importlib.util
import struct
from pathlib import Path

import pytest

from skylayout.params import read_primitives

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
VIEWS = ROOT / "tests" / "cases" / "views"

_spec = importlib.util.spec_from_file_location("views_record", VIEWS / "record.py")
record = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(record)

XY = 0x1003


def built(kind):
    """The files that make views left in one build folder, by name."""
    folder = BUILD / kind
    assert folder.is_dir(), f"{folder} is missing; make test builds it with make views"
    return {path.name: path for path in folder.iterdir() if path.is_file()}


def copies():
    return {path.name: path for path in sorted(VIEWS.glob("*.spice"))}


def digests():
    return record.read_digests(VIEWS / record.DIGESTS)


def netlist_lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def first_difference(built_text, copy_text):
    built_lines, copy_lines = netlist_lines(built_text), netlist_lines(copy_text)
    for number, (line, copied) in enumerate(zip(built_lines, copy_lines), 1):
        if line != copied:
            return f"line {number} of the non-comment lines is {line!r}, the copy has {copied!r}"
    if len(built_lines) != len(copy_lines):
        return f"{len(built_lines)} non-comment lines, the copy has {len(copy_lines)}"
    return None


# Built views against the committed copies

def test_every_built_netlist_has_a_copy():
    missing = sorted(set(built("netlist")) - set(copies()))
    assert not missing, f"no copy in tests/cases/views of {', '.join(missing)}; rerun record.py after make views"


def test_every_copy_has_a_built_netlist():
    missing = sorted(set(copies()) - set(built("netlist")))
    assert not missing, f"copies with no built netlist: {', '.join(missing)}"


def test_every_built_layout_has_a_digest():
    missing = sorted(set(built("gds")) - set(digests()))
    assert not missing, f"no digest of {', '.join(missing)}; rerun record.py after make views"


def test_every_digest_has_a_built_layout():
    missing = sorted(set(digests()) - set(built("gds")))
    assert not missing, f"digests with no built layout: {', '.join(missing)}"


def test_copies_cover_lvref_and_every_test_instance():
    instances = set(read_primitives(ROOT / "params" / "primitives.toml"))
    assert {f"{name}.spice" for name in instances | {"lvref", "lvref_buffered"}} <= set(copies())
    assert {f"{name}.gds" for name in instances | {"lvref"}} <= set(digests())


def test_missing_build_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "BUILD", tmp_path / "build")
    with pytest.raises(AssertionError, match="make views"):
        built("gds")


@pytest.mark.parametrize("name", sorted(copies()))
def test_netlist_equals_copy(name):
    path = built("netlist").get(name)
    assert path is not None, f"build/netlist/{name} is missing"
    copy = copies()[name].read_text()
    assert copy.splitlines()[0] == record.netlist_header(name)
    difference = first_difference(path.read_text(), copy)
    assert difference is None, f"build/netlist/{name}: {difference}"


@pytest.mark.parametrize("name", sorted(digests()))
def test_layout_equals_digest(name):
    path = built("gds").get(name)
    assert path is not None, f"build/gds/{name} is missing"
    assert record.layout_digest(path) == digests()[name], f"build/gds/{name} differs from its recorded digest"


# Netlist comparison

def test_comment_lines_left_out():
    assert first_difference("* one\n.SUBCKT a\nm1 d g s b\n", "* two\n* three\n.SUBCKT a\nm1 d g s b\n") is None


def test_changed_line_found():
    assert "line 2" in first_difference(".SUBCKT a\nm1 d g s b\n", ".SUBCKT a\nm1 d g s s\n")


@pytest.mark.parametrize("longer", ("built", "copy"))
def test_extra_line_found(longer):
    short, long = ".SUBCKT a\n", ".SUBCKT a\n.ENDS\n"
    texts = (long, short) if longer == "built" else (short, long)
    assert "non-comment lines" in first_difference(*texts)


# GDS reader and normaliser

def gds_record(kind, data=b""):
    return struct.pack(">HH", 4 + len(data), kind) + data


def stream(minute=1):
    dates = struct.pack(">12H", 126, 12, 25, 18, minute, 0, 126, 12, 25, 18, minute, 0)
    return b"".join(
        (
            gds_record(record.HEADER, struct.pack(">H", 600)),
            gds_record(record.BGNLIB, dates),
            gds_record(0x0206, b"lib\0"),
            gds_record(0x0305, bytes(16)),
            gds_record(record.BGNSTR, dates),
            gds_record(0x0606, b"top\0"),
            gds_record(0x0800),
            gds_record(0x0D02, struct.pack(">H", 68)),
            gds_record(0x0E02, struct.pack(">H", 20)),
            gds_record(XY, struct.pack(">10i", 0, 0, 100, 0, 100, 100, 0, 100, 0, 0)),
            gds_record(0x1100),
            gds_record(0x0700),
            gds_record(record.ENDLIB),
        )
    )


def with_one_byte_changed(data):
    offset = next(offset for offset, _, kind in record.records(data, "case") if kind == XY)
    changed = bytearray(data)
    changed[offset + 7] ^= 0x01
    return bytes(changed)


def test_dates_only_give_the_same_digest():
    assert stream(1) != stream(2)
    assert record.normalised(stream(1)) == record.normalised(stream(2))


def test_dates_zeroed_and_nothing_else():
    normalised = record.normalised(stream(1))
    assert normalised.count(bytes(record.DATE_BYTES)) == 2
    assert record.normalised(normalised) == normalised


def test_one_data_byte_gives_another_digest():
    assert record.normalised(with_one_byte_changed(stream())) != record.normalised(stream())


def test_padding_after_endlib_reads():
    assert record.normalised(stream() + bytes(6)) == record.normalised(stream()) + bytes(6)


@pytest.mark.parametrize(
    "length, reason",
    ((0, "before its ENDLIB"), (3, "before its ENDLIB"), (20, "past the end"), (-30, "past the end"), (-4, "before its ENDLIB")),
    ids=("empty", "inside the first record header", "inside BGNLIB", "inside XY", "ENDLIB missing"),
)
def test_truncated_stream_fails(length, reason):
    with pytest.raises(record.ViewError, match=reason):
        record.normalised(stream()[:length])


# The HEADER record takes the first 6 bytes and BGNLIB the next 28.
@pytest.mark.parametrize(
    "data, reason",
    (
        (b"pair_centroid\n", "not a GDS stream"),
        (stream()[:6] + gds_record(record.BGNLIB, bytes(20)) + stream()[34:], "holds 20 bytes"),
        (stream()[:6] + struct.pack(">HH", 2, record.BGNLIB) + stream()[10:], "has length 2"),
        (stream()[:6] + struct.pack(">HH", 28, 0x7F02) + stream()[10:], "unknown type"),
        (stream() + b"\x01", "after ENDLIB"),
    ),
    ids=("text", "short date record", "record shorter than its header", "unknown record type", "data after ENDLIB"),
)
def test_garbled_stream_fails(data, reason):
    with pytest.raises(record.ViewError, match=reason):
        record.normalised(data)


def test_built_layout_dates_do_not_change_digest(tmp_path):
    path = built("gds").get("pair_centroid.gds")
    assert path is not None
    data = bytearray(path.read_bytes())
    for offset, length, kind in record.records(bytes(data), path.name):
        if kind in (record.BGNLIB, record.BGNSTR):
            data[offset + 4 : offset + length] = struct.pack(">12H", *(range(1, 13)))
    assert bytes(data) != path.read_bytes()
    redated = tmp_path / "redated.gds"
    redated.write_bytes(bytes(data))
    assert record.layout_digest(redated) == record.layout_digest(path)
    changed = tmp_path / "changed.gds"
    changed.write_bytes(with_one_byte_changed(bytes(data)))
    assert record.layout_digest(changed) != record.layout_digest(path)


def test_truncated_built_layout_fails(tmp_path):
    path = built("gds").get("pair_centroid.gds")
    assert path is not None
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[:600])
    with pytest.raises(record.ViewError, match="past the end|before its ENDLIB"):
        record.layout_digest(truncated)


# Digest file and recording

@pytest.mark.parametrize(
    "text",
    ("# only a comment\n", "abc  lvref.gds\n", f"{'0' * 64}  lvref.gds\n{'1' * 64}  lvref.gds\n", f"{'0' * 64} lvref.gds\n"),
    ids=("empty", "short digest", "name twice", "one space"),
)
def test_garbled_digest_file_fails(tmp_path, text):
    path = tmp_path / "layouts.sha256"
    path.write_text(text)
    with pytest.raises(record.ViewError):
        record.read_digests(path)


def tree(tmp_path, netlists=("a",), layouts=("a",)):
    for kind in ("netlist", "gds"):
        (tmp_path / "tree" / "build" / kind).mkdir(parents=True)
    for name in netlists:
        (tmp_path / "tree" / "build" / "netlist" / f"{name}.spice").write_text(f"* hdl21\n.SUBCKT {name}\n.ENDS\n")
    for name in layouts:
        (tmp_path / "tree" / "build" / "gds" / f"{name}.gds").write_bytes(stream())
    folder = tmp_path / "views"
    folder.mkdir(exist_ok=True)
    return tmp_path / "tree", folder


def test_record_writes_copies_and_digests(tmp_path):
    source, folder = tree(tmp_path, netlists=("a", "b"))
    (folder / "gone.spice").write_text(record.netlist_header("gone.spice") + "\n.SUBCKT gone\n")
    (folder / "own.spice").write_text("* not written by record.py\n")
    record.record(source, folder)
    assert sorted(path.name for path in folder.glob("*.spice")) == ["a.spice", "b.spice", "own.spice"]
    assert (folder / "a.spice").read_text() == record.netlist_header("a.spice") + "\n* hdl21\n.SUBCKT a\n.ENDS\n"
    text = (folder / record.DIGESTS).read_text()
    assert text.startswith("# Written by tests/cases/views/record.py")
    assert record.read_digests(folder / record.DIGESTS) == {"a.gds": record.layout_digest(source / "build" / "gds" / "a.gds")}


@pytest.mark.parametrize("case", ("no netlist folder", "no layouts", "stray file", "garbled layout"))
def test_record_refuses_incomplete_build(tmp_path, case):
    source, folder = tree(tmp_path, layouts=() if case == "no layouts" else ("a",))
    if case == "no netlist folder":
        for path in (source / "build" / "netlist").iterdir():
            path.unlink()
        (source / "build" / "netlist").rmdir()
    elif case == "stray file":
        (source / "build" / "gds" / "a.gds.tmp").write_text("")
    elif case == "garbled layout":
        (source / "build" / "gds" / "a.gds").write_bytes(stream()[:-4])
    with pytest.raises(record.ViewError):
        record.record(source, folder)
    assert not (folder / record.DIGESTS).exists()
