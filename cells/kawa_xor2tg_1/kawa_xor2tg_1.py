"""Generator source of kawa_xor2tg_1, the six-transistor transmission-gate XOR of type A."""

from kawa import kit

# Logic, written once here for the Verilog and Liberty views
FUNCTION = {"Y": "A ^ B"}

# Y is driven through the transmission gate from B and through the pair from A and AN, so the
# resistance of whatever drives a static pass input is in series with the gate. The Liberty holds
# static inputs with ideal sources, as signoff's arcs re-simulates them. The chain bench (notes.md)
# times two cells in series with every input held or driven by sg13g2_inv_1, and one cell whose A
# is driven by sg13g2_buf_4 with B held by sg13g2_inv_1.
PASS_OUTPUTS = ("Y",)
PASS_INPUTS = ("A", "B")

# Four sg13g2_inv_1 inputs and the wire of the kit's default wire load at a fanout of four, both from
# the kit's typical Liberty, in pF. The pass inputs' capacitance is taken with the gate on and Y at
# this load, which their driver charges through the gate.
FANOUT = 4
MAX_CAPACITANCE = {"Y": round(FANOUT * kit.pin_capacitance("sg13g2_inv_1", "A") + kit.wire_capacitance(FANOUT), 4)}

# Table indices. Y's delay and transition bend strongly between 1 fF and its max_capacitance, and where
# Y follows the input through the gate its transition follows the input's, so the greatest over A's or
# B's two states has a corner that moves with load. Both axes are therefore finer than the kit's: the
# kit's seven transitions with each gap split in two geometric steps, the second in three and the first
# (0.0186 to 0.0966 ns) in six, and nine loads up to max_capacitance.
SLEW_INDEX = (0.0186, 0.0245, 0.0322, 0.0424, 0.0558, 0.0734, 0.0966, 0.1175, 0.143, 0.174, 0.2394, 0.3294,
              0.4594, 0.6408, 0.8996, 1.263, 1.7796, 2.5074)
LOAD_INDEX = {"Y": (0.001, 0.002, 0.003, 0.005, 0.007, 0.01, 0.013, 0.017, MAX_CAPACITANCE["Y"])}

# Characterisation budget: transients at each corner, widened windows included
TRANSIENT_LIMIT = 1400

# One spare site. At the placed six sites the joint model proves that no routing gives every pin two
# landings on two tracks.
SPARE_SITES = 1

# In-cell Metal2 on interior tracks 4 to 6 only (x = 1.92 to 2.88 um), so that the block keeps the
# other three. With tracks 1 to 3 the joint model proves that the cell does not route.
METAL2_TRACKS = [4, 5, 6]

# Solver limits: Z3 rlimit count, CP-SAT deterministic seconds per net, rounds of each negotiation.
# At 60 and 120 rounds B, AN and Y still clash after both negotiations and the exact repair; at 200
# the second negotiation settles.
PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 200
