"""Filler, 4 sites"""

from unripple.cell import Cell

CELL = Cell(name="unripple_fill_4", inputs=[], outputs={}, role="fill", sites=4, kit="sky130_fd_sc_hd__fill_4")
