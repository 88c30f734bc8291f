"""Where the kit keeps each view of a macro, and the model header for a corner."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .header import Corner


class KitError(ValueError):
    pass

MACROS = {
    # macro: (words, word bits, column mux)
    "sky130_sram_1kbyte_1rw1r_32x256_8": (256, 32, 2),
    "sky130_sram_2kbyte_1rw1r_32x512_8": (512, 32, 4),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        raise KitError(f"PDK_ROOT is {root}, which holds no sky130A")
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
                raise KitError(f"{self.macro}: {path} is missing")
        return self


def views(macro: str) -> Views:
    if macro not in MACROS:
        raise KitError(f"unknown macro {macro}; known macros: {', '.join(MACROS)}")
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
        raise KitError(f"{library} is missing")
    return f".lib {library} {corner.process}\n.temp {corner.temp:g}\n"


# Corners of sky130_fd_sc_hd's Liberty files, whose names state the PVT the kit ships models for
CORNER_LIBRARIES = "sky130_fd_sc_hd__*.lib"


def shipped_corners() -> list[Corner]:
    folder = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    corners = []
    for path in sorted(folder.glob(CORNER_LIBRARIES)):
        name = path.stem.split("__", 1)[1].removesuffix("_ccsnoise")
        try:
            corners.append(Corner.parse(name))
        except ValueError:
            raise KitError(f"{path}: the file name states no corner") from None
    if not corners:
        raise KitError(f"{folder} holds no {CORNER_LIBRARIES}, whose names give the kit's corners")
    return corners


def check_corner(corner: Corner, shipped: list[Corner]) -> None:
    """The corner's supply and temperature must lie inside those of the kit's shipped corners."""
    supplies = [known.vdd for known in shipped]
    temperatures = [known.temp for known in shipped]
    if not min(supplies) <= corner.vdd <= max(supplies):
        raise KitError(f"corner {corner.name}: supply {corner.vdd:g} V lies outside the kit's corners, "
                       f"{min(supplies):g} to {max(supplies):g} V")
    if not min(temperatures) <= corner.temp <= max(temperatures):
        raise KitError(f"corner {corner.name}: temperature {corner.temp:g} C lies outside the kit's corners, "
                       f"{min(temperatures):g} to {max(temperatures):g} C")
