# Characterisation and CI time

Our Liberty and Verilog come from kawa/char/, a Python driver around ngspice 45.
It simulates the netlist that `signoff extract` writes for each cell with
parasitics = "rc", which is the netlist that signoff's own arcs and logic
checks simulate. `make liberty` runs it at both corners, and `make verilog`
then writes the Verilog models from the typical Liberty.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | cornerMOSlv.lib mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | cornerMOSlv.lib mos_ss | 1.08 V | 125 C |

## Method

Units and thresholds are the kit's: 50% delay and 20 to 80% transition, in
ns, pF, pW and pJ. An input is a straight ramp whose full swing takes the
transition over 0.6, which is also how signoff drives it. The index grids
start from the kit's seven input transitions (0.0186 to 2.5074 ns) and seven
loads (0.001 to 0.3 pF), and add points where interpolation between the
kit's would be off by more than the greater of 5% and 2 ps:

| Outputs | Input transitions | Loads |
|---|---|---|
| Y of kawa_xor2tg_1 | 18, from 0.0186 to 2.5074 ns | 9, from 1 fF to its max_capacitance of 20.9 fF |
| CO and S of kawa_fa_1 | the kit's 7 | the kit's 7 with 5 and 10 fF added |

A cell's generator source may set its own transitions (`SLEW_INDEX`) and
each output's loads (`LOAD_INDEX`), and a pass output must set its loads,
because the default runs to 0.3 pF. kawa_xor2tg_1 splits each gap of the
kit's transitions in two geometric steps, the second gap in three and the
first (0.0186 to 0.0966 ns) in six. Every table carries its own index, and
each pair of indices has a template named by its size (delay_18x9,
delay_7x9). tests/test_char.py holds the units and the kit's points to the
kit's typical Liberty.

The function in the generator source gives every arc. For each input pin and
each state of the other inputs in which that pin switches an output, one
ngspice process runs the whole table, a rising and a falling edge at each
point, with every output at the same place in its own load index. Each edge
is a transient of its own that starts from the operating point before it. We
first ran both edges in one transient, and the falling edge then found the
inner nodes of kawa_fa_1's stacks where the rise had left them, and in the
CI run of 7e13767 it read up to 2.2% fast against signoff's runs from rest.
An edge gets a window of 0.1 ns plus two ramps plus 50 kohm times the load.
A point whose output has not settled within 1% of its rail at the end of a
window is run again with the window doubled, at most three times, and after
that the cell fails. The waveforms go to Python, which takes the last
crossing of each threshold with linear interpolation and integrates currents
by the trapezoid rule. The simulator runs Gear integration with reltol 1e-3
and trtol 0.1 and at least 100 time points an edge. Each ngspice process
runs one thread, and a pool runs as many processes as the machine has cores,
each in a run folder of its own under build/char/.

**Side states.** Our cells have at most three inputs, so every sensitising
state of a non-unate arc gets its own `when` group with its own sense and
`sdf_cond`, and the arc's default group takes at each table point the
greatest delay and transition over those states. A unate arc with several
side states (A to CO of kawa_fa_1, with B and CI unequal) is one group that
takes the greatest over its states at each point. Every state of these cells
is needed for the S tables anyway, so no state is screened out yet. Classes
of states and screening at five points come with the nine-input carry slice.

**Energy.** The internal energy of an edge is the charge drawn from VDD
beyond leakage, times VDD. The leakage current is the mean of the settled
currents before and after the edge, times the window. The load's CV2 is
taken off only for an output that rises while the supplies deliver more
charge than the inputs do. A restoring output's load always comes from VDD,
but a pass output's comes through an input (B rising with A low charges Y of
kawa_xor2tg_1 from B's source), and taking CV2 off there gave the negative
energy of design review row 4. An event that switches both CO and S of
kawa_fa_1 puts its whole energy in both pins' groups, which is how signoff's
arcs check reads them. Each group's default is the mean over its states.

**Leakage** is the power that every source gives (VDD and the inputs) at the
operating point of each input state, and the cell's figure is their mean.

**Pin capacitance** is charge over swing at 0.174 ns, the greatest over side
states for rise and for fall, with the range beside, and their mean as
`capacitance`. A pass input is measured with each pass output at its
max_capacitance, so that in the state with the gate on it carries the load
that its driver charges through the gate. The generator source sets
max_capacitance for every pass output from the kit's typical Liberty, as the
load that a pass output may drive in a block: four sg13g2_inv_1 inputs
(2.867 fF each) and the wire of the Liberty's default wire load model, 1k, at
a fanout of four. That model gives 9.93 um of wire at a fanout of one and
59.59 um at five, so four takes 47.18 um, which at 0.2 fF per um is 9.44 fF.
Y of kawa_xor2tg_1 therefore takes 20.9 fF. A restoring output takes 0.3 pF,
the end of the grid.

Each edge of a capacitance run starts with the window that a table point at
that transition would get with the largest load that the run places. The
last quarter of the window may still carry at most 1e-3 of the edge's charge
above the current at the window's end. A pin that carries more is run again
with the window doubled, at most three times, and after that the cell fails,
because a pin that has not settled would read low. The bench
pass_capacitance checks the whole tail instead. We take only the part above
the end current because a floating node of kawa_fa_1's carry stack draws a
current that falls as 1/t. We ran that state (slow corner, B falling with A
and CI low) as one 60 ns transient on kawa_fa_1 as extracted at commit
91b27a4. The whole tail stayed at 1.0e-3 of the charge in every window from
1.5 to 23 ns, so no widening could settle it, while the part above the end
current was 1.7e-4 at 1.5 ns and at most 1.2e-4 after that. The charge grew
by about 0.25% for each doubling of the window. tests/test_char_runs.py holds a 10 fF capacitor to
2% on both edges, an RC just inside and just past the limit in the longest
window, and a steady 120 nA through a pin, which settles in the first
window.

**Static inputs** are ideal sources, which is what a Liberty arc means and
how signoff's arcs check simulates it. The chain bench of kawa_xor2tg_1
(kawa_xor2tg_1 notes, Chain bench) times two cascaded XORs with every input
held or driven by sg13g2_inv_1 against OpenSTA on our Liberty, one XOR behind
sg13g2_buf_4 with B held by sg13g2_inv_1, and the same kit cells without the
XOR. In `make chain` at 9a55c8d the second path read up to 12.0% fast in
OpenSTA with Y driving one sg13g2_inv_1; with Y at its max_capacitance,
OpenSTA reads the stage faster still, from A and from B, which is why
signoff/pending keeps review:pass_input_driver open. In the same run the kit
cells alone read 14 to 19% slow on the kit's own Liberty.

**Between the points.** OpenSTA reads a table by bilinear interpolation, so
the bench between_points re-simulates every timing table of the committed
Liberty away from its index points: at the centre of each cell of its grid
(halfway between two neighbouring transitions and two neighbouring loads,
with the last load gap cut at max_capacitance), and at 0.25 and 1.0 ns with
5 and 10 fF wherever the table reaches them. It runs the extracted cell under
the Liberty's conditions, each edge a transient of its own from the operating
point, timed by ngspice's own measures, with the load on every output. A
`when` group is held to its own state and a default group to the greatest
over its states. The specification rows between_points_xor2tg and
between_points_fa hold every row within the greater of 5% and 2 ps at both
corners. Where the slowest state changes between two index points, a
default group's straight line joins values of two states and runs above the
straight line of each, so a miss there is the Liberty reading slow. In the
CI run of eaab20d the worst row came to 0.834 of the limit at typ and 0.783 at
slow on kawa_xor2tg_1 (3360 rows a corner), and 0.619 and 0.512 on kawa_fa_1
(3744 rows). The worst delay read 2.0% fast and the worst transition 4.2%
slow.
tests/test_between_points.py holds the bench's decks to an ideal switch of
10 kohm up and 4 kohm down into 20 fF, which gives ln 2 RC delays and ln 4 RC
transitions within 2%, and shows on a six-device fixture netlist that the
kit's load index, whose first gap of 1 to 23.4 fF holds every legal load on
Y, reads kawa_xor2tg_1 fast.

**Verilog.** Each model takes its function from the generator source and one
specify line per Liberty timing group: `if` for a `when` group, `ifnone` for
the default of a non-unate arc, and the cell_rise and cell_fall of the
typical corner at 0.0966 ns and 0.01 pF, a point of every cell's indices.

## Where signoff and the specification differ

The plan (kawa-carry architecture, Cells, Pass outputs) gives a pass input
its capacitance with the gate on and the pass output at its max_capacitance,
because that is the load that the input's driver charges through the gate.
signoff's arcs check takes charge over swing with 1 fF on the output. In
`make signoff JOBS=4` at 9a55c8d our Liberty gave A and B of kawa_xor2tg_1
rise and fall capacitances of 13.2 to 30.6 fF over both corners (means of
21.91 to 27.53 fF), while signoff found 5.80 to 11.30 fF. signoff offers
`[models] differs = {capacitance = ...}` to lift the comparison, but that key
is library-wide, so it would also drop the comparison on the restoring inputs
of kawa_fa_1. A `[[cell]]` bench for kawa_xor2tg_1 would stand in for all of
its logic and arcs as well. The four items therefore stand in signoff/pending
with a 'tool:' reason. In their place the bench pass_capacitance
re-simulates the gate-on figures at both corners with ngspice's own
integration, and our own specification row pass_capacitance_error in
signoff/kawa_carry.toml holds the Liberty within 2% of them (0.139% at typ
and 0.142% at slow in that run).

## Transients and time

`make liberty` writes beside each Liberty a short report of its runs
(build/lib/kawa_carry_CORNER.json). The table gives them for the CI run of
commit eaab20d, whose two cores ran the pool as two ngspice processes, on the
cells routed under the pin rule (seven and 24 sites). A transient is one edge
at one point of a table, and the time per transient is the wall time of the
table runs over their count. The totals also count the capacitance transients
and the leakage operating points. kawa_xor2tg_1 takes 8 capacitance
transients and 4 operating points at each corner. kawa_fa_1 takes 8 operating
points, and 40 capacitance transients at typ and 48 at slow.

| Cell | Corner | Transients | Table transients | Time per transient |
|---|---|---|---|---|
| kawa_xor2tg_1 | typ_1p20V_25C | 1308 | 1296 | 0.019 s |
| kawa_xor2tg_1 | slow_1p08V_125C | 1308 | 1296 | 0.018 s |
| kawa_fa_1 | typ_1p20V_25C | 1578 | 1530 | 0.184 s |
| kawa_fa_1 | slow_1p08V_125C | 1638 | 1582 | 0.197 s |

On the kit's seven by seven grid, the CI run of 6990808 took 404 transients
a corner on kawa_xor2tg_1, and 1242 at typ and 1284 at slow on kawa_fa_1.

At 23 sites, before the pin rule, kawa_fa_1 took 1232 transients at typ and
1276 at slow (the CI run of commit 1ba1be3), and 1230 and 1274 once it was
sized for the carry chain (`make signoff JOBS=4` at commit 46ef482).

Each cell sets TRANSIENT_LIMIT in its generator source (1400 and 1800), and
`make liberty` fails when a corner passes it. In the CI run of commit 1ba1be3
signoff's arcs check found the delay and slew tables within 0.5% of its own
runs wherever it compared a single state (the largest, -0.47%, on a slow A to
S slew of kawa_fa_1 at 300 fF), and in the CI run of 6990808 it passed every
delay and slew item of both cells. In the CI run of 21d95f4 the time per
transient was 0.028 to 0.033 s on kawa_xor2tg_1 and 0.225 to 0.252 s on
kawa_fa_1.

## CI run time

Each row is one run of `.ci/run` on a clean clone with an empty HOME, pinned to
two cores with `taskset -c 0,1`. The step times are the ones that `.ci/run`
prints (`== make STEP: N s`).

| Commit | venv and tests (`make test`) | cells and sign-off (`make signoff`) | generator cases (`make cases`) | Whole run |
|---|---|---|---|---|
| f386d49 | 131 s | 76 s | 32 s | 4 min 3 s |
| 6b51355 | 93 s | 59 s | 33 s | 3 min 8 s |
| 6852eab | 107 s | 129 s | 25 s | 4 min 24 s |
| 7e13767 | 119 s | 467 s | 28 s | 10 min 16 s |
| 21d95f4 | 129 s | 491 s | 33 s | 10 min 56 s |
| 1ba1be3 | 212 s | 694 s | 40 s | 15 min 51 s |
| 62931ec | 218 s | 647 s | 41 s | 15 min 9 s |
| 394372f | 1023 s | 1208 s | 188 s | 40 min 24 s |
| cc1fe4d | 947 s | 1200 s | 215 s | 39 min 28 s |
| 94ceeb2 | 561 s | 599 s | 114 s | 21 min 20 s |
| 6990808 | 409 s | 537 s | 303 s | 20 min 53 s |
| eaab20d | 311 s | 1353 s | 250 s | 31 min 56 s |

In every run the Debian packages were already on the machine and PyPI was
reachable, so installing them took a few seconds. `make test` includes
creating the virtual environment, and from 6852eab one OpenROAD pin access run
per cell and orientation. `make signoff` builds both library cells and runs
the whole sign-off with its faults (three, then four from 6852eab), and from
6852eab it also places and routes the probe block before the sign-off, whose
routed check streams and judges it. From 7e13767 it also extracts and
characterises both cells at both corners and writes their Verilog, and the
sign-off has five faults. `make cases` builds the generator cases
(five at f386d49, seven from 6b51355) and runs their sign-off.

From 6c42263 `make test` also builds the nine generator cases and runs pin
access on each in both orientations, with two workers, and from d5fa735 it
builds both library cells once a session for the route and abstract tests.
At 1ba1be3 the sign-off has six faults, among them placer_break_overlap,
which rebuilds kawa_fa_1 (126 s for all six in that run), and `make cases`
builds nine cases.

At 394372f `make test` also runs the cases that the router does not close at
their placed width or one site over it, each as an expected failure, and the
slowest of these end on UNKNOWN at their joint model's limit. Together with
twelve cases built for pin access, that took `make test` from 218 to 1023 s.
The sign-off has seven faults (322 s in that run), and `make cases` builds
twelve cases, kawa_case_gap_block alone in 119 s.

At 94ceeb2 `make test` also runs the rival bench's tests and builds two more
cases, the folded ones, and `make cases` builds fourteen. The same steps ran
faster than at cc1fe4d. kawa_case_gap_block did the same work in both runs
(24 deterministic seconds in its joint model in both) and took 68.8 s
against 119.4 s at 394372f, so the machine itself ran faster in this run.

At 6990808 the expected failures of the cases left `make test` for `make
cases`, which routes each listed narrower width once (sixteen runs, most of
them proofs within seconds, kawa_case_gap_pass at its placed width UNKNOWN
after 66.1 s). `make test` no longer routes the cases at their narrower widths, so it
took 409 s against 561 s at 94ceeb2, while `make cases` grew from 114 to
303 s. `make signoff` now routes the probe block four times (ours and the
kit-only version, each at 64% and 85%), two at a time, and the sign-off's
seven faults took 158 s in that run.

At eaab20d `make signoff` characterises the finer tables of both cells and
runs the bench between_points on both at both corners, and it took 1353 s
against 537 s at 6990808; the sign-off printed 805 s for its arcs check and
826 s for its specification rows, and 122 s for the seven faults.
