"""Copies of the built netlists and digests of the built layouts, checked by tests/test_built_views.py."""

import hashlib
import re
import struct
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
SOURCE = "tests/cases/views/record.py"
DIGESTS = "layouts.sha256"
USAGE = (
    "usage: record.py [TREE]\n"
    "Run make views in TREE (the project root when left out), then this script, to write the copies and digests in "
    f"{FOLDER.relative_to(FOLDER.parents[2])}. After adding a test instance, the same two commands record it."
)

HEADER = 0x0002
BGNLIB = 0x0102
BGNSTR = 0x0502
ENDLIB = 0x0400
DATE_BYTES = 24
LAST_RECORD_TYPE = 0x3B
LAST_DATA_TYPE = 6
DIGEST_LINE = re.compile(r"^([0-9a-f]{64})  (\S+\.gds)$")


class ViewError(ValueError):
    pass


def netlist_header(name):
    return f"* Copy written by {SOURCE} from build/netlist/{name}"


def records(data, name):
    """Offset, length and type of each record up to ENDLIB, refusing a stream that is cut short or garbled."""
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise ViewError(f"{name}: ends at byte {len(data)} before its ENDLIB record")
        length, kind = struct.unpack_from(">HH", data, offset)
        if offset == 0 and kind != HEADER:
            raise ViewError(f"{name}: not a GDS stream, the first record is 0x{kind:04x}, not HEADER")
        if length < 4 or length % 2:
            raise ViewError(f"{name}: record at byte {offset} has length {length}")
        if kind >> 8 > LAST_RECORD_TYPE or kind & 0xFF > LAST_DATA_TYPE:
            raise ViewError(f"{name}: record at byte {offset} has unknown type 0x{kind:04x}")
        if offset + length > len(data):
            raise ViewError(f"{name}: record at byte {offset} runs {offset + length - len(data)} bytes past the end")
        yield offset, length, kind
        offset += length
        if kind == ENDLIB:
            break

    # Tape-block padding after ENDLIB is zeros.
    if any(data[offset:]):
        raise ViewError(f"{name}: bytes other than zero padding after ENDLIB at byte {offset}")


def normalised(data, name="GDS"):
    """The stream with the dates of BGNLIB and BGNSTR zeroed."""
    out = bytearray(data)
    for offset, length, kind in records(data, name):
        if kind in (BGNLIB, BGNSTR):
            if length - 4 != DATE_BYTES:
                raise ViewError(f"{name}: date record at byte {offset} holds {length - 4} bytes, not {DATE_BYTES}")
            out[offset + 4 : offset + length] = bytes(DATE_BYTES)
    return bytes(out)


def layout_digest(path):
    path = Path(path)
    return hashlib.sha256(normalised(path.read_bytes(), path.name)).hexdigest()


def read_digests(path):
    """Digest of each layout by file name, from a file written by this script."""
    digests = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        match = DIGEST_LINE.match(line)
        if not match:
            raise ViewError(f"{path}:{number}: not a digest line: {line!r}")
        digest, name = match.groups()
        if name in digests:
            raise ViewError(f"{path}:{number}: {name} appears twice")
        digests[name] = digest
    if not digests:
        raise ViewError(f"{path}: no digests")
    return digests


def built_files(tree, kind, suffix):
    folder = Path(tree) / "build" / kind
    if not folder.is_dir():
        raise ViewError(f"{folder}: no such folder; run make views first")
    files = sorted(path for path in folder.iterdir() if path.is_file())
    strays = [path.name for path in files if path.suffix != suffix]
    if strays:
        raise ViewError(f"{folder}: files other than {suffix}: {', '.join(strays)}")
    if not files:
        raise ViewError(f"{folder}: no {suffix} files")
    return files


def recorded_netlists(folder=FOLDER):
    """The netlist copies this script wrote, by file name."""
    return {path.name: path for path in sorted(folder.glob("*.spice")) if path.read_text().startswith(netlist_header(path.name))}


def record(tree, folder=FOLDER):
    netlists = built_files(tree, "netlist", ".spice")
    layouts = built_files(tree, "gds", ".gds")

    # Layouts first, so that a garbled GDS leaves the folder as it was.
    digests = [(layout_digest(path), path.name) for path in layouts]

    # Copies of netlists no longer built go, so that the folder matches the build.
    for name, path in recorded_netlists(folder).items():
        if name not in {netlist.name for netlist in netlists}:
            path.unlink()
            print(f"record: removed {path.name}")

    for path in netlists:
        text = path.read_text()
        (folder / path.name).write_text(f"{netlist_header(path.name)}\n{text}")
        print(f"record: copied {path.name}")

    lines = [f"# Written by {SOURCE}: SHA-256 of each built GDS with the dates of its BGNLIB and BGNSTR records zeroed"]
    lines += [f"{digest}  {name}" for digest, name in digests]
    (folder / DIGESTS).write_text("\n".join(lines) + "\n")
    print(f"record: {len(digests)} layout digests in {DIGESTS}")


def main(argv):
    if len(argv) > 2 or argv[1:2] in (["-h"], ["--help"]):
        print(USAGE, file=sys.stderr)
        return 2
    tree = Path(argv[1]) if len(argv) == 2 else FOLDER.parents[2]
    try:
        record(tree)
    except (ViewError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
