"""Generator source of kawa_case_xnor_pass, a layout case of the generator."""

FUNCTION = {"Y": "!(A ^ B)"}

# With two spare sites, A and X still clash after both negotiations and the exact repair
SPARE_SITES = 3

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
