"""Filler, 8 sites"""

from unripple.cell import Cell

CELL = Cell(name="unripple_fill_8", inputs=[], outputs={}, role="fill", sites=8, kit="sky130_fd_sc_hd__fill_8")
