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
its top edge at y = 3300. The widest devices are 930 (NMOS, down to the
substrate tap's pSD space) and 1240 (PMOS, down to the NWell and pSD
enclosures). A wider device is refused with the template's limit in the
error. Every device is sg13_lv_nmos or sg13_lv_pmos with L = 130.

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

Metal1 and Metal2 run on these rows:

| y | Use |
|---|---|
| 520 | lower track, the nearest Metal1 row to the VSS rail that keeps M1.e |
| 920, 1260 | NMOS contact rows |
| 1680 | poly contacts, pin row |
| 1260, 2100 | pin rows (1260 is also an NMOS contact row) |
| 2470, 2810, 3150 | PMOS contact rows |

Metal2 also has the block's horizontal tracks at y = 420 j. Via1 sits only
where a Metal2 row meets a Metal1 row. The pin rows are the rows that fall on
the block's 420 nm tracks. A pin is a Metal1 bar on one of them that reaches
from a column to the nearest x = 480 k, at most half a site away, and covers
that track crossing with a Via1 pad, so that the block's router lands a via
inside the pin.

Columns are the contacted diffusions and the gate centre lines, merged where a
contact pad may overhang its column. A gate contact shifted off its column
takes its channel-row wires from its own far edge, so the column beside it
stays free. A diffusion contact takes its Metal1 end caps along x or along y,
and a via takes its Metal1 end caps along one axis and its Metal2 end caps
along the other, whichever leaves the neighbours room. Poly contacts take
their end caps along y.

## Cells

Each cell's generator source (cells/CELL/CELL.py) holds its limits. The
placer's limit is a Z3 rlimit count, the router's is a CP-SAT deterministic
time for each net, and each of the two negotiations has a number of rounds.
The figures below come from the build reports (build/report/CELL.json) that
`make cells` wrote in the CI run of commit 6b51355 (`.ci/run` on a clean
clone, two cores).

| Cell | Devices | Placed width | Spare sites | Width | Z3 rlimit used / limit | Rounds used / limit | CP-SAT per net, most used / limit |
|---|---|---|---|---|---|---|---|
| kawa_xor2tg_1 | 6 | 6 sites (2560 of Activ extent) | 1 | 7 sites | 192071 / 20000000 | 13 / 120 | 0.06 / 30 s |
| kawa_fa_1 | 28 | 18 sites (8250 of Activ extent) | 5 | 23 sites | 97208455 / 1000000000 | 177 / 240 | 0.13 / 60 s |

kawa_fa_1 is placed in three groups (carry, sum and outputs) because the flat
model is not proved within a practical rlimit. At the block level the placer
minimises, after breaks and width, the spans of the nets that reach into more
than one block, so that COB, the carry block's output, need not cross the
whole cell to reach its gates in the sum block.

Neither cell routes at fewer spare sites. With `SPARE_SITES` set one lower in
each generator source at commit f386d49, `python -m kawa cells` failed
kawa_xor2tg_1 with A, B, AN and Y still clashing after 120 rounds and the
exact repair, and kawa_fa_1 with VSS and X1 still clashing after 240 rounds and
the exact repair.

## Generator cases

The cases in tests/cases are netlists that we wrote to test the generator, not
library cells. `make cases` builds them under build/cases and runs `signoff run
signoff/kawa_cases.toml --only drc,lvs,lef,abutment`, so the kit's deck judges
their layout. The table gives what each case holds and its width in the CI run
of commit 6b51355, in which all of them passed drc, lvs, lef and abutment.

| Case | What it holds | Spare sites | Width |
|---|---|---|---|
| kawa_case_and2_step | a 640/840 NAND2 sharing VSS and VDD with a 740/1120 inverter, so width steps at the contacted pitch | 0 | 5 sites |
| kawa_case_or4_step | a 640 nm NOR4 sharing VSS with a 740 nm inverter, a step at the contacted pitch with 70 nm of rounding room per column gap | 0 | 7 sites |
| kawa_case_stack_taper | a precharged NAND3 whose stack tapers 840/740/640, so width steps at the stepped uncontacted pitch of 430 | 0 | 4 sites |
| kawa_case_domino_taper | a precharged NAND4 with a tapered stack and an output inverter, so steps at both pitches | 1 | 7 sites |
| kawa_case_gap_block | a PMOS-only block placed between two blocks with NMOS | 2 | 12 sites |
| kawa_case_gap_pass | the same arrangement with other nets, which routes without spare sites | 0 | 11 sites |
| kawa_case_inv_wide | an inverter at the template's widest devices, NMOS 930 and PMOS 1240 | 0 | 3 sites |

Two cases need spare sites because the router does not close them at the
width that the placer proves. With `SPARE_SITES` lowered in their generator
sources at commit f386d49, `python -m kawa cases` failed kawa_case_domino_taper
at 0 with net B finding no path, and kawa_case_gap_block with Y and Z still
clashing at 0 and with net C finding no path at 1. tests/test_cases.py expects
both failures at 0 spare sites, and signoff/pending lists them. The placement of
both gap cases is checked without spare sites by tests/test_cases.py, whose
row neighbours must keep the distances of the table above. The placer of
commit 3bd9aa3, whose block model spaced only neighbouring blocks, put the
NMOS across the middle block 870 nm apart in kawa_case_gap_block and 790 nm
apart in kawa_case_gap_pass (kawa.place.place with the cases' groups),
against 1020 for a break.

## Where the generator differs from the plan

- The router does not solve one CP-SAT model for the whole cell. The nets
  first negotiate for room with quick shortest-path trees, paying more each
  round for what they take from each other, until no two nets clash. A place
  that stays contested grows dearer by 8 clash costs a round. If that does not
  settle within the cell's rounds, the negotiation starts again at 32. The
  build report of kawa_fa_1 counts 177 rounds, so its first negotiation used
  all of its 120 and the second settled after 57. Each net
  is then solved exactly in CP-SAT, one connection at a time, with the other
  nets' metal blocked, and only OPTIMAL passes. If the negotiation runs out of
  rounds, the nets that still clash are ripped up together and solved exactly
  around the rest. The plan's single model for the whole cell is not
  built.
- The exact models minimise one weighted length rather than Metal2 length,
  vias and length in turn. Metal2 counts four times its length and a via
  counts as 10 um of Metal1.
- Each pin has one access point. The second point that the plan asks for
  where the width allows is not placed yet.
- Cells are widened by spare sites after placement, shared out evenly between
  the poly columns, to give the router room. The placed width and the final
  width are both reported. The room that rounding up to whole sites leaves is
  shared out in the same way, also at 0 spare sites.
- The block level of the placer has a third objective, the spans of the nets
  shared between blocks, which the plan does not name.
