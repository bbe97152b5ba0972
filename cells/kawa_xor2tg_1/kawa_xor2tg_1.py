"""Generator source of kawa_xor2tg_1, the six-transistor transmission-gate XOR of type A."""

# Logic, written once here for the Verilog and Liberty views
FUNCTION = {"Y": "A ^ B"}

# Y is driven through the transmission gate from B and through the pair from A and AN, so the
# resistance of whatever drives a static pass input is in series with the gate. The Liberty holds
# static inputs with ideal sources, as signoff's arcs re-simulates them; the chain bench (notes.md)
# times the cell with every input held by sg13g2_inv_1 instead.
PASS_OUTPUTS = ("Y",)
PASS_INPUTS = ("A", "B")

# Four sg13g2_inv_1 inputs (2.87 fF each at typ) and 5 fF of wire, in pF. The pass inputs' capacitance
# is taken with the gate on and Y at this load, which their driver charges through the gate.
MAX_CAPACITANCE = {"Y": 0.017}

# Characterisation budget: transients at each corner, widened windows included
TRANSIENT_LIMIT = 500

# No spare sites: the router closes the cell at the width that the placer proves.
SPARE_SITES = 0

# Solver limits: Z3 rlimit count, CP-SAT deterministic seconds per net, rounds of each negotiation.
# At 60 and 120 rounds B, AN and Y still clash after both negotiations and the exact repair; at 200
# the second negotiation settles.
PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 200
