Design review of the plan
=========================

The plan was reviewed once before any design work, a second time from the
cases of a later reading, and a third time on the landed work. Each row below gives the failing case that the review
showed, how the design answers it, and the test or run that covers the answer.
Where that part of the library is not built yet, the row names the part that
will cover it, and the open item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``make`` wrote the views onto the committed files, so the rebuilt check
       compared each file with itself and a stale view passed.
     - high
     - Every build step writes under ``build/``, ``make views`` copies, and
       signoff compares the committed views with the built ones.
     - signoff ``rebuilt`` on every committed LEF, Verilog model and
       Liberty, and the faults ``stale_lef`` and ``stale_liberty``, which
       edit one committed LEF or raise one Liberty row by 3% in a copy and
       must fail ``rebuilt``. ``make signoff`` builds the views under
       ``build/`` and never copies them.
   * - 2
     - Filling a timing table from the side state that is slowest at the middle
       point fails the arcs check, since the kit's slow xor2_1 is slower with
       B=0 at the middle and 14% slower with B=1 at the far corner.
     - high
     - Each table point takes the maximum over the side states that survive
       screening.
     - The characteriser's default groups (``kawa/char/library.py``), tested
       with unequal states in both orders in ``tests/test_char.py``, and
       signoff ``arcs`` on every cell at both corners, which compares each
       default group with the slowest state that it allows.
   * - 3
     - Pass outputs timed as if driven: sixteen TG carries in series read 8.5
       times fast, and the TG XOR's load reaches back through B.
     - high
     - TG cells keep their topology with TG-on input capacitance and a small
       max_capacitance, no pass output drives a pass input, and double-height
       cells buffer every port.
     - The chain bench of kawa_xor2tg_1 (``make chain``, figures in the
       cell's notes), the bench ``pass_capacitance`` with its specification
       row ``pass_capacitance_error`` in every ``signoff run``, and later the
       study's path check. The block rule comes with the routed block.
   * - 4
     - The energy of a pass cell went negative when the load was charged
       through an input.
     - high
     - The load's CV2 is subtracted only on transitions that the supplies
       drive.
     - signoff ``arcs`` energy items on both cells at both corners, and in
       ``tests/test_char.py`` a simulated transmission gate whose rising
       output must not lose its load's CV2, with hand calculations of both
       cases.
   * - 5
     - The static chain passed the complement after its second inverter, so
       CI=1 with P0=P1=P2=1 gave C3=0.
     - high
     - Stages after an inverter select the complement of G, and every port
       gets its polarity back.
     - signoff ``logic`` on kawa_mcc4_1 (issue 5).
   * - 6
     - The CI plan summed to 81 minutes on two cores, and a literal
       characterisation needed about 900,000 transients.
     - high
     - The study leaves CI, wide cells get one group per pin pair and sense,
       side states are grouped into classes, and every issue records its CI
       time on two cores.
     - The recorded CI run of each issue.
   * - 7
     - Exact flat placement of the largest cells and flat routing of a large
       grid can't be proved within a count, and a FEASIBLE routing at the
       limit passed.
     - high
     - Two-level exact placement from named groups, routing in smaller
       models, and only OPTIMAL passes.
     - ``tests/test_place.py`` holds each cell's placement to half of its
       rlimit and fails one count short of the proof; ``tests/test_route.py``
       fails a net whose model is not OPTIMAL.
   * - 8
     - The contacted gate pitch is 0.51 um, so a 0.48 um column grid made the
       full adder 29 sites wide.
     - high
     - Devices are placed in nm from the rule table, and only the width is
       rounded to sites.
     - signoff ``goals`` on cell area, the ``order`` bench and the brute-force
       width worked by hand in ``tests/test_place.py``.
   * - 9
     - The platform's track script puts Metal2 at 0.42 um in x, so a pin meets
       a track in one placement out of seven.
     - medium
     - Our own track script with vertical layers every 0.48 um.
     - ``tests/test_tracks.py``, which holds flow/make_tracks.tcl to the
       technology LEF's pitches and to the site and row; the pin access test
       (``tests/test_pin_access.py``) and the probe block, which signoff
       ``routed`` judges, both route on it. The block of the TG adder
       (issue 4) will use it too.
   * - 10
     - The study compared our characterisation with the kit's shipped
       Liberty and used a C-only extraction.
     - high
     - RC extraction, and wins counted on one characterisation of our cells
       and the kit cells used, with the shipped Liberty printed beside.
     - Our characteriser reads only the rc netlist of ``signoff extract``
       and fails without it (``tests/test_char.py``). The study's table and
       its path check come with the study.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - Answer
     - Status
   * - 1
     - A pass cell's select arc is timed with ideal sources on its static
       inputs, so the resistance of the driver that holds the pass input is
       left out of the delay.
     - Pass cells were to be characterised with each static pass input held
       by sg13g2_inv_1. A Liberty made that way is no longer the arc that
       signoff's ``arcs`` re-simulates with ideal sources, so our Liberty
       keeps ideal sources. The chain bench times two kawa_xor2tg_1 in
       series with sg13g2_inv_1 on every input and the second Y driving one
       sg13g2_inv_1, and OpenSTA on our Liberty was pessimistic on every
       row, because the gate-on input capacitance loads each driver. One
       kawa_xor2tg_1 behind sg13g2_buf_4, with B held by sg13g2_inv_1,
       reads up to 10.3% fast from A to Y at the slow corner with Y driving
       one sg13g2_inv_1 (``make chain`` at b2ff743); with Y at its
       max_capacitance, OpenSTA reads the stage faster still, from A and
       from B.
     - Open as ``review:pass_input_driver``: a single pass stage behind a
       strong driver is not bounded.
   * - 2
     - The kit version of bypass16 is timed through a false ripple path that
       our carry cells don't show, which would fake a slack win.
     - The kit groups' CI and C4 nets are to be kept through synthesis and
       the path through both is to be set false, in layout and in reports.
     - Open until the study, listed as ``review:bypass_false_path``.

Review of the second round of work
----------------------------------

The generator repairs, the mirror adder's sizing and the router's density
work were reviewed once more before they were filed. Rows 13 and 15 belong to
the generator repairs, and the rest come with the issues that they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Rival energy taken from the cell's own VDD misses the load of a pass
       output. The TG XOR charges a rising Y (about 24 fJ into four inv_1
       and 5 fF) through input B's driver, so it would look several times
       cheaper than sg13g2_xor2_1.
     - high
     - The rival bench takes the supply charge of the cell and of its input
       drivers together, less the same drivers run with no cell on them, on
       both sides of every pair.
     - ``test_pass_load_counted_through_the_driver`` in
       ``tests/test_rivals.py``, whose pass gate must find its load's charge
       in the total while its own VDD pin shows under a tenth of it, and the
       energy columns of ``doc/rivals.md`` (``make rivals`` at c85bce8).
   * - 12
     - Resizing the mirror adder needs PMOS near 1.4 um, over the 1240 nm
       single-finger limit, and the placer refused ng other than 1. Folding
       would also change the extracted device count under the locked 28.
     - high
     - A device with ng=2 is placed, routed and drawn as two fingers, with
       the CDL's w as the total width, as the kit writes it. The devices
       bench compares the extracted fingers with the schematic at finger
       width and counts one device per schematic transistor, and the kit's
       LVS ties the layout to the schematic. Fingers that are row neighbours
       share one poly contact through a poly strap.
     - The folding tests of ``tests/test_place.py``, ``tests/test_route.py``,
       ``tests/test_extracted.py`` and ``tests/test_benches.py``, and the
       cases kawa_case_fold_inv and kawa_case_fold_carry, which ``make
       cases`` runs through the kit's deck. The sized kawa_fa_1 keeps every
       device in one finger, so the ``fa_mirror_devices`` row has no folded
       device to count yet. The router does not close it with MP0 and MP1
       folded (``generator:folded_adder``), and with MP2 and the CO inverter
       folded the probe block does not route it
       (``generator:fa_probe_metal2``).
   * - 13
     - The placement fault written as an exchange of two devices gives
       overlapping Activ (a short) or a router failure, and a move before the
       spread is healed by the spread.
     - high
     - The fault patches the drawn placement after the spread: the first
       diffusion break is closed to 10 nm under Act.b, read from the rule
       table, so it holds whatever the cell's width.
     - The fault ``diffusion_space_short``, which rebuilds kawa_xor2tg_1 and
       must fail ``drc`` in every ``signoff run`` (CI runs it whole).
   * - 14
     - A transistor hand calculation can't catch swapped edges, because the
       kit's inv_1 rise and fall differ by only 8 to 18% across its table.
     - medium
     - The rival bench's edges are checked on an ideal switch into R and C
       whose rising resistance is twice the falling one, where 0.693 RC must
       hold within 2% on each edge. The transistor stage is held only to a
       factor of 2 of its hand calculation.
     - ``test_switch_into_rc`` and ``test_one_stage_against_hand_calculation``
       in ``tests/test_rivals.py``.
   * - 15
     - A 5-minute build budget per cell, faults that rebuild both cells and a
       second sign-off run for the cases would pass the 60-minute CI limit
       once ten cells exist.
     - high
     - All library cells build in 4 minutes on two cores, each case in under
       20 s, the cases with their sign-off in 2 minutes, and each fault
       rebuilds only the cell that it needs.
     - The step times that ``.ci/run`` prints, recorded for each issue's CI
       run under ``taskset -c 0,1`` in ``doc/characterisation.md``, and the
       build time of each cell and case that ``make cells`` and ``make
       cases`` print. In the CI run of commit 394372f the library built in
       80.6 s (kawa_fa_1, with kawa_xor2tg_1 beside it in 16.5 s). Two cases
       took longer than 20 s (kawa_case_gap_pass 27.0 s and
       kawa_case_gap_block 119.4 s), and the cases with their sign-off took
       188 s. ``signoff/pending`` lists both misses as
       generator:case_build_time. In the CI run of commit 94ceeb2 the
       library built in 44.0 s (kawa_fa_1, sized for the carry chain) and
       9.8 s (kawa_xor2tg_1), and the cases with their sign-off in 114 s,
       with kawa_case_gap_block at 68.8 s and kawa_case_fold_carry at 23.6 s
       still over 20 s.

Third review
------------

The third review read and ran the landed pins, generator repairs and
characteriser against work that the project did not write. Row 17 changed
the plan, and rows 18 to 21 went to the review repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - In-cell Metal2 was planned on the block's horizontal tracks, but the
       technology LEF makes Metal2 vertical, and with horizontal Metal2
       alone neither library cell closed at any width tried.
     - high
     - In-cell Metal2 runs on the vertical Metal2 tracks, with short jogs
       priced higher and kept off the rails.
     - ``tests/test_route.py`` (every piece of Metal2 inside one track's
       wire), OpenROAD's pin access on every committed LEF in R0 and MX
       (``tests/test_pin_access.py``), and the probe block under signoff
       ``routed`` in every ``make signoff``.
   * - 18
     - The kit's shipped Liberty reads a four-bit ripple of the kit
       composition 18% slow against ngspice on the extracted kit cells, so a
       comparison with it shows kawa_fa_1 ahead on the carry where the
       transistors put it behind.
     - high
     - As row 10: every win is counted on one characterisation of both
       sides, with the shipped Liberty printed beside.
     - The rival bench and the study's table, neither built yet
       (``rivals:tables`` and the ``study:`` rows in ``signoff/pending``).
   * - 19
     - The max_capacitance of a pass output was set by hand (17 fF on Y of
       kawa_xor2tg_1), so a factor of 2 in it passed every test and run.
     - medium
     - The generator source derives it from the kit's typical Liberty: four
       sg13g2_inv_1 inputs and the wire of the default wire load model at a
       fanout of four (20.9 fF).
     - ``tests/test_kit.py``, which works the figure out again from the
       kit's Liberty text and by hand, so a factor of 2 fails, and
       ``tests/test_char.py``, which holds the committed Liberty to the
       generator source at both corners.
   * - 20
     - The test of the Verilog delay gave every table point the same value,
       so a model that took the wrong table entry passed.
     - medium
     - Every synthetic point has its own value, and the entry named by its
       indices is asserted.
     - ``tests/test_char.py``, which applies the index order swapped and
       one index off to copies of the Verilog writer and must catch both,
       and ``tests/test_views.py``, which holds every committed Verilog
       delay to the committed typical Liberty and catches a delay doubled
       inside its table's range.
   * - 21
     - The pass-input capacitance row blamed a difference of definition,
       but signoff offers ``[models] differs``. That key is library-wide, so
       it would also drop the comparison on kawa_fa_1, and a cell bench
       would replace the XOR's logic and arcs.
     - low
     - The 'tool:' row names the scope, quotes the rise and fall
       capacitances beside signoff's own figures, and the bench
       ``pass_capacitance`` stands in.
     - The row ``kawa_carry:arcs:kawa_xor2tg_1/*/capacitance/*`` in
       ``signoff/pending``, and the specification row
       ``pass_capacitance_error`` in every ``signoff run``.

Fourth review
-------------

The fourth review routed blocks of our cells with OpenROAD apart from the
project, pushed kit netlists through the generator and measured a clean-clone
CI run. Rows 24 and 25 go to the review repairs, rows 22, 23 and 26 to 30
are answered by the pin rule, and row 31 came later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Pin A of kawa_xor2tg_1 had one access point, a Via1 whose centre lay
       off A's Metal1, so the block's router added a Metal1 stub, and
       OpenROAD stopped with DRT-0206 in a 64% block and an 85% ripple.
     - high
     - Every signal pin offers two via landings at track crossings on two
       vertical tracks, each wholly on the pin's Metal1 and clear of other
       nets' Metal2, as a hard constraint of every router model. A cell
       that can't give them takes the next site (kawa_xor2tg_1 went from 6
       to 7, kawa_fa_1 from 23 to 24).
     - ``tests/test_route.py`` (two landings on two tracks on every library
       pin, the Metal2 keepout just past Mn.b, the router's own landing
       check), ``tests/test_pin_access.py`` with no listed miss on library
       pins, and ``make probe`` at 64% and 85% with no violation.
   * - 23
     - kawa_fa_1's Metal2 covered all 22 interior tracks and boxed CI's strap
       in between other nets' Metal2, and the block took 2.4 to 7.4 times as
       long to place and route as its kit version.
     - medium
     - A cell may name the tracks that its Metal2 takes, and runs along a
       row only between two named neighbours. The build report gives the
       tracks taken and the boxed-in pins, and the probe prints its router
       time beside the kit version of the same netlist.
     - The build reports of ``make signoff`` (kawa_xor2tg_1 3 of 6 tracks;
       kawa_fa_1 18 of 23 and CI still boxed in, both open in
       ``signoff/pending``) and ``build/probe/probe_table.txt``.
   * - 26
     - The repairs were to requote the XOR's figures on a layout that the
       pin rule would re-route.
     - high
     - The pins came first, and every row and document that quotes a
       re-routed cell names a run of 9a55c8d, whose cells the later commits
       of this issue leave unchanged.
     - ``make signoff JOBS=4``, ``make rivals`` and ``make chain`` at
       9a55c8d.
   * - 27
     - Under the hard pin rule, short case pins would turn into build
       failures that fail every case's pin tests and ``make cases``.
     - high
     - A case that the rule stops takes the next site in its source, which
       lists the narrower widths where it must still fail. ``python -m
       kawa cases`` routes those once per CI run and fails if one routes.
     - ``tests/test_cases.py`` and ``make cases`` in every CI run.
   * - 28
     - Both probe cores had routed to zero with the faulty pin.
     - medium
     - The probe checks its routed DEF for any Metal1 wire at our pins and
       any Via1 whose Metal1 is not wholly on the pin, and its router is
       told that vias into Metal1 pins must lie wholly on them.
     - ``tests/test_probe.py`` (a stub, a via 10 nm off, a via across two
       rectangles of an L-shaped pin, in every orientation) and ``make
       probe`` on both of our blocks.
   * - 29
     - The half-free Metal2 rule was held on kawa_fa_1 only and counted the
       edge tracks.
     - medium
     - The build report counts interior tracks (sites less one) on every
       library cell.
     - ``tests/test_route.py`` (Metal2 only on the named tracks) and the
       pending row ``generator:metal2_tracks``.
   * - 30
     - A point 10 nm off its pin counted as access, OpenROAD finding no
       point gave 0, and a landing across two rectangles of an L-shaped pin
       would count 0 rectangle by rectangle.
     - medium
     - The pin access test counts only points whose via's metal lies wholly
       inside the merged pin region, and asserts the unfiltered count too.
     - ``tests/test_pin_access.py`` cases ``kawa_case_access_off``,
       ``kawa_case_access_on_off`` and ``kawa_case_access_corner`` in R0 and
       MX.
   * - 31
     - Every legal load on Y fell between 1 and 23.4 fF, where OpenSTA read
       kawa_xor2tg_1 up to 15.7% fast (between_points of e297fce on its
       Liberty).
     - high
     - Finer indices for each output.
     - The ``between_points`` rows of ``make signoff``.
