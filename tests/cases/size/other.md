# Sizing of unripple_inv_1

Notes on the sizing, by hand: the widths were set from the kit's inverter.
