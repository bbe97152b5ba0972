"""Generator source of kawa_case_fold_inv, a layout case of the generator."""

FUNCTION = {"Y": "!A"}

SPARE_SITES = 0

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = ()

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
