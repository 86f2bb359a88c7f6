"""Filler, 1 site"""

from unripple.cell import Cell

CELL = Cell(name="unripple_fill_1", inputs=[], outputs={}, role="fill", sites=1, kit="sky130_fd_sc_hd__fill_1")
