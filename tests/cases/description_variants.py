"""Faulty variants of library descriptions"""

from unripple.cell import Device

INVERTER = [
    Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn"),
    Device("MP", "pfet", d="Y", g="A", s="VPWR", w="wp"),
]

# case: (library cell, changed fields, what the refusal must say)
VARIANTS = {
    "unknown role": ("unripple_inv_1", {"role": "logix"}, "role 'logix' is none of logic, tap, fill"),
    "inputs as a string": ("unripple_inv_1", {"inputs": "A"}, "inputs must be a list of pin names"),
    "outputs as a list": ("unripple_inv_1", {"outputs": ["Y"]}, "outputs must map each output pin to its function"),
    "pin name": ("unripple_inv_1", {"inputs": ["A", "B-1"]}, "inputs holds 'B-1', which is not a pin name"),
    "input twice": ("unripple_inv_1", {"inputs": ["A", "A"]}, "inputs list A twice"),
    "port without device": ("unripple_inv_1", {"inputs": ["A", "B"]}, "port B touches no device"),
    "logic without devices": ("unripple_inv_1", {"devices": [], "nmos_order": [], "pmos_order": []}, "a logic cell needs devices"),
    "fill with a pin": ("unripple_fill_1", {"inputs": ["A"]}, "a fill cell must have no devices and no signal pins"),
    "tap without sites": ("unripple_tap_1", {"sites": None}, "a tap cell must give its width in sites"),
    "device kind": ("unripple_inv_1", {"devices": [INVERTER[0], Device("MP", "nokit", d="Y", g="A", s="VPWR", w="wp")]},
                    "device MP is of kind 'nokit'"),
    "device twice": ("unripple_inv_1", {"devices": [INVERTER[0], INVERTER[0], INVERTER[1]], "nmos_order": ["MN", "MN"]},
                     "device names repeat: MN"),
    "empty net": ("unripple_inv_1", {"devices": [INVERTER[0], Device("MP", "pfet", d="", g="A", s="VPWR", w="wp")]},
                  "the drain of device MP is '', which is not a net name"),
    "no fingers": ("unripple_inv_1", {"devices": [Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn", fingers=0), INVERTER[1]]},
                   "device MN asks for 0 fingers"),
    "start on no net": ("unripple_inv_1", {"start": {"hold": "0"}}, "start names hold, which no device touches"),
    "wide on no net": ("unripple_inv_1", {"wide": ["n9"]}, "wide names n9, which no device touches"),
    "unreadable function": ("unripple_inv_1", {"outputs": {"Y": "!(A"}}, "the function of Y cannot be read"),
    "together on no output": ("unripple_fa_1", {"together": [["CO", "X"]]}, "together names 'X', which is not an output"),
    "together twice": ("unripple_fa_1", {"together": [["CO", "S"], ["S", "SN"]]}, "together names S in two groups"),
    "together alone": ("unripple_fa_1", {"together": [["CO"]]}, "not a list of two or more outputs"),
    "tie without its start": ("unripple_tiehi_1", {"start": {}}, "output HI is floating"),
    "width of no size": ("unripple_inv_1", {"devices": [Device("MN", "nfet", d="Y", g="A", s="VGND", w="wm"), INVERTER[1]]},
                         "width 'wm' of MN cannot be evaluated: no size is named wm"),
    "width as a power": ("unripple_inv_1", {"devices": [Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn ** 2"), INVERTER[1]]},
                         "width 'wn ** 2' of MN cannot be evaluated: 'wn ** 2' is not a number, a size, or + - * / of them"),
    "width as a call": ("unripple_inv_1", {"devices": [INVERTER[0], Device("MP", "pfet", d="Y", g="A", s="VPWR", w="max(wp, 1)")]},
                        "width 'max(wp, 1)' of MP cannot be evaluated: 'max(wp, 1)' is not a number"),
    "garbled width": ("unripple_inv_1", {"devices": [Device("MN", "nfet", d="Y", g="A", s="VGND", w="2 * * wn"), INVERTER[1]]},
                      "width '2 * * wn' of MN cannot be evaluated: invalid syntax"),
    "width over zero": ("unripple_inv_1", {"devices": [Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn / 0"), INVERTER[1]]},
                        "width 'wn / 0' of MN cannot be evaluated: float division by zero"),
}
