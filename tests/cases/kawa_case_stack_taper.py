"""Generator source of kawa_case_stack_taper, a layout case of the generator."""

FUNCTION = {"Y": "!(CLK & A & B)"}

# No spare sites, so that the width steps sit at the pitch that the placer proves.
SPARE_SITES = 0

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
