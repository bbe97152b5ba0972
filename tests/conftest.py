import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from kawa import abstract, cell, draw, netlist, place, route, rules as kit_rules
from kawa.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"

# Limits for the small test cells of tests/cases
PLACE_LIMIT = 20_000_000
ROUTE_LIMIT = 60.0
ROUTE_ROUNDS = 20


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()


@pytest.fixture(scope="session")
def template(rules):
    return Template(rules)


# A site more than the placer proves for the small test cells, which need it for two landings on every pin
SPARE_SITES = 1


@pytest.fixture(scope="session")
def routed(template):
    """Place and route a case from tests/cases once per session: (subckt, placement, routing)."""
    done = {}

    def run(name):
        if name not in done:
            subckt = netlist.read(CASES / f"{name}.cdl")
            placement = place.spread(place.place(subckt, template, PLACE_LIMIT), SPARE_SITES)
            routing = route.route(placement, subckt, template, ROUTE_LIMIT, ROUTE_ROUNDS)
            done[name] = subckt, placement, routing
        return done[name]

    return run


@pytest.fixture(scope="session")
def library_cell(template, tmp_path_factory):
    """A library cell placed, routed, drawn and abstracted as make cells does it, once per session:
    (subckt, routing, gds, lef)."""
    done = {}

    def run(name):
        if name not in done:
            _, subckt, _, placement, routing = cell.layout(ROOT, name, template)
            folder = tmp_path_factory.mktemp(name)
            gds, lef = folder / f"{name}.gds", folder / f"{name}.lef"
            draw.draw(placement, routing, template, subckt, gds)
            abstract.write(gds, name, subckt, lef, cell.GENERATOR)
            done[name] = subckt, routing, gds, lef
        return done[name]

    return run


def placed_cell(name, template, folder=None, spare_sites=None):
    """A library cell, or a case with its folder, placed as make cells does: (source values, subckt,
    placement, placement spread by the source's spare sites or the ones given)."""
    values = cell.source(ROOT, name, folder)
    subckt = cell.schematic(ROOT, name, folder)
    placement = place.place(subckt, template, values["PLACE_LIMIT"], values.get("GROUPS"))
    spare = values["SPARE_SITES"] if spare_sites is None else spare_sites
    return values, subckt, placement, place.spread(placement, spare)


def patched_module(patch, module, folder):
    """A copy of one product module with a deliberate test bug applied, loaded beside the original. The
    copy keeps its package, so its relative imports reach the product's other modules."""
    relative = Path(*module.split(".")).with_suffix(".py")
    copy = Path(folder) / relative
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / relative, copy)
    subprocess.run(["patch", "--quiet", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    package, _, leaf = module.rpartition(".")
    spec = importlib.util.spec_from_file_location(f"{package}.patched_{leaf}", copy)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded
