"""The router's errors."""


class RouteError(Exception):
    pass


class Infeasible(RouteError):
    """One net finds no tree: no usable option, no path, or metal that it can't fix. The repair tries the
    nets in another order."""
