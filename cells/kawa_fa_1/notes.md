# kawa_fa_1 notes

## Sizing for the carry chain

A ripple adder's delay is set by its carry, so the carry gate of the mirror
adder is sized for CI to CO. The first kawa_fa_1 drew every NMOS at 740 nm and
every PMOS at 1120 nm. The carry gate's A, B and CI devices are now at or past
the widest single finger of the template, and the CO inverter is a drive-2
inverter in two fingers. The sum gate and the S inverter keep the old widths,
so A and B see almost the same load as before.

| Devices | Role | Before | Now |
|---|---|---|---|
| MN0, MN1, MN2 | carry pull-down, A and B to X1, CI to COB | 740 | 930 |
| MP0, MP1 | carry pull-up, A and B to Y1 | 1120 | 1240 |
| MP2 | carry pull-up, CI to COB | 1120 | 1600 in two fingers |
| MN12, MP12 | CO inverter | 740, 1120 | 1480 and 2240, each in two fingers |
| MN3, MN4, MP3, MP4 | majority branch of the carry gate | 740, 1120 | 740, 1120 |
| MN5 to MN11, MP5 to MP11 | sum gate | 740, 1120 | 740, 1120 |
| MN13, MP13 | S inverter | 740, 1120 | 740, 1120 |

The cell keeps its 28 transistors and its topology. The fold of MP2 adds a
site to the placement (19 sites), and the cell keeps its 23 routed sites
(41.731 um2) with four spare sites instead of five. The CO inverter's fingers
are row neighbours, so they share one poly contact through a poly strap
(doc/template.md, Devices).

## Against the kit composition

The rival bench (doc/rivals.md) sets kawa_fa_1 beside the kit composition of
two sg13g2_xor2_1 and one sg13g2_mux2_1, both RC-extracted, behind
sg13g2_inv_1 drivers and into four sg13g2_inv_1 inputs plus 5 fF. The table
gives the worst delay over states and edges in ps. "Before" is `make rivals`
at commit 332ebb0 and "now" is `make rivals` at commit 25a3287.

| Arc | Before typ | Now typ | Kit typ | Ratio before | Ratio now | Before slow | Now slow | Kit slow | Ratio before | Ratio now |
|---|---|---|---|---|---|---|---|---|---|---|
| CI to CO | 182.3 | 155.4 | 156.5 | 1.16 | 0.99 | 289.7 | 246.5 | 249.7 | 1.16 | 0.99 |
| Chain of four, first CI to last CO | 680.9 | 582.7 | 578.0 | 1.18 | 1.01 | 1084.2 | 924.5 | 923.7 | 1.17 | 1.00 |
| Chain of four, first CI to last S | 764.6 | 707.0 | 553.7 | 1.38 | 1.28 | 1220.3 | 1126.2 | 880.2 | 1.39 | 1.28 |
| CI to S | 266.7 | 281.1 | 164.8 | 1.62 | 1.71 | 426.0 | 448.8 | 258.1 | 1.65 | 1.74 |
| A to CO | 204.9 | 194.9 | 269.1 | 0.76 | 0.72 | 326.0 | 311.1 | 433.7 | 0.75 | 0.72 |
| A to S | 283.9 | 317.1 | 317.7 | 0.89 | 1.00 | 452.8 | 507.1 | 500.9 | 0.90 | 1.01 |
| B to CO | 199.1 | 201.9 | 314.5 | 0.63 | 0.64 | 315.2 | 321.1 | 500.7 | 0.63 | 0.64 |
| B to S | 280.0 | 322.1 | 315.2 | 0.89 | 1.02 | 447.4 | 513.9 | 496.2 | 0.90 | 1.04 |

The carry is now level with the kit: CI to CO gains 15%, and the chain of
four is within 1% of the kit composition at both corners. Adding up A to CO,
fourteen carries and CI to S from this table, a ripple of sixteen comes to
about 2652 ps at typ against the kit's 2625 ps, where the equal-width cell
took 3024 ps. The price is paid on the sum and in energy. A, B and CI to S
lose 5 to 15%, the mean energy of a CI transition into CO rises from 1.21 to
1.31 times the kit's, and A and B now present 14.2 fF against 12.6 and
10.8 fF before (typ). The specification's targets are CI to CO at most 0.85 of
the kit and the chain at most 0.80, so both are still missed, and
signoff/pending lists them with these ratios.

CI to S stays well behind the kit, because the mirror adder's sum waits for
COB. CI switches the carry gate, COB switches the sum gate's MN8 or MP8, and
SB then drives the S inverter, so the path is three stages. In the kit
composition CI enters the second XOR directly and S is one gate away. The
ratio of about 1.7 is the price of sharing COB between carry and sum, which is
what makes the mirror adder 28 transistors. The stronger CO inverter also
loads COB more, which slows CI, A and B to S by a few percent.

## Sizes that were tried and not kept

The chain's worst edge is the falling carry: CI falls, and COB is pulled up
through MP0 or MP1 in series with MP2. Reaching the targets needs MP0 and MP1
at about 2 um, which is two fingers each, and narrow sum-gate devices on CI and
COB (400 nm NMOS and 500 nm PMOS), so that CI and COB carry less gate. Our
router closes neither at 23 sites:

| Widths built | Placed | Tried at | Result |
|---|---|---|---|
| MP0, MP1 1.96u ng=2, MN0, MN1 1.65u ng=2, MP2 1.04u, MN2 770, MP12 1080, MN12 930, MP3, MP4, MP7, MP8, MP11 500, MN3, MN4, MN7, MN8, MN11 400 | 20 sites | 23, 24 and 25 sites | joint model UNKNOWN at 60 deterministic seconds |
| the first row with its ten narrow devices at 640 | 20 sites | 23, 24 and 26 sites | UNKNOWN |
| the first row with MN12 1.17u ng=2, MP2 880, MN2 930 and MN0, MN1 930 in one finger | 20 sites | 23 sites | INFEASIBLE for all nets without the strap, UNKNOWN with it |
| the sizes now with MP0 and MP1 at 1.60u ng=2 | 21 sites | 23 and 24 sites | UNKNOWN |
| the sizes now with MP2 at 2.00u ng=2 | 19 sites | 23 sites | UNKNOWN |
| the first set of the next table with MN7 and MN11 at 400 and MP7 and MP11 at 500 | 18 sites | 23 sites | UNKNOWN |
| the second set of the next table with MN8 and MP8 at 640 | 18 sites | 23 sites | the exact model of SB FEASIBLE at its limit |

These were builds of the CDL with those widths in scratch copies of commit
8fc9dff and of commit 350e817 or later, which added the poly strap between
neighbouring fingers. The first row failed at all three widths on both, and
the others were built with the strap only.

Three sets did route at 23 sites, and `make rivals PAIRS=kawa_fa_1` timed
them after extraction at typ:

| Widths | Made by | CI to CO | Chain to last CO | A to CO | A to S | CI to S |
|---|---|---|---|---|---|---|
| MP0 to MP2 1240, MN0 to MN2 930, CO inverter 930 and 1240 in one finger | commit c85bce8, `make rivals` at that commit | 1.06 | 1.08 | 0.75 | 0.93 | 1.59 |
| the same with the CO inverter at 1480 and 2240 in two fingers | a scratch copy of commit d6a9d3f | 1.03 | 1.06 | 0.72 | 0.99 | 1.71 |
| MP0 to MP2 1240, MN0, MN1 930, MN2 730, CO inverter 930 and 1080, MP3, MP4, MN3, MN4, MP8, MN8 640, MP7, MP11 500, MN7, MN11 400 | a scratch copy of commit 350e817 | 1.03 | 1.05 | 1.02 | 1.18 | 1.67 |

The last set is narrower, but its router took CI the long way round, and the
extracted CI net carried 5.2 fF of wire against 2.4 fF in the first set. The
sizes now beat all three on the carry and keep A and B to CO where they were.
