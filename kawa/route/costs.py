"""What the router's trees pay, in grid steps (5 nm) of Metal1, and the limits of its negotiation.

A Metal1 wire costs its length in grid steps (kawa.geometry.GRID), Metal2 costs METAL2_EXTRA times that
more, and a via VIA_COST; Router explains the weights and NetModel.cost applies them.
"""

METAL2_EXTRA = 3
# Metal2 is the block's vertical layer, so a horizontal piece cuts every vertical track that it crosses
# and costs this much more again for its length.
METAL2_ACROSS = 10
VIA_COST = 2000
CLASH_COST = 50
PRESSURE_CAP = 64
# The negotiation starts with contested places growing dearer slowly; if it does not settle within
# its rounds, it starts again with them growing faster.
HISTORY_WEIGHTS = (8, 32)
NOTCH_COST = 4000
