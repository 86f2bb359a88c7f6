"""Module that describes no cell"""

from unripple.cell import Cell

INVERTER = Cell(name="unripple_no_cell_1", inputs=[], outputs={}, role="fill", sites=1, kit="sky130_fd_sc_hd__fill_1")
