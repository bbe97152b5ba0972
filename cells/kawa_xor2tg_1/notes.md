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

The figures below were made by `make chain` at commit b2ff743, on the Liberty
that `make liberty` built at that commit, with Y at its max_capacitance of
20.9 fF. B1 and B2 are the levels on the B
pins of the first and second XOR, and the edge is that of the chain input.

| Corner | Side state | Edge | ngspice ps | OpenSTA ps | Gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | B1=0 B2=0 | rise | 177.2 | 216.1 | -18.0 | 230.9 | 325.0 | -28.9 |
| typ_1p20V_25C | B1=0 B2=0 | fall | 244.9 | 414.8 | -40.9 | 319.1 | 504.0 | -36.7 |
| typ_1p20V_25C | B1=0 B2=1 | rise | 162.5 | 210.5 | -22.8 | 217.7 | 299.8 | -27.4 |
| typ_1p20V_25C | B1=0 B2=1 | fall | 226.8 | 424.4 | -46.6 | 282.3 | 533.3 | -47.1 |
| typ_1p20V_25C | B1=1 B2=0 | rise | 206.2 | 287.2 | -28.2 | 279.9 | 376.4 | -25.6 |
| typ_1p20V_25C | B1=1 B2=0 | fall | 206.2 | 360.3 | -42.8 | 260.0 | 469.2 | -44.6 |
| typ_1p20V_25C | B1=1 B2=1 | rise | 189.1 | 296.8 | -36.3 | 244.4 | 405.7 | -39.7 |
| typ_1p20V_25C | B1=1 B2=1 | fall | 186.2 | 354.7 | -47.5 | 241.4 | 443.9 | -45.6 |
| slow_1p08V_125C | B1=0 B2=0 | rise | 267.5 | 328.8 | -18.6 | 351.9 | 502.9 | -30.0 |
| slow_1p08V_125C | B1=0 B2=0 | fall | 362.7 | 620.4 | -41.5 | 481.3 | 762.2 | -36.8 |
| slow_1p08V_125C | B1=0 B2=1 | rise | 241.8 | 315.9 | -23.5 | 330.4 | 457.7 | -27.8 |
| slow_1p08V_125C | B1=0 B2=1 | fall | 340.7 | 641.8 | -46.9 | 428.5 | 815.8 | -47.5 |
| slow_1p08V_125C | B1=1 B2=0 | rise | 307.2 | 431.0 | -28.7 | 425.1 | 572.8 | -25.8 |
| slow_1p08V_125C | B1=1 B2=0 | fall | 315.9 | 548.5 | -42.4 | 400.4 | 722.6 | -44.6 |
| slow_1p08V_125C | B1=1 B2=1 | rise | 286.4 | 452.4 | -36.7 | 374.0 | 626.5 | -40.3 |
| slow_1p08V_125C | B1=1 B2=1 | fall | 281.3 | 535.6 | -47.5 | 369.9 | 677.4 | -45.4 |

OpenSTA is pessimistic on every row, by 18 to 48% to the second Y (worst gaps
-18.0% at typ and -18.6% at slow), because it loads the driving inverter and
the first XOR with the gate-on capacitance of A, which includes the pass
output at its max_capacitance. A lightly loaded pass stage behind a strong
driver can still read fast in OpenSTA, which this chain does not show (the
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
b2ff743. B is the level on the B pin, and the edge is that of the ramp input,
which the buffer passes on to A unchanged.

| Corner | B | Edge | ngspice ps | OpenSTA ps | Gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0 | rise | 41.1 | 48.9 | -16.0 | 187.2 | 274.9 | -31.9 |
| typ_1p20V_25C | 0 | fall | 38.6 | 37.7 | 2.3 | 183.2 | 239.6 | -23.6 |
| typ_1p20V_25C | 1 | rise | 58.2 | 67.3 | -13.5 | 210.3 | 296.8 | -29.2 |
| typ_1p20V_25C | 1 | fall | 32.6 | 30.2 | 8.1 | 174.1 | 228.6 | -23.8 |
| slow_1p08V_125C | 0 | rise | 64.4 | 75.9 | -15.2 | 275.1 | 409.8 | -32.9 |
| slow_1p08V_125C | 0 | fall | 63.5 | 61.7 | 2.8 | 270.0 | 355.4 | -24.0 |
| slow_1p08V_125C | 1 | rise | 95.5 | 109.1 | -12.4 | 315.1 | 447.1 | -29.5 |
| slow_1p08V_125C | 1 | fall | 52.0 | 47.2 | 10.3 | 255.4 | 336.7 | -24.1 |

Here OpenSTA is optimistic from A to Y on every falling edge, by 2.3 and 8.1%
at typ and by 2.8 and 10.3% at slow, and most of all with B at 1, where Y
rises. In time the worst is small (4.8 ps at slow), because the stage itself
is short. Rising edges read slow in OpenSTA by 12.4 to 16.0%. The restored
path stays pessimistic by 23.6 to 32.9%, so in this bench the optimism shows
only at Y itself. The single stage is not bounded by our Liberty, since
OpenSTA can read a kawa_xor2tg_1 behind a strong driver up to 10.3% fast.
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
b2ff743.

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
