"""Generator source of kawa_case_aoi21, a layout case of the generator."""

FUNCTION = {"Y": "!((A1 & A2) | B1)"}

SPARE_SITES = 0

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
