"""Generator source of kawa_xor2tg_1, the six-transistor transmission-gate XOR of type A."""

# Logic, written once here for the Verilog and Liberty views
FUNCTION = {"Y": "A ^ B"}

# Y is driven through the transmission gate from B and through the pair from A and AN. The
# characterisation must hold each static pass input with sg13g2_inv_1, the weakest driver that the
# datasheet allows on a pass input, because that driver's resistance is in series with the gate.
PASS_OUTPUTS = ("Y",)
PASS_INPUTS = ("A", "B")

# One spare site gives the router room for the crossings of B, Y and AN. With none, make cells
# fails with A, B, AN and Y still clashing after both negotiations and the exact repair.
SPARE_SITES = 1

# Solver limits: Z3 rlimit count, CP-SAT deterministic seconds per net, rounds of each negotiation
PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
