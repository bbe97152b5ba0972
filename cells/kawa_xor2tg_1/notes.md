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

The figures below were made by `make chain` at commit 9bd92ca. The Liberty
(build/lib, SHA-256 beginning d13c048aa43f17fc for typ and e2f68563cffed12b for
slow) came from the working tree of that commit, in which the characteriser
was not yet committed, so the commit alone does not rebuild it. B1 and B2 are
the levels on the B pins of the first and second XOR, and the edge is that of
the chain input.

| Corner | Side state | Edge | ngspice ps | OpenSTA ps | Gap % | Restored ngspice ps | Restored OpenSTA ps | Restored gap % |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | B1=0 B2=0 | rise | 177.2 | 208.0 | -14.8 | 230.9 | 312.0 | -26.0 |
| typ_1p20V_25C | B1=0 B2=0 | fall | 244.9 | 376.8 | -35.0 | 319.1 | 461.4 | -30.8 |
| typ_1p20V_25C | B1=0 B2=1 | rise | 162.5 | 202.4 | -19.7 | 217.7 | 287.0 | -24.2 |
| typ_1p20V_25C | B1=0 B2=1 | fall | 226.8 | 388.0 | -41.5 | 282.3 | 492.1 | -42.6 |
| typ_1p20V_25C | B1=1 B2=0 | rise | 206.2 | 265.5 | -22.3 | 279.9 | 350.1 | -20.1 |
| typ_1p20V_25C | B1=1 B2=0 | fall | 206.2 | 337.7 | -38.9 | 260.0 | 441.7 | -41.1 |
| typ_1p20V_25C | B1=1 B2=1 | rise | 189.1 | 276.7 | -31.7 | 244.4 | 380.8 | -35.8 |
| typ_1p20V_25C | B1=1 B2=1 | fall | 186.2 | 332.1 | -43.9 | 241.4 | 416.7 | -42.1 |
| slow_1p08V_125C | B1=0 B2=0 | rise | 267.5 | 317.5 | -15.7 | 351.9 | 484.3 | -27.3 |
| slow_1p08V_125C | B1=0 B2=0 | fall | 362.7 | 561.9 | -35.4 | 481.3 | 696.4 | -30.9 |
| slow_1p08V_125C | B1=0 B2=1 | rise | 241.8 | 304.6 | -20.6 | 330.4 | 439.0 | -24.7 |
| slow_1p08V_125C | B1=0 B2=1 | fall | 340.7 | 585.3 | -41.8 | 428.5 | 752.1 | -43.0 |
| slow_1p08V_125C | B1=1 B2=0 | rise | 307.2 | 399.5 | -23.1 | 425.1 | 533.9 | -20.4 |
| slow_1p08V_125C | B1=1 B2=0 | fall | 315.9 | 513.6 | -38.5 | 400.4 | 680.5 | -41.2 |
| slow_1p08V_125C | B1=1 B2=1 | rise | 286.4 | 422.8 | -32.3 | 374.0 | 589.6 | -36.6 |
| slow_1p08V_125C | B1=1 B2=1 | fall | 281.3 | 500.8 | -43.8 | 369.9 | 635.2 | -41.8 |

OpenSTA is pessimistic on every row, because it loads the driving inverter and
the first XOR with the gate-on capacitance of A, which includes the pass
output at its max_capacitance. A lightly loaded pass stage behind a strong
driver can still read fast in OpenSTA, which this chain does not show. Note
that the chain has a pass output driving a pass input, which the design
review (row 3) rules out in a block, and OpenSTA flags the max_capacitance of
the first Y.
