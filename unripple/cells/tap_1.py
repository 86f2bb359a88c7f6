"""Well and substrate tap"""

from unripple.cell import Cell

# A tap with its keep-outs needs 0.47 um, so the cell is two sites wide.
CELL = Cell(name="unripple_tap_1", inputs=[], outputs={}, role="tap", sites=2, kit="sky130_fd_sc_hd__tapvpwrvgnd_1")
