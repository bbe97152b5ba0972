"""Generator source of kawa_case_mux_select, a layout case of the generator."""

FUNCTION = {"Y": "(S & A1) | (!S & A0)"}

# With one spare site, the joint model of every net proves that the grid holds no routing
SPARE_SITES = 2

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = (0, 1)

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
