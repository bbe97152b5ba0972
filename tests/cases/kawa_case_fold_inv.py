"""Generator source of kawa_case_fold_inv, a layout case of the generator."""

FUNCTION = {"Y": "!A"}

SPARE_SITES = 0

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
