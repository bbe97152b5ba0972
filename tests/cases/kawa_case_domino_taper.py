"""Generator source of kawa_case_domino_taper, a layout case of the generator."""

FUNCTION = {"Z": "!CLK | (A & B & C)"}

# One spare site: with none, make cases fails with net B finding no path around the blocked metal.
SPARE_SITES = 1

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
