import dataclasses
import itertools

import pytest

from kawa import cell, netlist, order, place
from kawa.__main__ import cell_names
from kawa.place import PlaceError, Spacing
from kawa.template import PSD_OVERHANG, SITE_WIDTH, TemplateError

from conftest import ROOT

XOR = "kawa_xor2tg_1"
CELLS = cell_names(ROOT)


@pytest.fixture(scope="module")
def xor():
    return cell.schematic(ROOT, XOR)


@pytest.fixture(scope="module")
def xor_placement(xor, template):
    return place.place(xor, template, cell.source(ROOT, XOR)["PLACE_LIMIT"])


@pytest.fixture(scope="module")
def xor_best(xor, template):
    return order.search(xor, template)


# Every library cell is placed once per module; kawa_fa_1 takes about 20 s.
@pytest.fixture(scope="module", params=CELLS)
def library_placement(request, template):
    values = cell.source(ROOT, request.param)
    subckt = cell.schematic(ROOT, request.param)
    return values, place.place(subckt, template, values["PLACE_LIMIT"], values.get("GROUPS"))


def mos(name, drain, source):
    return netlist.Mos(name, drain, "G", source, "VSS", "sg13_lv_nmos", 740, 130)


# against the brute-force search
def test_z3_matches_brute_force(xor_placement, xor_best):
    assert xor_placement.extent == xor_best.extent
    assert xor_placement.breaks == xor_best.breaks


def test_brute_force_width_by_hand(rules, xor, xor_best):
    length = 130
    end = length // 2 + rules.nm("Cnt_f") + rules.nm("Cnt_a") + rules.nm("Cnt_c")
    contacted = length + 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a")
    broken = 2 * end + rules.nm("Act_b")
    # Half of Act_b to the cell edge, on the 5 nm grid, unless the pSD overhang needs more
    margin = max(-(-rules.nm("Act_b") // 10) * 5, rules.nm("pSD_c") - PSD_OVERHANG)

    # No xor net qualifies for an uncontacted diffusion, so every shared diffusion is contacted.
    assert not place.eligible_nets(xor)
    devices = {device.name: device for device in xor.devices}
    widths = []
    for row in xor_best.orders:
        nets = [place.sides(devices[name], flip) for name, flip in row]
        gaps = [contacted if left[1] == right[0] else broken for left, right in zip(nets, nets[1:])]
        widths.append(2 * (margin + end) + sum(gaps))

    # The PMOS row has one contacted diffusion and one break: 2 * (110 + 405) + 510 + 1020 = 2560 nm.
    assert (margin, end, contacted, broken) == (110, 405, 510, 1020)
    assert max(widths) == 2 * (110 + 405) + 510 + 1020 == 2560
    assert xor_best.extent == 2560
    assert xor_best.breaks == 1


# rlimit
def test_reported_rlimit_is_enough(xor, template, xor_placement):
    again = place.place(xor, template, xor_placement.rlimit)
    assert again.extent == xor_placement.extent


def test_rlimit_one_short_fails(xor, template):
    proof = place.place(xor, template, cell.source(ROOT, XOR)["PLACE_LIMIT"])
    with pytest.raises(PlaceError, match="rlimit"):
        place.place(xor, template, proof.rlimit - 1)


def test_library_cells_found():
    assert {"kawa_fa_1", "kawa_xor2tg_1"} <= set(CELLS)


def test_library_cell_within_half_limit(library_placement):
    values, placement = library_placement
    assert 0 < placement.rlimit <= values["PLACE_LIMIT"] // 2
    assert placement.width % SITE_WIDTH == 0
    assert placement.width >= placement.extent


# diffusion breaks
@pytest.mark.parametrize("devices, breaks", [
    ([], 0),
    ([mos("M0", "a", "b")], 0),
    ([mos("M0", "a", "b"), mos("M1", "c", "b"), mos("M2", "c", "d")], 0),
    ([mos("M0", "a", "b"), mos("M1", "b", "c"), mos("M2", "x", "y"), mos("M3", "y", "z")], 1),
    ([mos("M0", "hub", "a"), mos("M1", "hub", "b"), mos("M2", "c", "hub")], 1),
])
def test_euler_breaks(devices, breaks):
    assert place.euler_breaks(devices) == breaks


# groups
def test_group_missing_device(xor, template):
    groups = {"left": ["MN0", "MP0", "MN1"], "right": ["MP1", "MN2"]}
    with pytest.raises(PlaceError, match="MP2"):
        place.place(xor, template, 1_000_000, groups)


def test_group_repeats_device(xor, template):
    groups = {"left": ["MN0", "MP0", "MN1", "MP1"], "right": ["MN2", "MP2", "MN0"]}
    with pytest.raises(PlaceError, match="every device once"):
        place.place(xor, template, 1_000_000, groups)


# spreading
@pytest.mark.parametrize("spare_sites", [1, 3])
def test_spread(xor_placement, rules, spare_sites):
    spread = place.spread(xor_placement, spare_sites)
    assert spread.width == xor_placement.width + spare_sites * SITE_WIDTH

    before = {device.name: device for device in xor_placement.devices}
    after = {device.name: device for device in spread.devices}
    for a, b in itertools.combinations(before, 2):
        assert abs(after[a].x - after[b].x) >= abs(before[a].x - before[b].x), (a, b)
    for name, device in after.items():
        assert device.pad - device.x == before[name].pad - before[name].x

    spacing = Spacing.from_rules(rules, 130)
    xs = [device.x for device in spread.devices]
    assert min(xs) - spacing.end - spacing.margin >= 0
    assert max(xs) + spacing.end + spacing.margin <= spread.width


@pytest.mark.parametrize("spare_sites", [-1, 1.5, True, None])
def test_spread_refuses(xor_placement, spare_sites):
    with pytest.raises(PlaceError, match="spare sites"):
        place.spread(xor_placement, spare_sites)


def test_spread_none_keeps_width(xor_placement):
    assert place.spread(xor_placement, 0).width == xor_placement.width


# spacing, against the numbers that doc/template.md gives
def test_spacing_from_rules(rules):
    assert Spacing.from_rules(rules, 130) == Spacing(
        end=405,
        contacted=510,
        uncontacted=310,
        broken=1020,
        stepped=430,
        margin=110,
        pad=150,
        pad_to_pad=480,
        pad_to_line=395,
        reach=85,
    )


@pytest.mark.parametrize("contacted, left, right, pitch", [
    (True, 740, 740, 510),
    (True, 640, 740, 510),
    (False, 740, 740, 310),
    (False, 640, 740, 430),
    (False, 740, 640, 430),
])
def test_shared_pitch(rules, contacted, left, right, pitch):
    assert Spacing.from_rules(rules, 130).shared(contacted, left, right) == pitch


def test_short_gate_refused(rules):
    with pytest.raises(PlaceError, match="Gat.a"):
        Spacing.from_rules(rules, rules.nm("Gat_a") - 10)


# the least width does not depend on the schematic's device order
def test_search_input_order_free(xor, template, xor_best):
    reversed_xor = dataclasses.replace(xor, devices=list(reversed(xor.devices)))
    again = order.search(reversed_xor, template)
    assert (again.breaks, again.extent) == (xor_best.breaks, xor_best.extent)


# the block level keeps a net shared between blocks short
def nmos(name, drain, gate, source):
    return netlist.Mos(name, drain, gate, source, "VSS", "sg13_lv_nmos", 740, 130)


SHARED = netlist.Subckt("shared", ["OUT"], {}, [
    nmos("M0", "X", "IN", "P"),
    nmos("M1", "Q", "OUT", "X"),
    nmos("M2", "Z", "OUT", "W"),
])


@pytest.mark.parametrize("groups", [
    {"left": ["M0", "M1"], "right": ["M2"]},
    {"right": ["M2"], "left": ["M0", "M1"]},
])
def test_blocks_keep_shared_net_short(template, groups):
    placed = place.place(SHARED, template, 20_000_000, groups)
    x = {device.name: device.x for device in placed.devices}
    assert abs(x["M1"] - x["M2"]) < abs(x["M0"] - x["M2"])


# folded devices
def inverter(nmos, pmos, ng):
    devices = [netlist.Mos("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", nmos, 130, ng),
               netlist.Mos("MP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", pmos, 130, ng)]
    return netlist.Subckt("inv", ["Y", "A", "VDD", "VSS"], {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}, devices)


def test_fingers_split_the_total_width():
    folded = inverter(1200, 2000, 2).fingers(5)
    assert [(device.name, device.w, device.ng) for device in folded.devices] == [
        ("MN0.1", 600, 1), ("MN0.2", 600, 1), ("MP0.1", 1000, 1), ("MP0.2", 1000, 1)]
    assert {(device.drain, device.gate, device.source) for device in folded.devices} == {("Y", "A", "VSS"), ("Y", "A", "VDD")}


def test_folded_inverter_shares_a_diffusion(template):
    placement = place.place(inverter(1200, 2000, 2), template, 20_000_000)
    assert placement.breaks == 0
    for kind in ("n", "p"):
        first, second = placement.row(kind)
        assert first.right == second.left
        assert first.gate == second.gate == "A"


# Each finger is held to the template's widest single device: 930 nm NMOS.
@pytest.mark.parametrize("nmos, refused", [(1860, False), (1870, True)])
def test_finger_width_limit(template, nmos, refused):
    subckt = inverter(nmos, 2000, 2)
    if refused:
        with pytest.raises(TemplateError, match="nMOS width 935 nm is over the template's 930 nm"):
            place.place(subckt, template, 20_000_000)
    else:
        assert place.place(subckt, template, 20_000_000).breaks == 0


def test_finger_off_grid_refused(template):
    with pytest.raises(PlaceError, match="w=1205 nm in 2 fingers"):
        place.place(inverter(1205, 2000, 2), template, 20_000_000)


def test_multiple_refused(template):
    subckt = inverter(740, 1120, 1)
    subckt.devices[0] = dataclasses.replace(subckt.devices[0], m=2)
    with pytest.raises(PlaceError, match="MN0 has ng=1 m=2"):
        place.place(subckt, template, 20_000_000)


def test_group_takes_every_finger(template):
    subckt = inverter(1200, 2000, 2)
    placement = place.place(subckt, template, 20_000_000, {"n": ["MN0"], "p": ["MP0"]})
    assert sorted(device.name for device in placement.devices) == ["MN0.1", "MN0.2", "MP0.1", "MP0.2"]
    with pytest.raises(PlaceError, match="every device once"):
        place.place(subckt, template, 20_000_000, {"n": ["MN0.1", "MN0"], "p": ["MP0"]})


def test_brute_force_folds_too(template):
    subckt = inverter(1200, 2000, 2)
    assert order.search(subckt, template).extent == place.place(subckt, template, 20_000_000).extent
