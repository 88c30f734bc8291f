"""Where the kit keeps each view of a macro, and the model header for a corner."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .header import Corner

MACROS = {
    # macro: (words, word bits, column mux)
    "sky130_sram_1kbyte_1rw1r_32x256_8": (256, 32, 2),
    "sky130_sram_2kbyte_1rw1r_32x512_8": (512, 32, 4),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


@dataclass(frozen=True)
class Views:
    macro: str
    spice: Path
    liberty: Path
    lef: Path
    words: int
    word_bits: int
    mux: int

    def check(self) -> "Views":
        for path in (self.spice, self.liberty, self.lef):
            if not path.is_file():
                raise FileNotFoundError(f"{self.macro}: {path} is missing")
        return self


def views(macro: str) -> Views:
    if macro not in MACROS:
        raise KeyError(f"no geometry known for macro {macro}")
    base = pdk_root() / "sky130A" / "libs.ref" / "sky130_sram_macros"
    words, bits, mux = MACROS[macro]
    return Views(macro, base / "spice" / f"{macro}.spice", base / "lib" / f"{macro}_TT_1p8V_25C.lib",
                 base / "lef" / f"{macro}.lef", words, bits, mux).check()


def model_header(corner: Corner) -> str:
    """Device models and temperature for one corner, from the kit's combined library.

    The supply goes into the decks as the parameter `supply`, never `vdd`: with a parameter named vdd, ngspice
    45 (hsa) puts its value in place of the net vdd inside the kit's subcircuits and the bank loses its supply.
    """
    library = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing")
    return f".lib {library} {corner.process}\n.temp {corner.temp:g}\n"
