"""Generator source of kawa_case_or4_step, a layout case of the generator."""

FUNCTION = {"Z": "A | B | C | D"}

# The width step sits at the contacted pitch that the placer proves. The negotiation does not settle
# here, so few rounds are spent before the joint model closes it.
SPARE_SITES = 0

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 20
