"""Generator source of kawa_case_aoi21, a layout case of the generator."""

FUNCTION = {"Y": "!((A1 & A2) | B1)"}

# One spare site: with none, the joint model of every net is INFEASIBLE under the pin rule.
SPARE_SITES = 1

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = (0,)

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
