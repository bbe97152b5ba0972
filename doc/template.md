# Cell template

Every kawa-carry cell sits on the kit's CoreSite rows and abuts the
sg13g2_stdcell cells on both sides. The numbers below were read from the kit's
shipped cell GDS, and kawa/template.py holds them. All values are in nm, with
y measured from the cell's lower edge and x from its left edge (w is the cell
width).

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
enclosures). Every device is sg13_lv_nmos or sg13_lv_pmos with L = 130.

The placer keeps these centre-to-centre distances, all derived from the kit's
rule table:

| Between | Distance | From the rules |
|---|---|---|
| Two gates around a contacted diffusion | 510 | Gat.a + 2 Cnt.f + Cnt.a |
| Two gates around an uncontacted diffusion | 310 | Gat.a + Gat.b |
| Two gates on either side of a diffusion break | 1020 | 2 (Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c) + Act.b |
| Gate to the end of its contacted Activ | 405 | Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c |
| Activ to the cell edge | 110 | the larger of Act.b / 2 and pSD.c less the 70 pSD overhang |
| Two poly contact pads | 480 | Cnt.a + 2 Cnt.d + Gat.b |

A poly contact may sit on its gate's centre line or 85 to either side. Only
the cell width is rounded up to whole sites; the devices are placed to the
5 nm grid.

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
The figures used come from the build report (build/report/CELL.json) of
`make cells`.

| Cell | Devices | Placed width | Spare sites | Width | Z3 rlimit used / limit | Rounds used / limit | CP-SAT per net, most used / limit |
|---|---|---|---|---|---|---|---|
| kawa_xor2tg_1 | 6 | 6 sites (2560 of Activ extent) | 1 | 7 sites | 192071 / 20000000 | 13 / 120 | 0.06 / 30 s |
| kawa_fa_1 | 28 | 18 sites (8250 of Activ extent) | 5 | 23 sites | 97148435 / 1000000000 | 177 / 240 | 0.13 / 60 s |

kawa_fa_1 is placed in three groups (carry, sum and outputs) because the flat
model is not proved within a practical rlimit. At the block level the placer
minimises, after breaks and width, the spans of the nets that reach into more
than one block, so that COB, the carry block's output, need not cross the
whole cell to reach its gates in the sum block. The cell routes at 23 sites.
With one spare site less (22 sites), `make cells` fails with VSS and X1 still
clashing after both negotiations and the exact repair.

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
  width are both reported.
- The block level of the placer has a third objective, the spans of the nets
  shared between blocks, which the plan does not name.
