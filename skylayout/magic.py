"""Tcl writer and batch runner for Magic."""

import os
import subprocess
from pathlib import Path

DONE = "skylayout: script finished"


class MagicError(RuntimeError):
    pass


def um(value):
    return f"{value:.3f}um"


class Script:
    def __init__(self, top, seed=1):
        self.top = top
        self.lines = [
            f"random seed {seed}",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {top}",
            f"load {top}",
        ]

    def add(self, line):
        self.lines.append(line)

    @property
    def ports(self):
        """Ports made so far, so that a second primitive in the cell numbers its own on from them."""
        return sum(line.startswith("port make") for line in self.lines)

    def box(self, x0, y0, x1, y1):
        self.add(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")

    def label(self, text, layer, x0, y0, x1, y1, port=None, use=None, direction=None):
        self.box(x0, y0, x1, y1)
        self.add(f"label {text} FreeSans 0.2um 0 0 0 c {layer}")
        if port is not None:
            self.add(f"port make {port}")
            if use is not None:
                self.add(f"port use {use}")
            if direction is not None:
                self.add(f"port class {direction}")

    def write(self, gds_path=None, lef_path=None):
        if gds_path is not None:
            self.add(f"gds write {gds_path}")
        if lef_path is not None:
            self.add(f"lef write {lef_path}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def prepend_comment(path, text):
    """Put a comment line on top of a LEF that Magic wrote, since its lef write has no option for one."""
    path = Path(path)
    path.write_text(f"# {text}\n" + path.read_text())


def magicrc():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def run(script, folder, name="layout"):
    """Run a Script or Tcl text in Magic; a Tcl error or a missing end marker raises MagicError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Clear cells of an earlier run, since Magic's load reads a .mag it finds and the script only paints onto it.
    for stale in folder.glob("*.mag"):
        stale.unlink()
    body = script.text() if isinstance(script, Script) else str(script)
    (folder / f"{name}.body.tcl").write_text(body)
    (folder / f"{name}.tcl").write_text(
        f"if {{[catch {{source {{{name}.body.tcl}}}} message]}} {{\n"
        f"  puts stderr \"skylayout: Tcl error: $message\"\n"
        f"  exit 3\n"
        f"}}\n"
        f"puts \"{DONE}\"\n"
        f"quit -noprompt\n"
    )
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), f"{name}.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or DONE not in result.stdout:
        message = [line for line in result.stderr.splitlines() if line.strip()]
        detail = "\n".join(message[-5:]) or "no message"
        raise MagicError(f"Magic failed on {folder / name}.tcl (exit {result.returncode}): {detail}")
    return result.stdout
