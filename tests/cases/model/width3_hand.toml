# One vector of the add-one block of width 3, worked by hand from the paper's equations (4) to (11).
# a = 5 (101) and b = 1 (001) with the block carry-in C = 1.
#
# ripple-carry adder with carry-in 0: S0 = 5 + 1 = 6 (110), C0 = 0
# P_i = S0_0 & ... & S0_i: P_0 = 0, P_1 = 0, P_2 = 0, and S*_i = !P_i = 1 at every bit
# bit 1, addonel: X = S0_1 ? P_0 : 0 = 0 (equation (9), S_y = S0 * S_x), Y = !X = S*_1 = 1
#        and the inverter after it gives P_1 = 0
# bit 2, addoneh: X = S0_2 ? S*_1 : 1 = 1 (equation (10), S_p = S*_2), Y = !X = P_2 = 0 (equation (8))
# selects (11): SELN_0 = !(C & P_-1) = !(1 & 1) = 0, SELN_1 = !(C & P_0) = 1, SELN_2 = !(C & P_1) = 1
# sums (5): S_i = C ? (S0_i xnor S*_(i-1)) : S0_i with S*_-1 = 0, so S_0 = !0 = 1, S_1 = (1 xnor 1) = 1,
#        S_2 = (1 xnor 1) = 1, and S = 7 (111): the first zero of S0 is bit 0, so only bit 0 is inverted ((2), (3))
# carry-out: SELN = !(C & P_2) = 1, so CO = C0 = 0, and 5 + 1 + 1 = 7 with no carry (equation (1): S0 + 1 = 7)

[inputs]
a = 5
b = 1
ci = 1

[nets]
b0_s0_0 = 0
b0_s0_1 = 1
b0_s0_2 = 1
b0_s0n_0 = 1
b0_s0n_1 = 0
b0_s0n_2 = 0
b0_c_2 = 0
"b0_slice_1/X" = 0
b0_zs_1 = 1
b0_p_1 = 0
"b0_slice_2/X" = 1
b0_p_2 = 0
b0_seln_0 = 0
b0_seln_1 = 1
b0_seln_2 = 1
b0_selnco = 1
"s[0]" = 1
"s[1]" = 1
"s[2]" = 1
co = 0
