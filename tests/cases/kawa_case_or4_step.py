"""Generator source of kawa_case_or4_step, a layout case of the generator."""

FUNCTION = {"Z": "A | B | C | D"}

# Two spare sites: with none or one, the joint model of every net is INFEASIBLE under the pin rule.
SPARE_SITES = 2

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = (0,)

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
# The negotiation does not settle here, so few rounds are spent before the joint model closes it
ROUTE_ROUNDS = 20
