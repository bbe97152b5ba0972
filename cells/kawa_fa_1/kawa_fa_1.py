"""Generator source of kawa_fa_1, the 28-transistor mirror full adder at drive 1."""

# Logic, written once here for the Verilog and Liberty views
FUNCTION = {"CO": "(A & B) | (A & CI) | (B & CI)", "S": "A ^ B ^ CI"}

PASS_OUTPUTS = ()
PASS_INPUTS = ()

# Characterisation budget: transients at each corner, widened windows included
TRANSIENT_LIMIT = 1800

# The flat model is not proved within any practical rlimit, so the placer orders these groups alone
# and then places them as blocks.
GROUPS = {
    "carry": ["MN0", "MN1", "MN2", "MN3", "MN4", "MP0", "MP1", "MP2", "MP3", "MP4"],
    "sum": ["MN5", "MN6", "MN7", "MN8", "MN9", "MN10", "MN11", "MP5", "MP6", "MP7", "MP8", "MP9", "MP10", "MP11"],
    "outputs": ["MN12", "MP12", "MN13", "MP13"],
}

# Six spare sites make 24. At 23 the joint model of eleven nets is UNKNOWN at ROUTE_LIMIT once every
# pin must offer two landings on two tracks.
SPARE_SITES = 6

# In-cell Metal2 on interior tracks 3 to 21 of 23 only. With any half of them the joint model proves
# that the cell does not route at 23 or 25 sites, so it misses the half that the block should keep.
METAL2_TRACKS = list(range(3, 22))

PLACE_LIMIT = 1_000_000_000
ROUTE_LIMIT = 60.0
ROUTE_ROUNDS = 120
