# kawa_fa_1 notes

## Sizing for the carry chain

A ripple adder's delay is set by its carry, so the carry gate of the mirror
adder is sized for CI to CO. The first kawa_fa_1 drew every NMOS at 740 nm and
every PMOS at 1120 nm. The carry gate's A, B and CI devices and the CO inverter
now sit at the widest single finger of the template. The sum gate and the S
inverter keep the old widths, so A, B and CI see almost the same load as
before.

| Devices | Role | Before | Now |
|---|---|---|---|
| MN0, MN1, MN2 | carry pull-down, A and B to X1, CI to COB | 740 | 930 |
| MP0, MP1, MP2 | carry pull-up, A and B to Y1, CI to COB | 1120 | 1240 |
| MN12, MP12 | CO inverter | 740, 1120 | 930, 1240 |
| MN3, MN4, MP3, MP4 | majority branch of the carry gate | 740, 1120 | 740, 1120 |
| MN5 to MN11, MP5 to MP11 | sum gate | 740, 1120 | 740, 1120 |
| MN13, MP13 | S inverter | 740, 1120 | 740, 1120 |

The cell keeps its 28 transistors, its topology and its 18 placed sites. It
was routed in 23 sites (41.731 um2) until the pin rule, and in 24 since (see
Under the pin rule).

## Against the kit composition

The rival bench (doc/rivals.md) sets kawa_fa_1 beside the kit composition of
two sg13g2_xor2_1 and one sg13g2_mux2_1, both RC-extracted, behind
sg13g2_inv_1 drivers and into four sg13g2_inv_1 inputs plus 5 fF. The table
gives the worst delay over states and edges in ps. "Before" is `make rivals`
at commit 2a27337 and "now" is `make rivals` at commit c85bce8 (recorded in
doc/rivals.md by commits 332ebb0 and 46ef482).

| Arc | Before typ | Now typ | Kit typ | Ratio before | Ratio now | Before slow | Now slow | Kit slow | Ratio before | Ratio now |
|---|---|---|---|---|---|---|---|---|---|---|
| CI to CO | 182.3 | 166.6 | 156.5 | 1.16 | 1.06 | 289.7 | 263.7 | 249.7 | 1.16 | 1.06 |
| Chain of four, first CI to last CO | 680.9 | 622.8 | 578.0 | 1.18 | 1.08 | 1084.2 | 987.2 | 923.7 | 1.17 | 1.07 |
| Chain of four, first CI to last S | 764.6 | 717.1 | 553.7 | 1.38 | 1.30 | 1220.3 | 1142.2 | 880.2 | 1.39 | 1.30 |
| CI to S | 266.7 | 262.7 | 164.8 | 1.62 | 1.59 | 426.0 | 419.6 | 258.1 | 1.65 | 1.63 |
| A to CO | 204.9 | 203.1 | 269.1 | 0.76 | 0.75 | 326.0 | 322.7 | 433.7 | 0.75 | 0.74 |
| A to S | 283.9 | 294.4 | 317.7 | 0.89 | 0.93 | 452.8 | 469.5 | 500.9 | 0.90 | 0.94 |
| B to CO | 199.1 | 197.2 | 314.5 | 0.63 | 0.63 | 315.2 | 311.8 | 500.7 | 0.63 | 0.62 |
| B to S | 280.0 | 286.1 | 315.2 | 0.89 | 0.91 | 447.4 | 454.8 | 496.2 | 0.90 | 0.92 |

The carry arcs gain about 9%, and A and B to S lose 2 to 4% because COB now
drives a wider CO inverter. The specification's targets are CI to CO at most
0.85 of the kit and the chain at most 0.80, so both are missed, and
signoff/pending lists them with these ratios.

CI to S stays well behind the kit, because the mirror adder's sum waits for
COB. CI switches the carry gate, COB switches the sum gate's MN8 or MP8, and
SB then drives the S inverter, so the path is three stages. In the kit
composition CI enters the second XOR directly and S is one gate away. The
ratio of about 1.6 is the price of sharing COB between carry and sum, which is
what makes the mirror adder 28 transistors.

## Under the pin rule

Since commit 9a55c8d every pin of the cell offers the block two via landings
on two tracks, and the router needs 24 sites for that (43.546 um2, with its
Metal2 on tracks 3 to 21). The sizes above are unchanged, but the new wiring
reads slower. The table gives the worst delays in ps of `make rivals` at commit
c85bce8 (23 sites) and at commit 9a55c8d (24 sites), recorded in doc/rivals.md.

| Arc | 23 sites typ | 24 sites typ | Kit typ | Ratio at 24 | 23 sites slow | 24 sites slow | Kit slow | Ratio at 24 |
|---|---|---|---|---|---|---|---|---|
| CI to CO | 166.6 | 177.3 | 156.5 | 1.13 | 263.7 | 280.7 | 249.7 | 1.12 |
| Chain of four, first CI to last CO | 622.8 | 666.0 | 578.0 | 1.15 | 987.2 | 1056.1 | 923.7 | 1.14 |
| Chain of four, first CI to last S | 717.1 | 775.9 | 553.7 | 1.40 | 1142.2 | 1237.8 | 880.2 | 1.41 |
| CI to S | 262.7 | 289.5 | 164.8 | 1.76 | 419.6 | 464.0 | 258.1 | 1.80 |
| A to CO | 203.1 | 207.5 | 269.1 | 0.77 | 322.7 | 329.6 | 433.7 | 0.76 |
| A to S | 294.4 | 313.6 | 317.7 | 0.99 | 469.5 | 502.0 | 500.9 | 1.00 |
| B to CO | 197.2 | 204.5 | 314.5 | 0.65 | 311.8 | 323.4 | 500.7 | 0.65 |
| B to S | 286.1 | 308.3 | 315.2 | 0.98 | 454.8 | 492.0 | 496.2 | 0.99 |

The carry arcs lose 6 to 7% and the sum arcs 7 to 10%, which we have not yet
traced to particular nets of the new routing. A and B to CO still beat the kit
composition by a quarter to a third.

## Sizes that were tried and not kept

A width search on the schematic, in a scratch bench that is not part of the
repository and whose figures after extraction proved optimistic (see below),
pointed to two more things than the sizes above. MP0 and MP1 would have to be
about 2 um, which is two fingers each, and the sum gate's CI and COB
devices narrow (400 nm NMOS and 500 nm PMOS), so that CI and COB carry less
gate. Our router closes neither at 23 sites:

| Widths built | Placed | Tried at | Result |
|---|---|---|---|
| MP0, MP1 1.96u ng=2, MN0, MN1 1.65u ng=2, MP2 1.04u, MN2 770, MP12 1080, MN12 930, MP3, MP4, MP7, MP8, MP11 500, MN3, MN4, MN7, MN8, MN11 400 | 20 sites | 23, 24 and 25 sites | joint model UNKNOWN at 60 deterministic seconds |
| the first row with its ten narrow devices at 640 | 20 sites | 23, 24 and 26 sites | UNKNOWN |
| the first row with MN12 1.17u ng=2, MP2 880, MN2 930 and MN0, MN1 930 in one finger | 20 sites | 23 sites | INFEASIBLE for all nets without the strap, UNKNOWN with it |
| the widths now, with MN7 and MN11 at 400 and MP7 and MP11 at 500 | 18 sites | 23 sites | UNKNOWN |
| the widths now, with MN8 and MP8 at 640 and the CO inverter as below | 18 sites | 23 sites | the exact model of SB FEASIBLE at its limit |
| the widths now, with MP2 at 1.60u ng=2 and the CO inverter as below, and ROUTE_ROUNDS at 60 or 200 | 19 sites | 23 sites | UNKNOWN |
| the same with MP2 at 2.00u ng=2 | 19 sites | 23 sites | UNKNOWN |
| the same with MP0 and MP1 at 1.60u ng=2 | 21 sites | 23 and 24 sites | UNKNOWN |

These were builds of the CDL with those widths in scratch copies of commit
8fc9dff and of commit 350e817 or later, which added the poly strap between
neighbouring fingers. The first row failed at all three widths on both, and
the others were built with the strap only.

Two stronger sets routed inside the cell at 23 sites but not in the probe
block. Both keep the widths above and make the CO inverter a drive-2 inverter,
NMOS 1.48u and PMOS 2.24u, each in two fingers, whose gates share one contact
through the poly strap:

| Also changed | Placed | CI to CO (typ, slow) | Chain to last CO | A to S | CI to S | Probe block |
|---|---|---|---|---|---|---|
| nothing else | 18 sites | 1.03, 1.02 | 1.06, 1.05 | 0.99 | 1.71 | OpenROAD's detailed router stopped on a broken connection of a kit buffer's net |
| MP2 at 1.60u in two fingers | 19 sites | 0.99, 0.99 | 1.01, 1.00 | 1.00 | 1.71 | 4 Metal2 violations (3 shorts and one spacing) left after 24 iterations of the detailed router |

The ratios of the first set are those of `make rivals PAIRS=kawa_fa_1` on a
scratch copy of commit d6a9d3f, and its probe run is `make probe` on the same
tree. The second set was commit 25a3287, which a later commit reverts. Its
ratios are `make rivals` at that commit, and its probe run is the one that
`make signoff JOBS=4` started at commit 960a691.
The second set brings a ripple of sixteen level with the kit (about 2652
against 2625 ps at typ), at 1.31 times the kit's energy on CI to CO. It is the
next sizing to keep once the probe block routes around its Metal2, which grew
from 36.4 to 45.7 um.

One narrower set did route at 23 sites: MP0 to MP2 1.24u, MN0 and MN1 930,
MN2 730, MP12 1080, MN12 930, MP3, MP4, MN3, MN4, MP8 and MN8 640, MP7 and
MP11 500, MN7 and MN11 400. After extraction (`make JOBS=4` and `make rivals
PAIRS=kawa_fa_1` on commit 350e817 with that CDL) its CI to CO read 1.03 of the
kit and the chain 1.05 at typ, but A to S fell to 1.18 and A to CO to 1.02.
Its router took CI the long way round, and the extracted CI net carried
5.2 fF of wire against 2.4 fF in the cell above. A ripple of sixteen comes out
the same for both sets (A to CO, fourteen carries and CI to S), so we kept the
one that leaves the A and B arcs where they were.
