"""Read-path delay calculator for the sky130 SRAM macros."""
