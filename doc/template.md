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

The pin rows are the rows that fall on the block's 420 nm tracks. A pin is a
Metal1 bar on one of them that reaches from a column to the nearest x = 480 k,
at most half a site away, and covers that track crossing with a Via1 pad, so
that the block's router lands a via inside the pin. Once the cell is routed,
each port gets a second such point at another crossing wherever one fits: on a
node that the net already draws, less than a site from its column, as far from
the first point as the net reaches.

Metal2 runs only on the block's own tracks, so that every piece of it lies
inside the wire of one track: the vertical tracks at x = 480 k inside the cell
(Metal2 is the technology LEF's vertical layer) and the horizontal tracks at
y = 420 j. A via sits where a vertical track crosses a Metal1 row, and its
Metal1 pad reaches over to the column that it serves, as a pin's does. Under a
vertical track the via takes its Metal2 end caps along y, under a horizontal
one along x, so its Metal2 is never wider than the 200 nm wire. The cell edges
(x = 0 and x = w) carry no Metal2, because the neighbour shares those tracks.

The build report counts each cell's Metal2 length and the tracks that it
takes: a track is taken where a 200 nm wire on it would come closer than
Mn.b (210) to the cell's Metal2, anywhere along the cell.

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
for each net, an integer flow from its first terminal to every other one, so
that whatever it draws is connected. It keeps one net on each resource,
nothing of another net beside it, one option of each terminal and one poly
contact on each poly column, and every notch filled. It has no objective, so
OPTIMAL means that it found a drawing, and the exact per-net models then
shorten each net around the others. A piece of metal under the least area is
cut off and that net solved again alone, and failing that, all of them. The
search runs without its LP relaxation and with one presolve pass. On
kawa_case_and4 at its placed width that took 1.9 deterministic seconds
against 6.1 with CP-SAT's defaults, in scratch builds before commit 402c4b3. INFEASIBLE for all nets is a proof
that our grid holds no routing of the placed cell at that width, and UNKNOWN at
the cell's limit fails the cell as before.

## Cells

Each cell's generator source (cells/CELL/CELL.py) holds its limits. The
placer's limit is a Z3 rlimit count, the router's is a CP-SAT deterministic
time for each model, and each of the two negotiations has a number of rounds.
The figures below come from the build reports (build/report/CELL.json) of
`make JOBS=4` at commit 25e248f. In the CI run of commit 394372f (`.ci/run`
on a clean clone, two cores), `make cells` printed build times of 16.5 s for
kawa_xor2tg_1 and 80.6 s for kawa_fa_1, built side by side, with the same
widths and solver figures.

| Cell | Devices | Placed width | Spare sites | Width | Z3 rlimit used / limit | Rounds used / limit | CP-SAT per net, most used / limit | Joint models |
|---|---|---|---|---|---|---|---|---|
| kawa_xor2tg_1 | 6 | 6 sites (2560 of Activ extent) | 0 | 6 sites | 192071 / 20000000 | 255 / 400 | 0.002 / 30 s | none |
| kawa_fa_1 | 28 | 18 sites (8250 of Activ extent) | 5 | 23 sites | 97208443 / 1000000000 | 232 / 240 | 0.014 / 60 s | none |

The kawa_fa_1 row is that of `make JOBS=4` at commit c85bce8, after the carry
gate was sized for the chain (kawa_fa_1 notes). The wider devices kept the
placement, the routing and the figures of the Metal2 table below, and the Z3
count moved from 97208455 to 97208443. The paragraphs below about 18 to 22
sites come from the equal widths before that sizing.

Before the router's density work (the CI run of commit 62931ec), kawa_fa_1
took 24 sites with six spare sites, and kawa_xor2tg_1 already routed at 6.
kawa_fa_1 now takes 41.7 um2 instead of 43.5 um2.

kawa_fa_1 is placed in three groups (carry, sum and outputs) because the flat
model is not proved within a practical rlimit. At the block level the placer
minimises, after breaks and width, the spans of the nets that reach into more
than one block, so that COB, the carry block's output, need not cross the
whole cell to reach its gates in the sum block.

kawa_fa_1 misses the target of 19 sites. At 18 and 19 sites, the joint model
of every net on the grid without the tall gate wires was INFEASIBLE within 2.6
deterministic seconds. Its core of conflicting constraints was the output
inverter: its input contact (SB) sits between the VSS column and S at the cell
edge, 255 to 270 nm from each, and the channel row to its left is the gate
contact of COB. With the tall wires, 21 sites are UNKNOWN after the cell's 60
deterministic seconds. These come from builds with `SPARE_SITES` lowered in
scratch copies of commit 402c4b3.

The router closes kawa_fa_1 at 22 sites (the negotiation settles in its second
run, 238 of 240 rounds), but that layout joins pin A with a Metal2 strap along
y = 2.1 um from x = 2.3 to 7.1 um. Three iterations of the probe block's
detailed router then left six Metal2 shorts between the nets on A and the
carry chain from CO to the next CI, and the run at 64 iterations was still at
four after its twelfth. At 23 sites the same three iterations end with no
violation. The cell is therefore kept at 23 sites, one less than before.
These probe runs used flow/probe/probe.tcl with its iterations set to 3 in a
scratch copy, at commit c42e9fd.

Neither cell closes on Metal1 alone. With `METAL2 = False` added to scratch
copies of the sources at commit 6852eab, kawa_xor2tg_1 failed at 0 and 2
spare sites and kawa_fa_1 at 6 and 8, each with three to ten nets still
clashing after both negotiations and the exact repair.

## Metal2 and pin access

The build report of each cell counts its Metal2 and the block tracks that it
takes (see Routing grid). The access places are those at which OpenROAD's pin
access finds access points on a pin, counted once where it finds one on Metal1
and one on Metal2 at the same x and y. `pytest tests/test_pin_access.py` runs
it on every committed LEF in R0 and MX with flow/make_tracks.tcl and fails
below two places on any signal pin. Both orientations gave the same counts.
The figures come from the build reports of `make JOBS=4` at commit 25e248f
and from `kawa.access.measure` on the LEFs that it built. The sized kawa_fa_1
of commit c85bce8 gave the same figures.

| Cell | Metal2 | Vias | Vertical tracks taken | Horizontal tracks taken | Access places per pin |
|---|---|---|---|---|---|
| kawa_xor2tg_1 | 7.47 um | 8 | 5 of 7 | 8 of 10 | A 1, B 8, Y 4 |
| kawa_fa_1 | 36.36 um | 21 | 22 of 24 | 8 of 10 | A 21, B 5, CI 9, CO 4, S 5 |

In the CI run of commit 6852eab, before the router's density work, they were
7.95 um, 9 vias and A 4, B 5, Y 5 for kawa_xor2tg_1, and 28.56 um, 18 vias, 21
of 25 vertical tracks and A 19, B 4, CI 13, CO 3, S 3 for kawa_fa_1.

Both cells still take most of the block's tracks somewhere along their width,
where the kit's cells, which use Metal1 alone, take none. signoff/pending
lists this as generator:metal2_tracks.

Before this, the LEF wrote a pin's Metal2 as an obstruction. kawa_fa_1 joined
the two pads of CO with a Metal2 strap, which the OBS turned into a cover over
every Via1 landing on the pads, so OpenROAD found no access point on CO. The
fault `pin_metal_obstruction` plants that abstract again and must fail the
pin access test. Since the routing of commit 3185047, pin Y of
kawa_xor2tg_1 keeps two access places on Metal1 without its Metal2, so that
test no longer catches it, and signoff/pending lists the miss. The fault
`pin_metal_obstruction_port` plants the same patch, and the abstract test of
pin Metal2 (tests/test_abstract.py) catches it.

The pin access test also builds every case of signoff/kawa_cases.toml into a
temporary folder, as `python -m kawa cases` does with two workers, and runs
pin access on each case in R0 and MX with the same limit of two places. It
does not read build/cases, so `make test` passes before `make cases` has run.
The table gives the counts from `kawa.access.measure` on the LEFs that `make
cases JOBS=3` built at commit bd23238, for kawa_case_gap_block on its LEF
from `kawa.cell.build` at commit 25e248f, and for the two folded cases on those
of `make cases JOBS=3` at commit fc19b77. R0 and MX gave the same counts.

| Case | Access places per pin |
|---|---|
| kawa_case_and2_step | Z 4, A 4, B 0 |
| kawa_case_or4_step | Z 5, A 3, B 12, C 0, D 3 |
| kawa_case_stack_taper | Y 4, A 0, B 3, CLK 5 |
| kawa_case_domino_taper | Z 3, A 4, B 4, C 3, CLK 11 |
| kawa_case_gap_block | Y 9, Z 18, A 0, B 0, C 13 |
| kawa_case_gap_pass | Y 11, Z 18, A 9, B 4, C 4 |
| kawa_case_inv_wide | Y 3, A 11 |
| kawa_case_aoi21 | Y 5, A1 4, A2 4, B1 5 |
| kawa_case_oai21 | Y 4, A1 3, A2 0, B1 0 |
| kawa_case_xnor_pass | Y 6, A 12, B 3 |
| kawa_case_mux_select | Y 5, A0 0, A1 0, S 3 |
| kawa_case_and4 | Y 5, A 3, B 11, C 0, D 3 |
| kawa_case_fold_inv | Y 6, A 1 |
| kawa_case_fold_carry | CO 6, A 3, B 5, CI 8 |

Two kinds of short pin show up. A bare Metal1 gate pad with another net's
Metal1 185 nm above and below is one (B of kawa_case_and2_step, A of
kawa_case_stack_taper, A2 and B1 of kawa_case_oai21). The other is a pin whose
track crossings are all under another net's Metal2. The LEF covers that Metal2
with an obstruction, so no Via1 can land on the pin. A1 of kawa_case_mux_select,
under the Metal2 of SN, was the first of these, and the denser routing of the
joint model and the tall gate wires added most of the others. Each short pin
in each orientation is a strict expected failure of the test, and
signoff/pending lists them as generator:case_pin_access.

We tried keeping other nets' Metal2 off the via landing of every pin point
inside the router, as a spacing conflict between the pin point and that
Metal2. kawa_xor2tg_1 then no longer routed at 6 sites (the joint model was
UNKNOWN at its limit with 100 to 300 rounds per negotiation), so only the
second pin points keep to that rule. A of kawa_xor2tg_1 has one access place
in its committed LEF, against four before this issue, and signoff/pending
lists it as generator:library_pin_access.

## Probe block

flow/probe holds a small block that exercises the cells in a real router:
26 sg13g2_dfrbpq_1, a 4-bit ripple of kawa_fa_1 and four kawa_xor2tg_1, each
fed by kit buffers and read by a kit inverter (a pass output never drives a
pass input). The netlist (probe.v) is structural, and the block is placed and
routed without timing, since it was written before our cells had Liberty. `make probe` places and routes it with OpenROAD from the
committed LEFs at 64% utilisation on our own tracks, with Metal4 straps that
drop via stacks onto the rails across the cells, and streams it out with our
built GDS. signoff's routed check reads its database and GDS. The script fails
unless the detailed router and its report both count zero violations.

In the CI run of commit 6852eab (`make probe`, called by `make signoff`), the
block held 46 cells and 255 fillers in a core of 2476.7 um2 at 63.4%
utilisation. Detailed routing (seed 17, at most 64 iterations) ended its first
iteration with no violation and 1184 um of wire, and signoff's routed check
passed: both cells used, DRC clean in the kit's deck and LVS matched.

## Generator cases

The cases in tests/cases are netlists that we wrote to test the generator, not
library cells. `make cases` builds them under build/cases and runs `signoff run
signoff/kawa_cases.toml --only drc,lvs,lef,abutment`, so the kit's deck judges
their layout.

The table gives what each case holds, its widths and its build time in the CI
run of commit 394372f (`.ci/run` on a clean clone, two cores, two cases at a
time), in which all twelve passed drc, lvs, lef and abutment. The build time
is the wall time that `python -m kawa cases` printed for each case.
The widths before are those of the CI run of commit 62931ec, and for the last
three rows those of `make cases JOBS=2` at commit 5c26947.

| Case | What it holds | Devices | Placed | Width before | Width | Build time |
|---|---|---|---|---|---|---|
| kawa_case_and2_step | a 640/840 NAND2 sharing VSS and VDD with a 740/1120 inverter, so width steps at the contacted pitch | 6 | 5 sites | 5 | 5 | 3.4 s |
| kawa_case_or4_step | a 640 nm NOR4 sharing VSS with a 740 nm inverter, a step at the contacted pitch | 10 | 7 sites | 9 | 7 | 15.4 s |
| kawa_case_stack_taper | a precharged NAND3 whose stack tapers 840/740/640, so width steps at the stepped uncontacted pitch of 430 | 4 | 4 sites | 4 | 4 | 1.4 s |
| kawa_case_domino_taper | a precharged NAND4 with a tapered stack and an output inverter, so steps at both pitches | 7 | 6 sites | 8 | 8 | 2.7 s |
| kawa_case_gap_block | a PMOS-only block placed between two blocks with NMOS | 9 | 10 sites | 12 | 11 | 119.4 s |
| kawa_case_gap_pass | the same arrangement with other nets | 9 | 11 sites | 15 | 14 | 27.0 s |
| kawa_case_inv_wide | an inverter at the template's widest devices, NMOS 930 and PMOS 1240 | 2 | 3 sites | 3 | 3 | 0.3 s |
| kawa_case_aoi21 | a two-input AOI (AOI21) at the widths of the kit's drive-1 cells, NMOS 740 and PMOS 1120 | 6 | 5 sites | 5 | 5 | 1.5 s |
| kawa_case_oai21 | a two-input OAI (OAI21) at the same widths | 6 | 5 sites | 5 | 5 | 1.8 s |
| kawa_case_xnor_pass | an XNOR from two input inverters, two transmission gates onto X and a restoring output inverter | 10 | 8 sites | 11 | 8 | 16.6 s |
| kawa_case_mux_select | a two-input mux from a select inverter, two tristate inverters onto Z and an output inverter | 12 | 8 sites | 10 | 10 | 7.9 s |
| kawa_case_and4 | a NAND4 onto Z and an output inverter | 10 | 7 sites | 8 | 7 | 10.9 s |
| kawa_case_fold_inv | an inverter whose NMOS (2 x 600) and PMOS (2 x 1000) are both folded | 2 in 4 fingers | 4 sites | | 4 | 0.5 s |
| kawa_case_fold_carry | a mirror adder's carry gate with CI's devices (2 x 650, 2 x 800) and the output inverter (2 x 740, 2 x 1120) folded | 12 in 16 fingers | 11 sites | | 11 | 24.7 s |

The two folded cases came with the mirror adder's sizing, and their widths
and build times are those of `make cases JOBS=3` at commit fc19b77, where all
fourteen cases passed drc, lvs, lef and abutment. The kit's LVS matches each
pair of fingers with its schematic device of ng=2. The placer puts the
fingers of the carry case's MN2 and MP2 apart, on either side of the A and B
stacks, which costs no break, because the fingers are in parallel.

kawa_case_xnor_pass, kawa_case_mux_select and kawa_case_and4 are our dense
cases for the router's density work, with inverted nets inside the cell, at
NMOS 740 and PMOS 1120. The AOI21 and OAI21
gates are 130 nm like those of the other cases, although the kit's drive-1
OAI draws 150 nm.

kawa_case_or4_step, kawa_case_and4 and kawa_case_xnor_pass now route at the
width that the placer proves. Their negotiation does not settle, so their
sources give each negotiation 20 rounds, and the joint model closes them in
0.5 to 2.1 deterministic seconds. kawa_case_gap_block routes one site over its
placed width, and most of its build time goes to the joint model (24
deterministic seconds).

Four cases still need spare sites, and each generator source says what fails
with fewer. For kawa_case_domino_taper and kawa_case_mux_select, the joint
model of every net proves that our grid holds no routing at the placed width
or one site more. kawa_case_gap_pass fails there on UNKNOWN at its limit, and
kawa_case_gap_block at its placed width too. tests/test_cases.py expects each
of these failures, and signoff/pending lists them as
generator:case_without_spare_sites and generator:case_one_spare_site.

kawa_case_gap_block and kawa_case_gap_pass take longer than the 20 s that
each case may take, and `make cases` took 188 s against its 2 minutes.
kawa_case_fold_carry, which routes at its placed width with 3 deterministic
seconds in the joint model, takes 24.7 s.
signoff/pending lists both as generator:case_build_time.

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
- A port gets its second pin point only where one fits beside the finished
  routing and no other net's Metal2 covers its via landing. signoff/pending
  lists the ports that have one point only.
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
