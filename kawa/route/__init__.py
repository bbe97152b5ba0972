"""Metal1 and Metal2 routing of a placed cell with OR-Tools CP-SAT.

The modules, in the order that they build on each other:

- errors: RouteError, and Infeasible for a net that finds no tree.
- costs: what wires, vias and clashes cost, and the negotiation's weights.
- grid: Grid, every resource that the router may draw (nodes, wires, contacts, vias, pin points), from
  the placement and the template.
- conflicts: Conflicts, which resources no two nets may draw together and which make a notch in one net.
- net: NetModel, one net's tree, quick for the negotiation and exact in CP-SAT for the result.
- joint: JointModel, the nets that still clash solved together in one CP-SAT model, around the others.
- negotiation: Router, which negotiates room between the nets, solves each exactly, repairs clashes,
  fills in contacts and returns the Routing.
- result: Routing, the block tracks that a cell's Metal2 takes and the pins whose Metal2 it boxes in.
"""

from .conflicts import Conflicts, gap_box, notch, related, unbridged
from .costs import CLASH_COST, HISTORY_WEIGHTS, METAL2_ACROSS, METAL2_EXTRA, NOTCH_COST, PRESSURE_CAP, VIA_COST
from .errors import Infeasible, RouteError
from .grid import Grid, Resource, cluster, small_pieces
from .joint import JointModel
from .negotiation import Router
from .net import NetModel
from .result import Routing, boxed_pins, covered_tracks

__all__ = [
    "route", "Routing", "covered_tracks", "boxed_pins", "RouteError", "Infeasible", "Grid", "Resource", "cluster", "small_pieces",
    "Conflicts", "notch", "unbridged", "gap_box", "related", "NetModel", "JointModel", "Router",
    "METAL2_EXTRA", "METAL2_ACROSS", "VIA_COST", "CLASH_COST", "PRESSURE_CAP", "HISTORY_WEIGHTS", "NOTCH_COST",
]


def route(placement, subckt, template, limit, rounds, seed=1, metal2=True, metal2_tracks=None):
    """Route a placed cell: the grid of its resources, then the negotiation between its nets."""
    grid = Grid(placement, subckt, template, metal2, metal2_tracks)
    return Router(grid, limit, rounds, seed).run()
