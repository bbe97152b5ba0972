"""Generator source of kawa_case_and4, a layout case of the generator."""

FUNCTION = {"Y": "A & B & C & D"}

# With none, VSS and Y still clash after both negotiations and the exact repair
SPARE_SITES = 1

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
