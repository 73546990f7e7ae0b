"""Offset figure of the matched-pair benches, run on a stand-in with known gate voltages."""

import re
from pathlib import Path

import pytest

from characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["pair_interdigitated", "pair_centroid", "pair_three"]
NFET_DECKS = ["pair_interdigitated", "pair_centroid"]
PFET_DECKS = ["pair_three"]
VDD = 1.8
FIGURES = ["offset_mv", "vga", "vgb"]
GATE = 0.6

# Both gates are set by sources, which also carry the bench's side currents through the diode connections.
STAND_INS = {
    "pair": """
.subckt {cell} da db ga gb s b
vga ga s {gate}
vgb gb s {{{gate} + offset}}
.ends {cell}
""",
    "without_gb_port": """
.subckt {cell} da db ga s b
vga ga s {gate}
.ends {cell}
""",
    "without_gb_source": """
.subckt {cell} da db ga gb s b
vga ga s {gate}
.ends {cell}
""",
}


# The pfet stand-in holds each gate below the common source, which the pfet bench puts on vdd.
PFET_STAND_INS = {name: text.replace("vga ga s", "vga s ga").replace("vgb gb s", "vgb s gb") for name, text in STAND_INS.items()}


def bench(deck):
    lines = (ROOT / "benches" / "primitives" / f"{deck}.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[1:start]), lines[start + 1 : end]


def run(deck, folder, offset_mv=0.0, stand_in="pair", control=None):
    circuit, deck_control = bench(deck)
    stand_ins = PFET_STAND_INS if deck in PFET_DECKS else STAND_INS
    cell = stand_ins[stand_in].format(cell=deck, gate=GATE)
    params = {"vdd": VDD, "offset": f"{offset_mv}e-3"}
    return ngspice.run(cell + circuit, control or deck_control, folder, measures=FIGURES, params=params)


# offsets either side of the 0.5 mV limit, in both orders
@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("offset_mv", [0.51, -0.51, 0.49, -0.49])
def test_offset_is_the_magnitude(deck, offset_mv, tmp_path):
    values = run(deck, tmp_path / "build" / "run", offset_mv)
    assert values["offset_mv"] == pytest.approx(abs(offset_mv), abs=1e-4)
    if deck in PFET_DECKS:
        assert values["vga"] == pytest.approx(VDD - GATE, abs=1e-9)
        assert values["vgb"] == pytest.approx(VDD - GATE - offset_mv * 1e-3, abs=1e-9)
    else:
        assert values["vga"] == pytest.approx(GATE, abs=1e-9)
        assert values["vgb"] == pytest.approx(GATE + offset_mv * 1e-3, abs=1e-9)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("stand_in", ["without_gb_port", "without_gb_source"])
def test_stand_in_without_node_fails(deck, stand_in, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(deck, tmp_path / "build" / "run", stand_in=stand_in)


@pytest.mark.parametrize("deck", DECKS)
def test_missing_print_fails(deck, tmp_path):
    _, control = bench(deck)
    control = [line for line in control if not line.startswith("print")]
    with pytest.raises(ngspice.SimulationError, match="gave no offset_mv"):
        run(deck, tmp_path / "build" / "run", control=control)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("pair_absent", tmp_path / "build" / "run")


def test_decks_state_the_same_current_per_side():
    statements = {}
    for deck in NFET_DECKS:
        circuit, _ = bench(deck)
        found = re.findall(r"^\.param iside=\S+$", circuit, re.MULTILINE)
        assert len(found) == 1, deck
        statements[deck] = found[0]

        # both sides fed from vdd at iside
        feeds = [line.split() for line in circuit.splitlines() if line.lower().startswith("i")]
        assert sorted(words[1:] for words in feeds) == [["vdd", "da", "{iside}"], ["vdd", "db", "{iside}"]]
    assert len(set(statements.values())) == 1


def test_pfet_deck_sinks_10_microamps_a_unit_from_each_side():
    circuit, _ = bench("pair_three")
    assert re.findall(r"^\.param iside=\S+$", circuit, re.MULTILINE) == [".param iside=30u"]
    feeds = [line.split() for line in circuit.splitlines() if line.lower().startswith("i")]
    assert sorted(words[1:] for words in feeds) == [["da", "0", "{iside}"], ["db", "0", "{iside}"]]
    assert "xdut da db ga gb vdd vdd pair_three" in circuit
