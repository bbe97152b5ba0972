# kawa_xor2tg_1 notes

## Chain bench

Y of kawa_xor2tg_1 is a pass output, and A and B are both pass inputs, so in a
real block the driver of A sees the load on Y through the pass devices, and the
resistance of the B driver sits in series with the path. Our Liberty is
characterised with ideal sources on every input, and OpenSTA adds up its table
delays as if each stage were driven. The chain bench (`make chain`, which runs
`.venv/bin/python benches/chain.py`) measures how far apart the two are. It
extracts kawa_xor2tg_1 and the kit's sg13g2_inv_1 with `signoff extract` and
simulates, in ngspice, a straight input ramp (0.0966 ns from 20 to 80%) into an
sg13g2_inv_1 that drives A of the first XOR. That XOR's Y drives A of the
second XOR, whose Y drives one sg13g2_inv_1 loaded by four more. Each B is held
by an sg13g2_inv_1 with a DC input, and every combination of the two B levels
is run, with the input rising and then falling. Delays are taken from the 50%
point of the chain input to the 50% point of the second Y and of the restoring
inverter's output. OpenSTA times the same netlist from the kit Liberty and our
Liberty of the corner, with the B inverters' inputs set by `set_case_analysis`
and no wire parasitics. The gap is (ngspice - OpenSTA) / OpenSTA, so a positive
gap means that OpenSTA is optimistic. The bench prints the greatest gap of each
corner as `typ_chain_gap_pct` and `slow_chain_gap_pct` (to the second Y) and
`typ_chain_restored_gap_pct` and `slow_chain_restored_gap_pct`.

The figures below were made by `make chain` at commit 9a55c8d (the cell at
seven sites under the pin rule), on the Liberty that `make liberty` built at
that commit, with Y at its max_capacitance of 20.9 fF. B1 and B2 are the levels on the B
pins of the first and second XOR, and the edge is that of the chain input.

| Corner | Side state | Edge | ngspice ps | OpenSTA ps | Gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | B1=0 B2=0 | rise | 181.1 | 218.8 | -17.3 | 236.1 | 329.0 | -28.2 |
| typ_1p20V_25C | B1=0 B2=0 | fall | 252.6 | 421.8 | -40.1 | 328.2 | 512.3 | -35.9 |
| typ_1p20V_25C | B1=0 B2=1 | rise | 167.7 | 214.9 | -22.0 | 225.1 | 305.3 | -26.3 |
| typ_1p20V_25C | B1=0 B2=1 | fall | 235.3 | 433.4 | -45.7 | 292.5 | 543.6 | -46.2 |
| typ_1p20V_25C | B1=1 B2=0 | rise | 214.6 | 293.3 | -26.8 | 290.0 | 383.8 | -24.4 |
| typ_1p20V_25C | B1=1 B2=0 | fall | 213.9 | 368.1 | -41.9 | 268.9 | 478.2 | -43.8 |
| typ_1p20V_25C | B1=1 B2=1 | rise | 198.3 | 304.9 | -35.0 | 255.3 | 415.1 | -38.5 |
| typ_1p20V_25C | B1=1 B2=1 | fall | 194.9 | 364.1 | -46.5 | 252.4 | 454.6 | -44.5 |
| slow_1p08V_125C | B1=0 B2=0 | rise | 275.0 | 333.8 | -17.6 | 362.0 | 510.8 | -29.1 |
| slow_1p08V_125C | B1=0 B2=0 | fall | 376.1 | 633.7 | -40.6 | 497.5 | 777.5 | -36.0 |
| slow_1p08V_125C | B1=0 B2=1 | rise | 251.3 | 323.4 | -22.3 | 343.8 | 467.3 | -26.4 |
| slow_1p08V_125C | B1=0 B2=1 | fall | 355.4 | 658.4 | -46.0 | 446.3 | 835.4 | -46.6 |
| slow_1p08V_125C | B1=1 B2=0 | rise | 321.7 | 442.0 | -27.2 | 442.8 | 585.9 | -24.4 |
| slow_1p08V_125C | B1=1 B2=0 | fall | 329.5 | 562.1 | -41.4 | 416.5 | 739.1 | -43.6 |
| slow_1p08V_125C | B1=1 B2=1 | rise | 302.3 | 466.7 | -35.2 | 393.0 | 643.7 | -38.9 |
| slow_1p08V_125C | B1=1 B2=1 | fall | 296.5 | 551.7 | -46.3 | 389.1 | 695.6 | -44.1 |

OpenSTA is pessimistic on every row, by 17 to 47% to the second Y (worst gaps
-17.3% at typ and -17.6% at slow), because it loads the driving inverter and
the first XOR with the gate-on capacitance of A, which includes the pass
output at its max_capacitance. A pass stage behind a strong driver can still
read fast in OpenSTA, which this chain does not show (the
single stage below does). Note
that the chain has a pass output driving a pass input, which the
architecture (Cells, Pass outputs) rules out in a block, and OpenSTA flags the max_capacitance of
the first Y.

### Single stage

The bench has a second path, `stage`, in which one kawa_xor2tg_1 sits behind
the kit's sg13g2_buf_4, so that A is driven hard and OpenSTA no longer loses
most of the first stage's error in the weak inverter. The same ramp drives the
buffer, the buffer drives A, B is held by an sg13g2_inv_1 with a DC input, and
Y drives one sg13g2_inv_1 loaded by four more. The buffer is extracted along
with the other two cells. The XOR's delay is taken from the 50% point of A to
the 50% point of Y. In OpenSTA it is the arrival at Y less the arrival at the
buffer's output on the same path, so the buffer's own error stays out of the
gap. The restored columns run from the ramp input to the restoring inverter's
output and include the buffer. The bench prints the greatest gap of each
corner as `typ_stage_gap_pct` and `slow_stage_gap_pct` (A to Y) and
`typ_stage_restored_gap_pct` and `slow_stage_restored_gap_pct`.

The figures below were made by the same run of `make chain` at commit
9a55c8d. B is the level on the B pin, and the edge is that of the ramp input,
which the buffer passes on to A unchanged.

| Corner | B | Edge | ngspice ps | OpenSTA ps | Gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0 | rise | 42.5 | 50.4 | -15.7 | 189.7 | 278.0 | -31.8 |
| typ_1p20V_25C | 0 | fall | 39.9 | 38.8 | 3.0 | 185.9 | 241.7 | -23.1 |
| typ_1p20V_25C | 1 | rise | 62.6 | 71.5 | -12.5 | 216.2 | 302.3 | -28.5 |
| typ_1p20V_25C | 1 | fall | 34.9 | 31.8 | 9.7 | 178.4 | 231.4 | -22.9 |
| slow_1p08V_125C | 0 | rise | 66.9 | 78.3 | -14.6 | 279.6 | 414.8 | -32.6 |
| slow_1p08V_125C | 0 | fall | 66.1 | 63.6 | 3.8 | 275.2 | 359.0 | -23.3 |
| slow_1p08V_125C | 1 | rise | 103.1 | 116.1 | -11.2 | 325.5 | 456.4 | -28.7 |
| slow_1p08V_125C | 1 | fall | 55.9 | 49.9 | 12.0 | 262.9 | 341.4 | -23.0 |

Here OpenSTA is optimistic from A to Y on every falling edge, by 3.0 and 9.7%
at typ and by 3.8 and 12.0% at slow, and most of all with B at 1, where Y
rises. In time the worst is small (6.0 ps at slow), because the stage itself
is short. Rising edges read slow in OpenSTA by 11.2 to 15.7%. The restored
path stays pessimistic by 22.9 to 32.6%, so in this bench the optimism shows
only at Y itself. The single stage is not bounded by our Liberty, since
OpenSTA can read a kawa_xor2tg_1 behind a strong driver up to 12.0% fast with
Y driving one sg13g2_inv_1; with Y at its max_capacitance, OpenSTA reads the
stage faster still, from A and from B.
At six sites, before the pin rule, the same run gave up to 8.1% at typ and
10.3% at slow (`make chain` at commit b2ff743).
The kit path below shows that OpenSTA also reads the buffer and the restoring
inverter slow on their own, on every row.

### Kit path

The third path, `kit`, times the stage's kit cells without the XOR, to see how
far OpenSTA on the kit's own Liberty is from ngspice on the extracted kit
cells. The same ramp drives sg13g2_buf_4, the buffer drives one sg13g2_inv_1,
and that inverter is loaded by four more, as in the stage. Note that the
buffer's load is one inverter input here rather than A of the XOR. OpenSTA
reads only the kit's Liberty of the corner. Delays run from the 50% point of
the ramp input to the 50% point of the buffer's output and of the inverter's
output. The bench prints the greatest gap of each corner as `typ_kit_gap_pct`
and `slow_kit_gap_pct` (to the buffer's output) and `typ_kit_restored_gap_pct`
and `slow_kit_restored_gap_pct` (to the inverter's output).

The figures below were made by the same run of `make chain` at commit
9a55c8d. The kit cells are the same as at commit b2ff743, and so are these
figures.

| Corner | Edge | Buffer ngspice ps | Buffer OpenSTA ps | Buffer gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 96.0 | 114.4 | -16.1 | 133.9 | 164.9 | -18.8 |
| typ_1p20V_25C | fall | 86.8 | 101.4 | -14.4 | 128.5 | 157.6 | -18.4 |
| slow_1p08V_125C | rise | 130.6 | 157.5 | -17.1 | 191.7 | 234.6 | -18.3 |
| slow_1p08V_125C | fall | 115.7 | 136.1 | -15.0 | 180.1 | 218.8 | -17.7 |

OpenSTA reads the kit cells slow on every row, the buffer by 14.4 to 17.1%
and the buffer with the inverter by 17.7 to 18.8% (worst gaps -14.4% and
-18.4% at typ, -15.0% and -17.7% at slow). The inverter's own delay, which is
the difference of the two columns, reads 21 to 26% slow (37.9 ps in ngspice
against 50.5 ps in OpenSTA on the typical rising edge). The kit path does not
split the stage's restored gap, because the buffer there drives A of the XOR,
and this run does not tell why the kit's Liberty reads slow against the
extracted kit cells.
