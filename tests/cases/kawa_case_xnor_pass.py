"""Generator source of kawa_case_xnor_pass, a layout case of the generator."""

FUNCTION = {"Y": "!(A ^ B)"}

# The negotiation leaves it clashing, so few rounds are spent before the joint model closes it
SPARE_SITES = 0

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 20
