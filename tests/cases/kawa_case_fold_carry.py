"""Generator source of kawa_case_fold_carry, a layout case of the generator."""

FUNCTION = {"CO": "(A & B) | (CI & (A | B))"}

# One spare site: with none, the joint model of every net is INFEASIBLE under the pin rule.
SPARE_SITES = 1

# Narrower widths, in spare sites, at which the router must still fail
FAILS_WITH_SPARE_SITES = (0,)

PLACE_LIMIT = 1_000_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60

GROUPS = {
    "carry": ["MN0", "MN1", "MN2", "MN3", "MN4", "MP0", "MP1", "MP2", "MP3", "MP4"],
    "output": ["MN5", "MP5"],
}
