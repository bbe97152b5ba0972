# Cell template

Every kawa-carry cell sits on the kit's CoreSite rows and abuts the
sg13g2_stdcell cells on both sides. The numbers below were read from the kit's
shipped cell GDS, and kawa/template.py holds them. `pytest
tests/test_template.py` compares them with sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_xor2_1, and holds the routing rows below to their numbers. All values
are in nm, with y measured from the cell's lower edge and x from its left edge
(w is the cell width).

## Row

| Item | Value |
|---|---|
| Site | CoreSite, 480 x 3780 |
| Cell width | a whole number of sites |
| Boundary | prBoundary from (0, 0) to (w, 3780) |
| VSS rail | Metal1, y = -220 to 220, x = 0 to w |
| VDD rail | Metal1, y = 3560 to 4000, x = 0 to w |
| Substrate tap | Activ y = -150 to 150 under pSD y = -180 to 180 (pSD x = -70 to w + 70) |
| Well tap | Activ y = 3630 to 3930, no pSD |
| Tap contacts | Cont at x = 240 + 480 k on both taps |
| NWell | y = 1750 to 4170, x = -240 to w + 240 |
| pSD over the PMOS | y = 1760 to 3600, x = -70 to w + 70 |

Because the wells, the implant and the taps run from edge to edge with the
same numbers in every cell, two cells abut in either orientation.

## Devices

The NMOS Activ is aligned to its top edge at y = 1410 and the PMOS Activ to
its top edge at y = 3300. The widest fingers are 930 (NMOS, down to the
substrate tap's pSD space) and 1240 (PMOS, down to the NWell and pSD
enclosures). A wider device is folded in the schematic, as the kit writes it:
`w` is the total width and `ng` the number of fingers, so
`MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2` (kawa_case_fold_inv)
is two fingers of 1000. The placer places each finger as a device of its own
(MP0.1 and MP0.2), and a group that names MP0 takes both. The fingers usually end up side by side
around a shared diffusion, but nothing requires it, because they are in
parallel either way. Fingers that are row neighbours share one poly contact,
and a poly strap along the channel row (y = 1680, as wide as the gate is long)
joins their gate lines, so the router has one gate terminal less to reach.
Fingers placed apart keep a contact each. The kit's LVS sums the parallel fingers back into one
device, and the devices bench counts schematic transistors, so a folded
transistor is still one. A finger wider than the limit above, or a total that
does not split into 5 nm steps, is refused with the reason in the error.
Multiples (`m`) are refused; write them as devices of their own. Every device
is sg13_lv_nmos or sg13_lv_pmos with L = 130.

The placer keeps these centre-to-centre distances, all derived from the kit's
rule table:

| Between | Distance | From the rules |
|---|---|---|
| Two gates around a contacted diffusion | 510 | Gat.a + 2 Cnt.f + Cnt.a |
| Two gates around an uncontacted diffusion | 310 | Gat.a + Gat.b |
| Two gates of different widths around a shared diffusion, at least | 430 | Gat.a + Act.c + Gat.d |
| Two gates on either side of a diffusion break | 1020 | 2 (Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c) + Act.b |
| Gate to the end of its contacted Activ | 405 | Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c |
| Activ to the cell edge | 110 | the larger of Act.b / 2 and pSD.c less the 70 pSD overhang |
| Two poly contact pads | 480 | Cnt.a + 2 Cnt.d + Gat.b |
| A poly contact pad to another gate's centre line | 395 | Cnt.a / 2 + Cnt.d + Gat.b + Gat.a / 2 |

A poly contact may sit on its gate's centre line or 85 to either side. Only
the cell width is rounded up to whole sites; the devices are placed to the
5 nm grid. `pytest tests/test_place.py` holds the placer to every number in
this table (test_spacing_from_rules, test_shared_pitch).

Where two devices of different widths share a diffusion, the Activ steps
between them. The kit's deck measures Act.c (0.23) from every gate edge to the
Activ edge that faces it, so the wider device's Activ reaches at least Act.c
past its gate, and the step must stay Gat.d (0.07) from the narrower gate's
poly. At the contacted pitch the step therefore sits 40 nm past the middle of
the diffusion. The uncontacted pitch of 310 leaves no room for a step, so the
placer widens it to 430 wherever the widths differ. Spacing holds between row
neighbours even where a block of the two-level placer between them has no
device in that row.

## Routing grid

Metal1 runs on these rows:

| y | Use |
|---|---|
| 520 | lower track, the nearest Metal1 row to the VSS rail that keeps M1.e |
| 920, 1260 | NMOS contact rows |
| 1680 | poly contacts, pin row |
| 1260, 2100 | pin rows (1260 is also an NMOS contact row) |
| 2470, 2810, 3150 | PMOS contact rows |

The pin rows are the rows that fall on the block's 420 nm tracks. A pin point
is a Metal1 pad over a track crossing (x = 480 k) in one of them, reaching over
from a column, and it is exactly the Metal1 of a Via1 in one of its two
directions (290 x 210 or 210 x 290), so the block's via lands wholly on the
pin. Every port has two pin points on two different vertical tracks. The first
sits at the crossing nearest one of its columns, at most half a site away, and
the second at any crossing less than a site from one. Each point also keeps
other nets' Metal2 at least Mn.b (210) away from the 200 x 290 Metal2 pad that
the block's via would draw there. These are hard constraints of every model of
the router (below), and the router checks the finished routing against them,
so a cell that can't give them at its width fails, and its source takes one
more site. For example, kawa_xor2tg_1 gives A landings at (960, 2100) and
(2880, 1680).

Metal2 runs only on the block's own tracks, so that every piece of it lies
inside the wire of one track: the vertical tracks at x = 480 k inside the cell
(Metal2 is the technology LEF's vertical layer) and the horizontal tracks at
y = 420 j. A via sits where a vertical track crosses a Metal1 row, and its
Metal1 pad reaches over to the column that it serves, as a pin's does. Under a
vertical track the via takes its Metal2 end caps along y, under a horizontal
one along x, so its Metal2 is never wider than the 200 nm wire. The cell edges
(x = 0 and x = w) carry no Metal2, because the neighbour shares those tracks.

A cell's source may name the interior tracks (numbered from 1 at x = 480) that
its Metal2 may take, as `METAL2_TRACKS`. Its Metal2 then runs only on those,
its vias reach over to the nearest of them (at most a site away), and a
horizontal piece joins only two named tracks that are neighbours, so the cell
takes no other track from the block. Without the setting, Metal2 runs on the
tracks nearest the device columns, as before.

The build report counts each cell's Metal2 length and the tracks that it
takes: a track is taken where a 200 nm wire on it would come closer than
Mn.b (210) to the cell's Metal2, anywhere along the cell. It also lists each
pin's landings, and any piece of pin Metal2 that the block can't reach along a
vertical track, because other nets' Metal2 comes within Mn.b of a wire from it
to the top edge and of one to the bottom edge.

Columns are the contacted diffusions and the gate centre lines, merged where a
contact pad may overhang its column. A gate contact shifted off its column
takes its channel-row wires from its own far edge, so the column beside it
stays free. Such a wire touches only that contact, so the router draws the
two together. Each such wire also comes as tall as the contact's pad (260
instead of 160). A wire that leaves the neighbour column along y would
otherwise meet the pad with a notch 25 to 45 nm wide, and the tall wire fills
it. A diffusion contact takes its Metal1 end caps along x or along
y, whichever leaves the neighbours room. Poly contacts take their end caps
along y.

Two pieces of one net closer than the space rule make a notch unless metal
fills the gap between them. The router counts a gap as filled by the wires of
its row or column that span it, or by any one resource whose metal covers the
whole gap, such as a tall gate wire.

## Routing

The nets first negotiate for room with quick shortest-path trees, paying more
each round for what they take from each other, until no two nets clash. Each
net is then solved exactly in CP-SAT, one connection at a time, with the other
nets' metal blocked, and only OPTIMAL passes. If the negotiation runs out of
rounds, the nets that still clash are ripped up and solved exactly around the
rest, one at a time. Nets that still clash after that are solved jointly in
one CP-SAT model (kawa/route/joint.py): first alone, with every other net's
metal kept, then with every net that draws within one and a half sites of a
clash, then all nets.

The joint model has a Boolean for each resource that each net may draw and,
for each terminal of each net but its first, a flow of Booleans from the first
terminal (or from the rails of a supply), so that whatever it draws is
connected. It keeps one net on each resource, nothing of another net beside
it, one option of each terminal, a port's two pin points on two tracks, one
poly contact on each poly column, and every notch filled. It has no objective,
so OPTIMAL means that it found a drawing, and the exact per-net models then
shorten each net around the others. A piece of metal under the least area is
cut off and that net solved again alone, and failing that, all of them. The
search runs without its LP relaxation and with one presolve pass.

The flow was one integer per wire and direction for all terminals of a net
until the pin rule came in. With it, the joint model of kawa_xor2tg_1 at seven
sites was still UNKNOWN after 120 deterministic seconds, while the Boolean flow
for each terminal decided it in 4 to 10 (scratch runs before commit d93bdf0).
INFEASIBLE for all nets is a proof that our grid holds no routing of the placed
cell at that width, and UNKNOWN at the cell's limit fails the cell as before.

## Cells

Each cell's generator source (cells/CELL/CELL.py) holds its limits. The
placer's limit is a Z3 rlimit count, the router's is a CP-SAT deterministic
time for each model, and each of the two negotiations has a number of rounds.
The figures below come from the build reports (build/report/CELL.json) of
`make signoff JOBS=4` at commit 9a55c8d, which printed build times of 20.6 s
for kawa_xor2tg_1 and 30.6 s for kawa_fa_1, built side by side on this
machine.

| Cell | Devices | Placed width | Spare sites | Width | Metal2 tracks | Z3 rlimit used / limit | Rounds used / limit | CP-SAT per net, most used / limit | Joint models |
|---|---|---|---|---|---|---|---|---|---|
| kawa_xor2tg_1 | 6 | 6 sites (2560 of Activ extent) | 1 | 7 sites | 4 to 6 | 192071 / 20000000 | 400 / 400 | 0.001 / 30 s | 8.22 s |
| kawa_fa_1 | 28 | 18 sites (8250 of Activ extent) | 6 | 24 sites | 3 to 21 | 97208443 / 1000000000 | 150 / 240 | 0.009 / 60 s | none |

Both cells took a site more under the pin rule (Routing grid). kawa_xor2tg_1
at six sites, with its Metal2 on tracks 3 to 5, is proved INFEASIBLE by the
joint model of all nets. kawa_fa_1 at 23 sites, with its Metal2 on tracks 3 to
21, leaves the joint model of ten nets UNKNOWN at the cell's 60 deterministic
seconds. Before the rule the cells were 6 and 23 sites wide, and kawa_fa_1 now
takes 43.5 um2 instead of 41.7 um2, still below the 47.2 um2 of its kit rival.

kawa_fa_1 is placed in three groups (carry, sum and outputs) because the flat
model is not proved within a practical rlimit. At the block level the placer
minimises, after breaks and width, the spans of the nets that reach into more
than one block, so that COB, the carry block's output, need not cross the
whole cell to reach its gates in the sum block.

kawa_fa_1 misses the target of 19 sites. Before the pin rule, with the equal
widths of the first sizing, the joint model of every net at 18 and 19 sites
(on the grid without the tall gate wires) was INFEASIBLE within 2.6
deterministic seconds. Its core was the output inverter, whose input contact
(SB) sits between the VSS column and S at the cell edge, 255 to 270 nm from
each. With the tall wires, 21 sites were UNKNOWN after the cell's 60
deterministic seconds (builds with `SPARE_SITES` lowered in scratch copies of
commit 402c4b3). At 22 sites it routed, but a Metal2 strap of pin A along
y = 2.1 um left the probe block's detailed router with Metal2 shorts between A
and the carry chain (flow/probe/probe.tcl with 3 iterations in a scratch copy
of commit c42e9fd).

Neither cell closes on Metal1 alone. With `METAL2 = False` added to scratch
copies of the sources at commit 6852eab, kawa_xor2tg_1 failed at 0 and 2
spare sites and kawa_fa_1 at 6 and 8, each with three to ten nets still
clashing after both negotiations and the exact repair.

## Metal2 and pin access

The build report of each cell counts its Metal2 and the block tracks that it
takes (see Routing grid). The access places are those at which OpenROAD's pin
access finds access points on a pin, counted once where it finds one on Metal1
and one on Metal2 at the same x and y. Of those, a place counts as on the pin
only where the metal of the via that pin access ranks first for it lies wholly
inside the pin's merged metal on that layer. `pytest tests/test_pin_access.py`
runs it on every committed LEF in R0 and MX with flow/make_tracks.tcl and
fails below two places on the pin on any signal pin. Both orientations gave
the same counts. The figures come from the build reports of `make signoff
JOBS=4` at commit 9a55c8d and from `kawa.access.measure` on its LEFs. The
figures before come from commit 6d42ee2, measured the same way.

| Cell | Metal2 | Vias | Interior vertical tracks taken | Horizontal tracks taken | Access places per pin, all / on the pin |
|---|---|---|---|---|---|
| kawa_xor2tg_1 | 4.06 um | 5 | 3 of 6 | 8 of 10 | A 3/2, B 4/2, Y 5/2 |
| kawa_fa_1 | 34.40 um | 20 | 18 of 23 | 8 of 10 | A 21/2, B 5/3, CI 6/2, CO 6/2, S 3/3 |
| kawa_xor2tg_1 at 6d42ee2 | 7.47 um | 8 | 5 of 5 | 8 of 10 | A 1/0, B 8/2, Y 4/0 |
| kawa_fa_1 at 6d42ee2 | 36.36 um | 21 | 22 of 22 | 8 of 10 | A 21/2, B 5/0, CI 9/1, CO 4/3, S 5/1 |

kawa_xor2tg_1 keeps half of its interior tracks free. kawa_fa_1 does not, and
with its Metal2 held to any half of them the joint model proves that it does
not route at 23 or 25 sites, so signoff/pending lists it as
generator:metal2_tracks. The strap of CI in kawa_fa_1 is also boxed in by
other nets' Metal2 on every track that it covers (generator:boxed_pin_metal2).

Before the LEF wrote all of a pin's net as its port, it wrote a pin's Metal2
as an obstruction, and OpenROAD found no access point on CO of kawa_fa_1. The
fault `pin_metal_obstruction` plants that abstract again, and the pin access
test catches it on kawa_xor2tg_1, whose Y keeps one place on the pin. The
fault `pin_metal_obstruction_port` plants the same patch, and the abstract
test of pin Metal2 (tests/test_abstract.py) catches it.

The pin access test also builds every case of signoff/kawa_cases.toml into a
temporary folder, as `python -m kawa cases` does with two workers, and runs
pin access on each case in R0 and MX with the same limit of two places on the
pin. It does not read build/cases, so `make test` passes before `make cases`
has run. The table gives the counts on the LEFs of `make cases JOBS=6` at
commit 3e5f144. R0 and MX gave the same counts.

| Case | Access places per pin, all / on the pin |
|---|---|
| kawa_case_and2_step | Z 7/3, A 3/2, B 3/2 |
| kawa_case_or4_step | Z 6/2, A 3/3, B 3/3, C 3/2, D 3/3 |
| kawa_case_stack_taper | Y 5/2, A 3/3, B 3/3, CLK 6/2 |
| kawa_case_domino_taper | Z 6/2, A 3/3, B 3/3, C 3/2, CLK 5/3 |
| kawa_case_gap_block | Y 8/1, Z 9/2, A 7/3, B 4/4, C 10/2 |
| kawa_case_gap_pass | Y 8/2, Z 17/2, A 4/2, B 3/2, C 5/2 |
| kawa_case_inv_wide | Y 4/3, A 3/3 |
| kawa_case_aoi21 | Y 5/4, A1 3/2, A2 3/2, B1 3/2 |
| kawa_case_oai21 | Y 13/2, A1 3/2, A2 3/3, B1 3/3 |
| kawa_case_xnor_pass | Y 3/3, A 15/1, B 15/2 |
| kawa_case_mux_select | Y 4/2, A0 4/3, A1 3/2, S 4/2 |
| kawa_case_and4 | Y 4/2, A 3/3, B 3/3, C 3/3, D 3/3 |
| kawa_case_fold_inv | Y 7/2, A 3/3 |
| kawa_case_fold_carry | CO 3/2, A 9/2, B 3/1, CI 11/4 |

Three case pins have one place on the pin, although the router gave each two
landings. At the other landing the pin's own Metal2 covers the crossing, so
OpenROAD offers a Via2 onto that Metal2 there instead, and the Via2's 210 nm
pad hangs 5 nm over our 200 nm wire. For example, A of kawa_case_xnor_pass has
its landings at (1440, 1680) and (3360, 1680), and at the second its own via
(Metal2 3215 1580 3505 1780) takes the place. Each of these pins in each
orientation is a strict expected failure of the test, and signoff/pending
lists them as generator:case_pin_access.

## Probe block

flow/probe holds a small block that exercises the cells in a real router:
26 sg13g2_dfrbpq_1, a 4-bit ripple of kawa_fa_1 and four kawa_xor2tg_1, each
fed by kit buffers and read by a kit inverter (a pass output never drives a
pass input). The netlist (probe.v) is structural, and the block is placed and
routed without timing. `make probe` places and routes it with OpenROAD from the
committed LEFs on our own tracks, with Metal4 straps that drop via stacks onto
the rails across the cells, four times: at 64% and at 85% utilisation, each
with our cells and with a kit-only version of the same netlist (each
kawa_fa_1 as two sg13g2_xor2_1 and one sg13g2_mux2_1, each kawa_xor2tg_1 as
sg13g2_xor2_1), which probe.tcl writes from probe.v. signoff's routed check
reads our block at 64%, streamed out with our built GDS.

The detailed router is told that a via into a Metal1 pin must lie wholly on
the pin (`-via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1`),
which is what our pins promise. Without it, OpenROAD also takes vias whose
Metal1 hangs off a pin, on kit cells as well as ours (19 such vias on kit pins
of the kit-only block at 64%, with the off-pin check pointed at kit cells in a
scratch run before commit 2331032). After
each run of our cells, `python -m kawa.probe off-pin` reads the routed DEF and
fails on any Metal1 wire at one of our pins and on any Via1 there whose Metal1
is not wholly on the pin's merged metal. A run fails unless the detailed
router and its report both count zero violations and the off-pin check finds
nothing.

`make probe` prints a table of the four runs, which it also writes to
build/probe/probe_table.txt. These are the figures of `make signoff JOBS=4` at
commit 9a55c8d, with our cells first and the kit-only block second.

| Utilisation | Wire length | Ratio | Place to route | Ratio | Violations after each iteration |
|---|---|---|---|---|---|
| 64% (0.637 / 0.634) | 1264 / 1214 um | 1.04 | 9.2 / 3.5 s | 2.63 | 1, 1, 1, 0 / 1, 0 |
| 85% (0.841 / 0.844) | 1560 / 1553 um | 1.00 | 9.0 / 4.0 s | 2.25 | 3, 1, 0 / 1, 0 |

The off-pin check found nothing on either of our blocks. Most of our
place-to-route time goes to pin access. At commit 6d42ee2, before the pin
rule, the 85% block of our cells did not route (one Metal2 violation left
after 64 iterations, next to a landing of B of kawa_fa_1), and the off-pin
check found 12 off-pin shapes at 8 pins in each block (the probe and check of
commit 2331032, without the via rule, on the LEFs of 6d42ee2).

## Generator cases

The cases in tests/cases are netlists that we wrote to test the generator, not
library cells. `make cases` builds them under build/cases and runs `signoff run
signoff/kawa_cases.toml --only drc,lvs,lef,abutment`, so the kit's deck judges
their layout.

The table gives what each case holds, its widths and its build time in `make
cases JOBS=6` at commit 3e5f144 on this machine, in which all fourteen passed
drc, lvs, lef and abutment. The build time is the wall time that `python -m
kawa cases` printed for each case, six at a time. The widths before are those
of the CI run of commit 394372f, before the pin rule.

| Case | What it holds | Devices | Placed | Width before | Width | Build time |
|---|---|---|---|---|---|---|
| kawa_case_and2_step | a 640/840 NAND2 sharing VSS and VDD with a 740/1120 inverter, so width steps at the contacted pitch | 6 | 5 sites | 5 | 6 | 1.6 s |
| kawa_case_or4_step | a 640 nm NOR4 sharing VSS with a 740 nm inverter, a step at the contacted pitch | 10 | 7 sites | 7 | 9 | 9.4 s |
| kawa_case_stack_taper | a precharged NAND3 whose stack tapers 840/740/640, so width steps at the stepped uncontacted pitch of 430 | 4 | 4 sites | 4 | 5 | 2.4 s |
| kawa_case_domino_taper | a precharged NAND4 with a tapered stack and an output inverter, so steps at both pitches | 7 | 6 sites | 8 | 8 | 5.9 s |
| kawa_case_gap_block | a PMOS-only block placed between two blocks with NMOS | 9 | 10 sites | 11 | 13 | 57.9 s |
| kawa_case_gap_pass | the same arrangement with other nets | 9 | 11 sites | 14 | 12 | 50.4 s |
| kawa_case_inv_wide | an inverter at the template's widest devices, NMOS 930 and PMOS 1240 | 2 | 3 sites | 3 | 4 | 0.5 s |
| kawa_case_aoi21 | a two-input AOI (AOI21) at the widths of the kit's drive-1 cells, NMOS 740 and PMOS 1120 | 6 | 5 sites | 5 | 6 | 2.2 s |
| kawa_case_oai21 | a two-input OAI (OAI21) at the same widths | 6 | 5 sites | 5 | 6 | 4.5 s |
| kawa_case_xnor_pass | an XNOR from two input inverters, two transmission gates onto X and a restoring output inverter | 10 | 8 sites | 8 | 10 | 12.3 s |
| kawa_case_mux_select | a two-input mux from a select inverter, two tristate inverters onto Z and an output inverter | 12 | 8 sites | 10 | 10 | 15.4 s |
| kawa_case_and4 | a NAND4 onto Z and an output inverter | 10 | 7 sites | 7 | 8 | 17.1 s |
| kawa_case_fold_inv | an inverter whose NMOS (2 x 600) and PMOS (2 x 1000) are both folded | 2 in 4 fingers | 4 sites | 4 | 4 | 0.5 s |
| kawa_case_fold_carry | a mirror adder's carry gate with CI's devices (2 x 650, 2 x 800) and the output inverter (2 x 740, 2 x 1120) folded | 12 in 16 fingers | 11 sites | 11 | 12 | 45.9 s |

The kit's LVS matches each pair of fingers with its schematic device of ng=2.
The placer puts the fingers of the carry case's MN2 and MP2 apart, on either
side of the A and B stacks, which costs no break, because the fingers are in
parallel. kawa_case_xnor_pass, kawa_case_mux_select and kawa_case_and4 are our
dense cases, with inverted nets inside the cell, at NMOS 740 and PMOS 1120. The
AOI21 and OAI21 gates are 130 nm like those of the other cases, although the
kit's drive-1 OAI draws 150 nm.

The pin rule widened eleven cases by one or two sites, and kawa_case_gap_pass
now routes at 12 sites where it needed 14. Each source keeps the spare sites
that its case needs and lists, as `FAILS_WITH_SPARE_SITES`, the narrower widths
at which the router must still fail: the old width, and the placed width and
one site more for kawa_case_domino_taper, kawa_case_gap_block and
kawa_case_mux_select, which needed spare sites before. `python -m
kawa cases` routes each of those once after the builds and fails if one
routes. In the run above every one failed as listed, each in 1.0 to 72.3 s.
All but one are proofs that our grid holds no routing (INFEASIBLE), and
kawa_case_gap_pass at its placed 11 sites is UNKNOWN at its limit. It is
UNKNOWN at 13 sites as well, between two widths that route. signoff/pending
lists these as generator:case_without_spare_sites,
generator:case_one_spare_site and generator:case_pin_rule_widths.

The runs widened and2_step, stack_taper and or4_step, so the kit's deck no
longer judges their width steps at the pitch that the placer proves.
tests/test_cases.py still holds the compact placement of stack_taper to the
rule table.

Three cases take longer than the 20 s that each case may take
(kawa_case_gap_block 57.9 s, kawa_case_gap_pass 50.4 s and
kawa_case_fold_carry 45.9 s), and `make cases` with its expected failures and
the kit's deck took 137 s against its 2 minutes. signoff/pending lists them as
generator:case_build_time.

The placement of both gap cases is checked without spare sites by
tests/test_cases.py, whose row neighbours must keep the distances of the table
in Devices. The placer of commit 3bd9aa3, whose block model spaced only
neighbouring blocks, put the NMOS across the middle block 870 nm apart in
kawa_case_gap_block and 790 nm apart in kawa_case_gap_pass (kawa.place.place
with the cases' groups), against 1020 for a break.

## Where the generator differs from the plan

- The joint model covers only the nets that still clash after the
  negotiation and the exact repair, then their window, then the whole cell,
  rather than every net from the start (see Routing). It has no objective,
  and the exact per-net models shorten its trees afterwards.
- The exact models minimise one weighted length rather than Metal2 length,
  vias and length in turn. Metal2 counts four times its length and a via
  counts as 10 um of Metal1.
- A cell may name the interior tracks that its Metal2 takes, and its Metal2
  then runs along a row only between two named neighbours. With that, the
  router has no separate price for the tracks that a cell takes.
- The plan keeps a cell's Metal2 on the block's horizontal tracks. Those meet
  a Metal1 row, where a via can sit, only at y = 1260, 1680 and 2100. With the
  vertical Metal2 wires and their vias taken out of kawa/route.py (since split
  into the kawa/route package, whose grid module now builds them) in a scratch
  copy of commit 6852eab, kawa_xor2tg_1 failed at 0 and 2 spare sites and
  kawa_fa_1 at 6 and 8. Metal2 therefore also runs on the vertical tracks,
  which is the technology LEF's direction for Metal2. Horizontal Metal2 costs
  METAL2_ACROSS (10) more per length, because it cuts every vertical track
  that it crosses.
- Metal2 also keeps away from the rails by Mn.b plus the Metal2 pad of a
  via on the rail, so that a power grid may drop a via stack on the rail
  anywhere, as the probe block's straps do. The tracks at y = 420 and 3360
  carry no Metal2.
- Cells are widened by spare sites after placement, shared out evenly between
  the poly columns, to give the router room. The placed width and the final
  width are both reported. The room that rounding up to whole sites leaves is
  shared out in the same way, also at 0 spare sites.
- The block level of the placer has a third objective, the spans of the nets
  shared between blocks, which the plan does not name.
