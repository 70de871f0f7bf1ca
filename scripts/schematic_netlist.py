"""The schematic cells as one netlist, in the order and form that signoff gives its benches."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the sense array with its sub-blocks first, then the other library cells
CELLS = ["header_pair", "sense_inverter", "sense_array", "lane_dff", "delay_line", "clock_buffers", "vref_decap"]


def cell_lines(cell):
    lines = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
    return [line for line in lines if line.strip() and not line.startswith("*") and not line.startswith(".include")]


def netlist(edit=None):
    """Every cell's lines, each passed through edit(cell, line) when it is given."""
    out = []
    for cell in CELLS:
        for line in cell_lines(cell):
            out.append(edit(cell, line) if edit else line)
    return "\n".join(out) + "\n"
