"""Generator source of kawa_case_inv_spare, a case whose expected failure routes."""

FUNCTION = {"Y": "!A"}

# The same devices as kawa_case_fold_inv, which routes with no spare site, so the listed failure routes
SPARE_SITES = 1
FAILS_WITH_SPARE_SITES = (0,)

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
