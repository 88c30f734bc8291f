"""Where the kit keeps each view of a macro, and the model header for a corner."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .header import Corner


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    """A macro's organisation, and what was measured on it; a figure that is None is not measured yet."""
    words: int
    word_bits: int
    mux: int
    # precharge cell and column mux of each port's column
    port_cells: dict[int, tuple[str, str]] | None = None
    # history and measured words of the whole-macro reads, and the bit read
    reference_words: tuple[int, int] | None = None
    reference_bit: int | None = None
    # early sense enables of the stage check by corner name or else by process, from the measured clock fall (s),
    # one set a port
    early_offsets: dict[str, tuple[dict[int, float], ...]] | None = None
    # peak RSS of one path-deck worker (GB), for its memory slot
    path_rss_gb: float | None = None
    # the kit's earlier layout of the same organisation, whose Liberty files give the PVTs that this macro's don't
    earlier_layout: str | None = None

    def measured(self, name: str, process: str | None = None):
        """A figure measured on this macro, or its value at one process where it is given by process."""
        value = getattr(self, name)
        if value is None:
            raise KitError(f"{name} is not measured on this macro yet, so kit.MACROS gives none")
        if process is not None:
            if process not in value:
                raise KitError(f"{name} is not measured at process {process} on this macro yet, so kit.MACROS "
                               "gives none")
            value = value[process]
        return value

    def at_corner(self, name: str, corner) -> object:
        """A figure given by corner: the corner's own value where the macro gives one, or else its process's."""
        value = getattr(self, name)
        if value is not None and corner.name in value:
            return value[corner.name]
        return self.measured(name, corner.process)


MACROS = {
    # Whole-macro reads take rows 60 and 100 of column select 1 and bit 21 (physical column 43), so that row,
    # column select and bit all differ from the tables' reads (rows 1 and 5, column select 0, bit 0).
    # The early enables give dV of 0.243 V (port 0) and 0.266 V (port 1) after the opposite data, the middle of
    # the fitted range, and enables 30 ps either side were latch points too (early_points, 2026-12-21). The NMOS
    # column mux holds dint about a threshold below vdd, so dV at EN turns positive only about 0.5 ns after the
    # wordline, and after the same data dout has already moved, so only the read after the opposite data is a
    # latch point. At ff and ss the enables are the path deck's wordline after the clock fall plus the stage deck's
    # wordline-to-EN interval at the middle of the fitted dV range, moved by what that sum missed at tt (+113 ps on
    # port 0, +3 ps on port 1). ff's were taken from its first sweep, whose range on port 0 began at 0.279 V. The
    # finer ff sweep moved that middle from 0.43 to 0.36 V, and they were kept because the stage check recorded
    # with them still has a latch point on both ports (2026-12-22). tt at 1.7 V has its own from the same sum (1.554
    # and 1.951 ns in its build of 2026-12-22), because with tt's the stage bench read 0 on port 0 there.
    "sky130_sram_1kbyte_1rw1r_32x256_8": Macro(
        256, 32, 2, port_cells={0: ("precharge_0", "column_mux"), 1: ("precharge_1", "column_mux_0")},
        reference_words=(121, 201), reference_bit=21,
        early_offsets={"tt": ({0: 1.51e-9, 1: 1.74e-9},), "ff": ({0: 1.30e-9, 1: 1.47e-9},),
                       "ss": ({0: 1.91e-9, 1: 2.25e-9},), "tt_025C_1v70": ({0: 1.67e-9, 1: 1.95e-9},)},
        path_rss_gb=0.15, earlier_layout="sram_1rw1r_32_256_8_sky130"),
    "sky130_sram_2kbyte_1rw1r_32x512_8": Macro(512, 32, 4),
}
DEFAULT_MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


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
    facts = MACROS[macro]
    return Views(macro, base / "spice" / f"{macro}.spice", base / "lib" / f"{macro}_TT_1p8V_25C.lib",
                 base / "lef" / f"{macro}.lef", facts.words, facts.word_bits, facts.mux).check()


# The PVT of each of the kit's macro Liberty files, as their names give it
OWN_PVT = "TT_1p8V_25C"


def pvt_name(corner: Corner) -> str:
    """A corner as the kit's macro Liberty files name it, such as SS_1p8V_25C."""
    whole, _, fraction = f"{corner.vdd:.2f}".partition(".")
    volts = f"{whole}p{fraction.rstrip('0') or '0'}"
    return f"{corner.process.upper()}_{volts}V_{corner.temp:g}C"


@dataclass(frozen=True)
class Reference:
    """The kit's Liberty that a corner is measured against: the macro's own where the kit ships one at the
    corner, else the earlier layout's of the same organisation."""
    path: Path
    layout: str
    own: bool

    @property
    def says(self) -> str:
        return (f"the kit's {self.path.name}" if self.own else
                f"the kit's {self.path.name}, of the earlier layout {self.layout} of the same organisation")


def reference(macro: str, corner: Corner) -> Reference:
    if macro not in MACROS:
        raise KitError(f"unknown macro {macro}; known macros: {', '.join(MACROS)}")
    folder = pdk_root() / "sky130A" / "libs.ref" / "sky130_sram_macros" / "lib"
    pvt = pvt_name(corner)
    if pvt == OWN_PVT:
        found = Reference(folder / f"{macro}_{pvt}.lib", macro, True)
    else:
        earlier = MACROS[macro].measured("earlier_layout")
        found = Reference(folder / f"{earlier}_{pvt}.lib", earlier, False)
    if not found.path.is_file():
        raise KitError(f"corner {corner.name}: the kit ships no Liberty of {found.layout} at {pvt} "
                       f"({found.path} is missing)")
    return found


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
