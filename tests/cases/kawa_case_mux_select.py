"""Generator source of kawa_case_mux_select, a layout case of the generator."""

FUNCTION = {"Y": "(S & A1) | (!S & A0)"}

# With one spare site, VSS and Y still clash after both negotiations and the exact repair
SPARE_SITES = 2

PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 30.0
ROUTE_ROUNDS = 60
