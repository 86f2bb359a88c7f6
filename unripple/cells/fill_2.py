"""Filler, 2 sites"""

from unripple.cell import Cell

CELL = Cell(name="unripple_fill_2", inputs=[], outputs={}, role="fill", sites=2, kit="sky130_fd_sc_hd__fill_2")
