import hashlib
import os
from dataclasses import replace

import pytest

from edgeaccess import flow, full_read, kit, read_path, sense_stage, sequential
from edgeaccess.header import Corner

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
FACTS = kit.MACROS[MACRO]

# Digests of each deck as the builders wrote it before they took a Setup and a stimulus. Every committed run's key
# covers its deck's text, so any change here makes those runs stale.
BEFORE = {
    "path": "532df2ac81076ed2d57994e37345920fe228684ccbdf2a5a07c00439c92f6834",
    "full": "f0527333c76dbf72ab81799c42662a66b4cbeee6a2f721f8262959bfa017a798",
    "sense": "31e9c2dc8752742488668f8d2379ee51d3fedb250edf8008d322a05a8bf5eafa",
    "slice": "6f1fdc870845fe9e22226a380afe8d99c264654abc799ee1d75b5268283d4f8b",
}


@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def digest(text: str) -> str:
    # the kit's folder is written back as $PDK_ROOT so that the digests hold wherever the kit is installed
    return hashlib.sha256(text.replace(os.environ["PDK_ROOT"], "$PDK_ROOT").encode()).hexdigest()


def test_path_deck_text_is_unchanged(setup):
    stimulus = read_path.table_read(setup, 5e-12, flow.C_REF, "opposite")
    assert not stimulus.whole
    assert digest(read_path.path_deck(setup, stimulus).text) == BEFORE["path"]


def test_full_deck_text_is_unchanged(setup):
    stimulus = replace(read_path.table_read(setup, 20e-12, 18e-15, "same"), addresses=FACTS.reference_words,
                       bit=FACTS.reference_bit, whole=True)
    deck = read_path.path_deck(setup, stimulus)
    assert deck.text.startswith("* edgeaccess full deck:")
    assert digest(deck.text) == BEFORE["full"]


def test_sense_deck_text_is_unchanged(setup):
    first, second = read_path.path_reads(setup.views.words, setup.views.mux)
    rows = (first // setup.views.mux, second // setup.views.mux)
    stimulus = sense_stage.SenseStimulus(0, 0, rows, 1, "opposite", flow.C_REF, 0.45e-9)
    deck = sense_stage.sense_deck(setup, stimulus)
    assert deck.text == sense_stage.sense_stage(setup, 0, 0.45e-9, "opposite").text
    assert digest(deck.text) == BEFORE["sense"]


def test_slice_deck_text_is_unchanged(setup):
    case = sequential.Case(0, "setup", "rise", 5e-12, 5e-12)
    offsets = {pin.name: 20e-12 for pin in sequential.port_pins(setup.kit, setup.macro, 0)}
    deck = sequential.slice_deck(setup, sequential.SliceStimulus(case, offsets))
    assert digest(deck.text) == BEFORE["slice"]
