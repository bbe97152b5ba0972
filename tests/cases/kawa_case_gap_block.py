"""Generator source of kawa_case_gap_block, a layout case of the generator."""

# A layout case with no logic view
FUNCTION = {}

# The PMOS-only block sits between the other two, so the NMOS rows meet across it.
GROUPS = {
    "left": ["MN0", "MN1", "MN3", "MP0"],
    "middle": ["MP1"],
    "right": ["MN2", "MN4", "MN5", "MP2"],
}

# Three spare sites: with one or two, the joint model of every net is INFEASIBLE under the pin rule.
SPARE_SITES = 3

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = (0, 1)

PLACE_LIMIT = 50_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
