"""Generator source of kawa_fa_1, the 28-transistor mirror full adder at drive 1."""

# Logic, written once here for the Verilog and Liberty views
FUNCTION = {"CO": "(A & B) | (A & CI) | (B & CI)", "S": "A ^ B ^ CI"}

PASS_OUTPUTS = ()
PASS_INPUTS = ()

# Characterisation budget: transients at each corner, widened windows included
TRANSIENT_LIMIT = 1400

# The flat model is not proved within any practical rlimit, so the placer orders these groups alone
# and then places them as blocks.
GROUPS = {
    "carry": ["MN0", "MN1", "MN2", "MN3", "MN4", "MP0", "MP1", "MP2", "MP3", "MP4"],
    "sum": ["MN5", "MN6", "MN7", "MN8", "MN9", "MN10", "MN11", "MP5", "MP6", "MP7", "MP8", "MP9", "MP10", "MP11"],
    "outputs": ["MN12", "MP12", "MN13", "MP13"],
}

# Five spare sites make 23. With the equal widths before the carry gate was sized, 22 routed but a Metal2
# strap of A across 4.8 um left the probe block's router shorting A to the carry chain, 21 was UNKNOWN at
# ROUTE_LIMIT, and at 18 and 19 the output inverter's input contact had no way in between VSS and S.
# The sized cell has been built at 23 only.
SPARE_SITES = 5

PLACE_LIMIT = 1_000_000_000
ROUTE_LIMIT = 60.0
ROUTE_ROUNDS = 120
