knit-slice design review
========================

This table holds every finding against the plan and the specification, with
the case that fails, how the design answers it, and what covers it. A
finding whose part is not built yet is covered by its row in
``signoff/pending`` until the part exists.

R1 to R12 come from the review of the plan held before any design work.
R13 to R15 come from a second review of the plan, filed as cases. Each case
was run in the shortest form that shows it. The scripts, the deck and what
they printed are in ``doc/review/``. R16 to R24 come from a review of the
specification as amended by R13 to R15 and by the first two slices. R25 to
R30 come from a review of the first landing, R31 to R40 from a reading
of the port rules that answer R27, R41 to R58 from the work on current
density and wiring resistance, R59 to R65 from a review of knit_buf and
knit_ef on their extracted netlists, R66 to R82 from the work on
temperature, and R83 to R92 from the work on the track plan, R88 to R92
from a review of a frame with every device row under the band of tracks,
which saw only the plan and that proposal. R93 comes from a comparison of
the documents and schematics with the built slices.

``make review`` runs every study there again through
``doc/review/run_all.sh`` and rewrites each output file from what the study
prints, with the interpreter of ``build/venv``, which has numpy.


Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R1
     - blocker
     - A switch that drives a line directly has its base at L1 and its
       emitter at -2 VBE. When it is off, its collector sits at the line's
       0 V, so VCE is 2 VBE, 1.77 V at 27 C.
     - Every switch drives its line through a base stage whose bases sit at
       BIAS, about -0.15 V, from a divider inside the slice. knit_buf is
       built so.
     - Rows ``buf_vce`` and ``buf_vbc`` at the four points, pending until
       the headroom bench exists. knit_buf's logic and swing rows pass.
   * - R2
     - blocker
     - With VEE within 5 % and -40 C to 125 C, the deepest tail source
       reaches VCE 1.64 V hot with VEE high and VBC +0.295 V cold with VEE
       low. No VEE closes both.
     - The operating range is 0 C to 100 C with VEE within 3 %, and the
       specification states both bounds. The stack table fixes VEE and VRE.
     - ``plan:view:stack_table`` and every ``*_vce`` and ``*_vbc`` row at
       (0 C, 100 C) x (VEE 3 % low, high), pending.
   * - R3
     - serious
     - A base stage with its bases at VCC has VBC equal to the line swing,
       up to 0.45 V with rsil loads. A bias of -0.7 V saturates the switch
       below.
     - BIAS about -0.15 V from an rppd divider inside the slice, in the
       level table. RL and the divider are rppd.
     - ``buf_vbc``, pending. ``buf_swing`` passes at tt and ss.
   * - R4
     - blocker
     - A delay d on one mixer's clock branch moves both output edges by d/2,
       so edge times never show it, and a C-only extraction of a 10 um
       segment gives 0.03 ps.
     - Mismatch read from signed glitch areas while LA and LB hold one level
       (amended by R15). SEL_F and the macro are extracted with R and C. The
       segment's effect is worked out before the run, and a miss stays a
       listed miss.
     - ``ser4_mismatch`` and ``plan:fault:sel_f_clock_segment``, pending.
   * - R5
     - serious
     - SEL_A and SEL_B clocked alike change together, and LA and LB close
       one UI apart, so a shared transition lies at most 25 % of a CK period
       from a closing edge.
     - Q0 from the divider's master, Q1 from its slave, one UI apart. The
       margin is measured from each closing edge on both sides (amended by
       R13).
     - ``ser4_retiming``, pending.
   * - R6
     - serious
     - With bench data at fixed times, a divider that starts flipped sends
       b2 b3 b0 b1, which is no shift of PRBS7. An .ic that sets the state
       is dropped with only a warning when a fault renames inner nets.
     - The PRBS7 word source is clocked by CK4O. The order check fails when
       CK4O is still or an .ic finds no node.
     - ``ser4_order`` from both start states, pending. The word-window model
       in ``doc/review/word_window`` gives the same window from all four
       start states.
   * - R7
     - serious
     - A linear TAS with a knee of 0.45 V to 0.6 V and a 300 mV input gives
       298 to 391 mVppd.
     - The serialiser's TAS is degenerated but limiting, its knee about half
       the input amplitude. A linear drive comes later.
     - ``sel2_swing`` and ``ser4_swing``, pending.
   * - R8
     - serious
     - The CI plan filled 52 of 60 minutes on 8 cores without DRC of each
       cell, about 187 minutes on 2 cores.
     - A budget of 100 CPU minutes. ``.ci/run`` prints each step's wall and
       CPU minutes. Arcs run a whole table in one ngspice run.
     - The step table that ``.ci/run`` prints on every run.
   * - R9
     - serious
     - knit_ser4 had no OFS port, and an ideal source on CK shunts the offset
       resistors, so the trim shows no shift.
     - OFS and OFS_N are macro ports. The trim bench drives CK through a
       line's source resistance.
     - ``ser4_trim_sign`` and ``ser4_trim_amount``, pending.
   * - R10
     - serious
     - The kit's CMOS cells tie the substrate to VSS while every ptap1 ring
       is at VEE, so two grounds short. An npn input at VEE + 1.2 V leaves no
       room for a tail.
     - VSS and VEE are one net. knit_c2c is an NMOS current switch under an
       npn13G2 cascode with its own stack table.
     - ``c2c_*`` rows and ``plan:cell:knit_c2c``, pending.
   * - R11
     - serious
     - CK4O tapping Q0 or Q1 a second time halves that line's load and swing
       and unmatches SEL_A against SEL_B.
     - A third output, Q2, for CK4O, and a dummy switch on the master.
     - ``div2_swing`` and ``div2_phase``, pending.
   * - R12
     - minor
     - knit_ef's output at L2 into a 100 ohm line load needs about 18 mA, so
       its 1 mA follower cuts off.
     - knit_ef is checked into 20 fF a side, its output pins are Metal4
       rectangles inside the slice, off every line track, and it stands last
       in knit_row5.
     - knit_ef's logic check and ``ef_swing`` pass into the 20 fF fixture.
       ``tests/test_frame.py`` fails a knit_ef output pin on a track or at
       an edge. LVS of knit_row5 is pending.
   * - R13
     - blocker
     - One word's D0 to D3 are captured in four consecutive UIs, so a change
       common to all four lines must land in the single UI between the old
       D3 capture and the new D0 capture, 15.6 ps at 64 Gb/s, or 3.1 ps
       inside the 20 % retiming margin. No launch edge, setup or hold was
       stated. The zero-delay model in ``doc/review/word_window`` finds a
       1 UI window from every start state (``word_window.py``,
       ``output.txt``).
     - knit_ser4 registers D0 to D3 on the falling CK4O edge and holds D2 and
       D3 half a word longer in latches, so each line changes only while its
       selector passes the other input. In the same model the window is the
       whole word. Setup and hold against that edge are rows.
     - ``ser4_setup``, ``ser4_hold``, and ``ser4_order`` and
       ``ser4_retiming`` at both launch limits, pending.
   * - R14
     - serious
     - knit_term50 at 50 ohm a side lands in parallel with the input's own
       100 ohm load, 33 ohm, a reflection of -0.2 and 20 % less amplitude.
       Checked alone it reads 50 ohm. The deck in ``doc/review/termination``
       prints 33.3 ohm at res_typ and 27 C (``term_input.sp``,
       ``output.txt``).
     - knit_term50 is 100 ohm of rppd a side, drawn as RL, and is sized
       against all the input's resistance to AC ground, knit_ckbuf's offset
       resistors included. The same deck gives 49.8 ohm.
     - ``term50_rin`` on a knit_ckbuf input, pending.
   * - R15
     - serious
     - A skew d between the mixers makes glitches of 300 mV times d on
       Y - Y_N. The plan divided their difference by twice the 600 mV
       differential step and so read d/2, passing the 0.4 ps row up to
       0.8 ps. The script in ``doc/review/mismatch`` reads 0.300 ps for a
       0.600 ps skew (``mismatch_area.py``, ``output.txt``).
     - The figure is divided by one full differential step, read at both
       data levels and averaged, with CK at 4 GHz and 32 GHz edges. The same
       script reads 0.600 ps at both levels.
     - ``ser4_mismatch`` and tests of the measurement on waveforms of known
       skew, pending with the bench.


Findings on the specification
-----------------------------

A review of the specification, as amended by R13 to R15 and by knit_ef and
knit_buf, read the requirements, the plan and the specification and nothing
else of the project. It rebuilt the circuits from the values the
specification states and ran them before layout. Its scripts and what they
printed are in ``doc/review/specification``. Each figure below names the
script and the output file it comes from, in that folder. ``run.sh NAME.py``
there runs one study again and prints what it finds.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R16
     - blocker
     - Every tail on VBT takes its base current out of the replica's ideal
       1 mA, so VBT sags as tails are added. At ss and 100 C one replica
       feeding 99 mA of tails, about knit_ser4's count, leaves them 28.5 %
       low and the swing at 429 mVppd (``replica_load.py``,
       ``output/errors.out``). knit_bias fails alike if it copies the
       fixture.
     - The replica serves one slice's tails, at most 12 mA, where the study
       finds them 4.8 % low. knit_bias supplies the base currents from VCC,
       keeps its own devices within the limits and states its largest load.
       knit_ser4 gives each row its own knit_bias or stays below that load.
     - ``ef_tail`` and ``buf_tail`` at tt, ss and ff, met. ``bias_tail`` at
       the stated load and ``ser4_tail`` on the whole macro, pending.
   * - R17
     - serious
     - The mismatch figure is signed but the row had only a maximum, so
       mixer 2 early by 0.6 ps passed, and a fault on mixer 1's branch could
       never fail it. Divided by +600 mV instead of the resting values, the
       average of the two data levels leaves only the clock feedthrough, 0.576
       ps for any skew (``mismatch_calc.py``, ``output/mismatch_calc.out``).
     - The figure is written out once, as the difference of the two runs'
       areas over twice the difference of their resting values, positive
       when mixer 2 is late. The row bounds it on both sides, and the
       planted segment lies on mixer 2's branch.
     - ``ser4_mismatch``, two-sided, and tests of the measurement on waveforms
       of +0.6 ps, -0.6 ps and no skew with unequal feedthrough, pending with
       the bench.
   * - R18
     - serious
     - knit_term50 and RL both return to VCC, so an AC-coupled clock centres
       on VCC, 0.15 V above the line's mean. With knit_buf's input stage as a
       stand-in for knit_ckbuf's, the switch's VBC reaches +0.33 V and the
       tail's VCE 1.645 V (``acinput.py``, ``output/acinput.out``).
     - An off-chip input keeps the line's levels within 0.1 V, mean -0.25 V
       to -0.05 V. A source centred on VCC needs a termination that returns
       0.15 V below VCC. The VCE and VBC rows of a slice with an off-chip
       input run at both ends of that window.
     - ``ckbuf_vce`` and ``ckbuf_vbc``, pending.
   * - R19
     - serious
     - The register of R13 needs ten latch clocks at R/4, but every output of
       knit_div2 and knit_ckbuf is taken and no line may be tapped twice.
       Built from two knit_ckbuf stages, its delay may reach 26 ps, 1.66 UI,
       and the least retiming margin falls to 17 % (``timeline.py``,
       ``output/timeline.out``).
     - The register and its half-word latches are one slice, knit_reg4, with
       its clock fanned out inside. Its clock is a fourth divider output, Q3,
       matched to Q2. Rows bound its delay to 0.8 UI and the race of its
       half-word latches.
     - ``reg4_delay``, ``reg4_race`` and ``plan:cell:knit_reg4``, pending.
   * - R20
     - serious
     - A macro-sized netlist of 449 npn13G2 took 1404 CPU s for 5 ns of
       PRBS7 with ngspice's default solver and 522 CPU s with KLU, the two
       0.0015 mV apart, on the machine named in the same file
       (``budget_chain.py``, ``output/chain.out``). The macro's rows as
       specified would need about 440 or 164 CPU minutes against 25 for all
       rows (``estimate.py``, ``output/estimate.out``).
     - The macro's benches run with KLU, compared once with the default
       solver. Setup and hold run pass or fail at their limits and one step
       beyond. The macro's rows get their own budget line, measured on the
       netlist with resistance.
     - The step table of ``.ci/run``. The knit_ser4 rows, pending.
   * - R21
     - minor
     - The benches set the die's temperature while the model heats each
       junction by 10.0 K to 13.9 K at 0 C and by 9.0 K to 18.9 K at 100 C.
       At a true 0 C junction the floor margin at ss is 44 mV, against 80 mV
       with self-heating on, partly because VRE is 0.32 V to 0.34 V
       (``selfheat.py``, ``output/selfheat.out``).
     - The specification says that the benches set the die's temperature. The
       stack table gives the floor margin also with self-heating off, and VRE
       as the replica sets it.
     - ``plan:view:stack_table``, pending.
   * - R22
     - minor
     - knit_buf's resistor-biased followers carry 0.82 mA to 1.09 mA over the
       points, and no row bounded them (``follower_current.py``,
       ``output/follower_current.out``).
     - Rows bound each follower's current to 0.75 mA to 1.25 mA at every
       corner, and ``buf_tail`` covers the tail source alone.
     - ``buf_follower_p`` and ``buf_follower_n``, met at tt, ss and ff.
   * - R23
     - minor
     - Only tt and ss were run, while low limits, terminations and hold races
       are worst at fast models and low resistance. With rppd at res_bcs and
       0 C and 1 kohm offset resistors, knit_term50 on a knit_ckbuf input gives
       44.8 ohm, under 45 ohm (``term_input.sp`` and ``output.txt`` in
       ``doc/review/termination``).
     - A third corner, ff, with the fast models, 0 C and VEE 3 % high, for
       every row. knit_ckbuf's offset resistors are at least 2 kohm a side.
     - Every row at ff. The built slices' logic and rows pass there.
       ``term50_rin``, pending.
   * - R24
     - minor
     - knit_ef's Metal4 output pins lie on the column grid that carries
       Metal4 between rows, so a tiler route through that column shorts them.
     - A Metal4 pin reserves its column over its slice, and the tiler runs
       only the pin's own net there.
     - LVS of knit_row5 with a Metal4 route through each column, pending with
       ``plan:cell:knit_row5``.

The same review ran these cases without a failure. The VCE and VBC of knit_buf
and knit_ef stayed within 1.549 V and +0.220 V at 0 C, 27 C and 100 C with
VEE low, nominal and high (``headroom.py``, ``output/headroom.out``). The BIAS
divider gave -0.153 V at tt, 27 C and nominal VEE, in the same run. The
register of R13 kept the word order at every register delay tried
(``timeline.py``, ``output/timeline.out``). The review also compared the
frame's row pitch of 6.21 um and the base strips under VBT with the kit's
npn13G2 and found them to match, but no script under ``doc/review`` records
that comparison, so it cannot be rerun from there. ``drc`` of knit_buf and
knit_ef in every ``signoff`` run places devices at that pitch and passes.


Findings on the first landing
-----------------------------

A review of the first landing built arrays of knit_buf and knit_ef and
frame-only slices of other widths, ran them through the kit's DRC and LVS
with ``signoff``, and read the project as a newcomer would. Arrays of the two
built slices, side by side and in two rows mirrored in y on either rail,
were clean. The cases below would have broken the next slices.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R25
     - serious
     - The ring drew each rail-edge stripe as one ptap1 as wide as the slice,
       and the PCell centres its contacts, so the gap from a stripe's end to
       its first contact changed with the width. Frame-only slices of 7
       columns side by side broke Cnt.b at x = 35, 14 | 14 at x = 70, and two
       rows of knit_buf | knit_buf shifted by a column broke CntB.a1, CntB.b
       and CntB.b2 about 1,700 times along the shared edge.
     - One ptap1 per 5 um column along each rail edge, joined by a Metal1
       strip, so every contact sits at the same place in its column.
     - ``drc`` of every array of ``signoff/frame.toml``, and the planted
       fault ``tests/faults/ring_stripe.patch``, which restores the wide
       stripe and must fail ``drc`` of frame_blank7_pair.
   * - R26
     - serious
     - Nothing covered abutment of other widths or of stacked rows.
     - ``signoff/frame.toml`` holds six arrays tiled by ``layout/knit_tile.rb``
       from descriptions and hand-written CDL in ``tests/cases/frame/``:
       frame-only slices 7 | 7, 14 | 14 and 9 | 7, two rows of knit_buf |
       knit_ef sharing VCC and two sharing VEE, and two rows of knit_buf |
       knit_buf with the upper row a column to the right. The specification
       states which nets the level above joins when rows stack, and the
       arrays declare them ``joined``. CI runs it whole beside
       ``signoff/knit.toml``.
     - ``drc`` of all six and ``lvs`` of the three with devices. ``lvs``
       refuses a schematic with no device, so the frame-only arrays stand in
       ``signoff/pending`` with a 'tool:' reason, and ``layout/check_rails.py``
       (``tests/test_check_rails.py``) stands in for it.
   * - R27
     - serious
     - The frame placed one input and one output, while the next slices have
       second and third inputs, four outputs, lines that pass a slice and
       lines to the other row.
     - ``layout/ports.json`` places every port of every slice of the plan,
       ``line_input``, ``line_port`` and ``column_pin`` of the frame library
       draw from it by port name, and the specification states the rules
       for further inputs and outputs, pass-through, turns and column ports,
       and names the parts of knit_ser4.
     - ``tests/test_frame.py`` fails a port on the wrong pair or edge, a
       port planned on both edges with one pin, a pin outside the plan, a
       column pin off the grid, and Metal2 on a free pair.
   * - R28
     - minor
     - Facts lived in several files: the frame table, the tail currents of
       the tests, the replica fixture in every bench and cell, the list of
       built cells and the GDS layer numbers.
     - The frame and port tables are generated from ``layout/frame.json`` and
       ``layout/ports.json``. Tails are the npn13G2 with their base on VBT in
       the schematic, each carrying its emitter count times the replica's
       reference. The fixtures are ``benches/fixtures.sp``, included by every
       bench and cell fixture. The Makefile takes the built cells from
       ``signoff/knit.toml``. Layer numbers are read from the kit's
       ``sg13g2.lyp``.
     - ``tests/test_spec_frame.py``, ``tests/test_benches.py`` (tails printed
       against tails on VBT, against Nx times the reference),
       ``tests/test_docs.py`` (the README's cell table against
       ``signoff/knit.toml``).
   * - R29
     - minor
     - The review record did not reproduce: R16 quoted 449 mVppd where its
       output said 429, no script wrote ``errors.out``, and R20's KLU figure
       was typed into ``estimate.py``.
     - Each output file under ``doc/review`` has the script that writes it,
       ``replica_load.py`` writes ``errors.out``, and ``estimate.py`` reads
       the CPU seconds of both solvers from ``chain.out``.
       ``doc/review/run_all.sh`` reruns every study with the interpreter in
       PYTHON, such as ``build/venv/bin/python``, which has numpy from
       ``requirements.txt``, and fails when a study fails. The tables above
       quote the rewritten outputs.
     - ``doc/review/run_all.sh``, whose last run ended "14 of 14 studies
       done, 0 failed" in 2,248 s of wall time and 2,491 CPU s. It is not
       part of CI.
   * - R30
     - minor
     - On a stock Debian python3 ``pip install`` into the system is refused
       (PEP 668), so ``make packages`` failed. PDK_ROOT was not stated, and
       ``make test`` printed only dots.
     - ``make`` makes a virtual environment in ``build/venv`` and installs
       ``requirements.txt`` there. The README states PDK_ROOT and its
       default. pytest runs verbose.
     - ``.ci/run``, which starts from a clean build with an empty HOME.


Findings on the port rules
--------------------------

The port rules of R27 were read against the plan and the specification
alone, and worked on paper in the coordinates of ``layout/frame.json`` and
``layout/ports.json``, with knit_ser4's slices placed in two mirrored rows.
Nothing was simulated or drawn for these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R31
     - blocker
     - With D0 to D3, CK and OFS entering at the left edge, every order of
       knit_ser4's slices tried needs more lines across some span than it
       has free pairs. Just before SEL_A and SEL_B, which stand opposite each
       other with only pair 3 free, nine lines meet eight pairs.
     - Not fixed. The specification asks for knit_ser4's floorplan and a
       route table before the macro is tiled, and names more pairs, column
       ports for the macro's inputs and another order as the ways out.
     - ``plan:view:ser4_floorplan``, pending.
   * - R32
     - serious
     - Turns force unequal paths into SEL_F: LB changes rows and LA does
       not, 27.6 um more Metal4 on P and 30.8 um on N with SEL_F in the
       upper row. The clocks of LA and LB, and Q0 and Q1, split alike.
     - The tiler gives lines that must match equal Metal4 and Metal2
       lengths with open stubs (rule under "Turns").
     - ``plan:tiler:turns``, and ``ser4_mismatch``, pending.
   * - R33
     - serious
     - A straight change of rows leaves the halves of a pair 3.2 um of Metal4
       apart, twice the P-to-N pitch.
     - The tiler adds an open stub to the shorter half, so both carry the
       same Metal4 and cuts.
     - ``plan:tiler:turns``, pending.
   * - R34
     - serious
     - No rule crossed a pair, while LA must take CK crossed to hold while
       SEL_F passes it.
     - A crossed turn lands the P grid line on the N track. The names table
       says that LA takes CK crossed and LB takes it as it comes.
     - ``plan:tiler:turns``, pending.
   * - R35
     - serious
     - A column port's x was not in the port plan, no rule said from which
       side it is reached, and facing slices could put column ports on one
       grid line. Turn slices had no defined grid lines, and a track could
       not carry two lines.
     - ``layout/ports.json`` gives the x of every built column port, and the
       generators and the frame check read it. A column port is reached from
       the VCC edge through a frame-only slice opposite it, and facing
       slices never share its grid line. Grid lines are x = 5, 10 and so on
       inside a frame-only slice, edge lines excluded, one net each, and a
       track there may carry pieces of several lines.
     - ``tests/test_frame.py`` fails a column pin off its planned grid line.
       The turn rules wait with ``plan:tiler:turns``.
   * - R36
     - minor
     - knit_c2c's single-ended CMOS input sat on pair 0's P track, where
       abutment would join it to a line output's P half, and the line-port
       text left out knit_reg4's D1 to D3.
     - knit_c2c's A is a column port. Input k enters on pair k, with
       knit_reg4's D0 to D3 on pairs 0 to 3.
     - The port table generated from ``layout/ports.json``,
       ``tests/test_spec_frame.py``.
   * - R37
     - serious
     - Abutment can leave a pin facing a slice that uses the same pair with
       no pin there, so the line ends dead or shorts to the neighbour's
       metal, for example knit_ckbuf's Y1 to Y3 against knit_div2.
     - A used pair stays clear of an edge where the slice has no pin on it,
       by the pin length and the Metal2 spacing. The tiler refuses a
       junction where a pin meets no pin on its track, unless one side is a
       frame-only slice.
     - ``tests/test_frame.py`` (a used pair reaching such an edge fails, one
       0.22 um short of the keep-out passes), ``tests/test_tile.py``
       (knit_ef | knit_buf is refused, knit_buf | knit_ef and knit_buf |
       knit_blank2 | knit_ef are tiled).
   * - R38
     - serious
     - knit_term50 listed only P, N and VCC, though the frame runs VEE and
       VBT through every slice, and it sat on pair 0 alone.
     - Its ports are P, N, VCC, VEE and VBT, the last two passing through. In
       knit_ser4 only CK comes from off the chip, on pair 0. A drive on
       another pair comes when an input needs one.
     - ``plan:cell:knit_term50``, pending.
   * - R39
     - serious
     - Rows that share VCC are joined in VEE through the ring's Metal1 and
       the substrate, so LVS does not show a missing VEE strap, and the ring
       cannot carry a row's supply current. No metal was named for the
       joins, and "join VBT of each row" could short two knit_bias outputs.
     - The stacking table names TopMetal1 straps outside the rows or over
       frame-only slices for VEE, and TopMetal2 straps for VCC. Each row's
       VBT is fed from its knit_bias and joined only where one serves both.
       knit_ser4's rows share the VCC edge.
     - ``plan:check:ser4_straps``, pending.
   * - R40
     - minor
     - The names table left open which input of SEL_A takes D0, which mixer
       steers which TAS, the sense of Q2 against Q1, and what a UI and a
       closing edge are.
     - SEL_A takes D0 on D0 and D2 on D1, SEL_B D1 on D0 and D3 on D1, SEL_F
       LB on D0 and LA on D1. Mixer 1 steers D1's TAS. Q2 switches opposite
       to Q1, so CK4O falls as SEL_B turns to D3. A UI is one bit at the
       serial rate, and a closing edge ends a latch's transparent phase.
     - ``plan:fault:sel_a_data_swap`` and ``ser4_order``, pending.

The same reading found these rules holding in the cases tried. A pair keeps
its number and its P track stays farthest from VEE in a mirrored row. OFS
passes knit_term50 on pair 1, and SEL_F's clock passes a latch on pair 2.
Both halves of a pair carry the same Metal2 through a turn. Metal4 crosses a
shared VCC edge inside frame-only slices with nothing in its way. No line is
tapped twice, and the port names of ``layout/ports.json`` agree with the
slice table.


Findings on current density and resistance
------------------------------------------

R41 to R45 are the cases that a review of the first landing filed on
current density and wiring resistance. R58 came up in the frame arrays'
first RC run. R46 to R57 come from a review of the
current-density method and of the frame change that answer them, which saw
only the requirement, the method and the plan. It built the kit's npn13G2,
rppd and rsil PCells to measure their terminal metal, and ran no
simulation. Figures of the slices below are from ``signoff run
signoff/knit.toml`` on the RC netlists, at tt, ss and ff in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R41
     - blocker
     - knit_buf's tail emitter reached XRTAIL through one Via1 carrying
       3 mA against 0.4 mA a cut. At 9 ohm typical it was most of the 12 to
       14 ohm between the tail's emitter and its resistor, so ``buf_tail``
       read 13 to 14 % on an RC netlist while the capacitance-only netlist
       read 1.3 %.
     - Every collector strip and resistor head of knit_buf carries a via
       array that spans it, the 3 mA emitter stripes carry Metal2 plates,
       and each resistor end reaches its rail on a feed of its own. XRTAIL
       is rppd 3.5 um by 1.21 um, 110 ohm as before. ``buf_tail`` reads
       3.53, 4.85 and 2.67 %, and ``buf_swing`` 575.2, 604.6 and
       538.7 mVppd.
     - ``buf_density`` and ``buf_tail`` on the RC netlist.
   * - R42
     - blocker
     - RL was rppd 2 um wide and carried 3 mA, 1.5 mA per um against 1.2.
       knit_buf's follower resistors were 0.5 um wide at about 1 mA. The
       line connections were 0.4 um Metal1 lanes and single-cut stacks at
       3 mA, each line pin landed on one Via2, and the 0.8 um tracks
       carried 1.6 mA.
     - RL is rppd 3.0 um by 0.885 um, 99.73 ohm against 99.62 ohm for the
       old one at tt (``doc/review/line_load/output.txt``), held once in
       ``layout/frame.json``. Each RL head carries a row of 9 Via1 cuts,
       its VCC end has its own feed into the rail, and the line end reaches
       its track on Metal2. The tracks are 1.8 um wide (3.6 mA), and a
       driving collector leaves through a row of 9 cuts to a Metal3 plate.
       knit_buf's follower resistors are rppd 1.4 um by 17.28 um, the same
       3.26 kohm, rated 1.68 mA.
     - ``ef_density`` and ``buf_density``, ``tests/test_line_load.py``.
   * - R43
     - blocker
     - Nothing checked current density: neither the kit's DRC nor
       ``signoff`` does.
     - ``benches/density_check.py`` reads the slice's GDS with KLayout and
       every terminal current of an operating-point run of the RC netlist
       in each settled state, and bounds every polygon, via array, rppd and
       npn13G2 by the method of doc/spec.rst. The limits live once in
       ``layout/density.json``. The frame library draws wires and stacks
       from their current (``conductor``, ``feed``, ``width_for``,
       ``cuts_for``). Rows ``NAME_density`` run at every corner, and the
       unbuilt slices' rows stand in ``signoff/pending``. ef_density reads
       0.917, 0.918 and 0.917,
       buf_density 0.917, 0.918 and 0.917. The largest share lies on the
       line path, RL at 3.30 mA of 3.6.
     - ``NAME_density`` rows, ``tests/test_density_check.py``, and the
       hand checks of XRLOAD_P's current and XQTAIL's rise there.
   * - R44
     - serious
     - Resistance was missing from what signed off: ``parasitics`` was the
       default "c".
     - ``parasitics = "rc"`` for every slice. Magic gives no resistance to
       a net that joins only npn13G2 terminals, and doc/spec.rst says so; a
       klayout-pex extraction closes that gap for the final selector.
     - Every row of ``signoff/knit.toml``.
   * - R45
     - serious
     - A cut is 5 to 20 ohm, so one cut more or fewer on one half of a pair
       moves its delay.
     - Both halves of every differential path carry the same via arrays.
       The check counts pairs whose halves differ, and the pair-balance
       check of R61 compares their series resistance where the extraction
       gives it.
     - ``NAME_via_pairs`` rows at 0 for knit_ef and knit_buf,
       ``NAME_balance_r``; ``plan:check:pair_balance``, pending, for nets
       that join only npn13G2 terminals.
   * - R46
     - blocker
     - A 1.6 um track carries 3.2 mA and a 2.5 um RL 3.0 mA, while a line
       carries its driver's tail, which the tail rows let run 10 % high,
       plus a base stage's keep-alive current and knit_ckbuf's offset
       current.
     - The check raises every current by the tails' 10 % allowance
       (``allowance_pct`` in ``layout/density.json``). The frame library
       refuses tracks or an RL that carry less than the line current with
       that allowance, 3.3 mA, and draws both for 3.6 mA, which leaves
       0.3 mA for keep-alive and offset currents.
     - ``tests/test_line_load.py``, ``tests/test_density_check.py``,
       ``buf_density`` with knit_buf's keep-alive current (R59), and the
       density rows of knit_ckbuf, pending.
   * - R47
     - blocker
     - The check left the PCells' own metal out, so 3 mA could run along
       an Nx = 1 collector strip, 0.24 um of Metal1 rated 0.36 mA, from a
       lane joined at its end.
     - The check measures every merged polygon with the PCells' strips in
       it. A device's current leaves its strip through a via row that
       spans the strip, so the pad passes current straight up. Line-driving
       base stages are Nx = 2, whose strip holds 9 cuts.
     - ``tests/test_density_check.py``: a narrow joint fails, a row
       under half a strip is no stack.
   * - R48
     - serious
     - The limits hold for 11 years at 105 C, and self-heating lifts a
       tail about 13 K above a die at 100 C.
     - The check reads each npn13G2's rise from its thermal node and the
       rows ``NAME_junction`` held the hottest junction to 105 C. They
       missed at ss, where ef_junction read 113.2 C, because the ss corner
       sets the die, not the junction, to the top of the range. R66 to R82
       replace this answer: the corners stay, every device is bounded at
       125 C, and each shape is derated to its own temperature.
     - ``ef_junction`` and ``buf_junction``; the rise's hand check in
       ``tests/test_density_check.py``.
   * - R49
     - serious
     - The PCell's own emitter array of 8 Via1 cuts carries 3.2 mA, less
       than the 3.5 mA per emitter that rates the device, and rsil had no
       rating.
     - The PCells' own Via1 cuts count as via arrays. A device cell that
       the check does not know fails it.
     - ``tests/test_density_check.py``.
   * - R50
     - serious
     - A track that passes a slice carries a line that no device of that
       slice drives, so a slice alone sees no current on it.
     - The check fails a net with pins on more than one shape until it
       learns to bound a pass-through, and the frame rates the tracks for
       the line current. A density run of a whole row waits for knit_row5.
     - ``plan:cell:knit_row5`` and ``ser4_density``, pending.
   * - R51
     - serious
     - Nothing rated a row's rails: by the review's count knit_ser4 draws
       about 145 mA, more than an 8 um TopMetal1 rail carries, 120 mA.
     - doc/spec.rst gives what each rail and track carries, generated from
       ``layout/frame.json`` and ``layout/density.json``. Summing a row's
       supply currents waits for the tiler.
     - ``plan:check:row_rail_current`` and ``ser4_density``, pending.
   * - R52
     - serious
     - An operating point can settle with a latch's hold pair balanced, so
       its wiring is judged at half its current.
     - A slice that stores a value is judged in each value, set by its
       static bench in a settled window of its own.
     - The density rows of knit_latch, knit_div2 and knit_reg4, pending.
   * - R53
     - serious
     - A pad with via arrays along the two arms of an L passed as a stack
       because the arrays shared a corner, while 2.6 mA ran along a 0.3 um
       arm.
     - A pad passes current straight up only when each via array and
       terminal lies within every other one grown by 0.3 um.
     - ``tests/test_density_check.py``.
   * - R54
     - serious
     - Halves drawn from their own currents can get different arrays, and a
       crossed pair hops layers on one half only.
     - Both halves are drawn by the same code at the larger current, and
       the check counts pairs whose halves have different via arrays.
     - ``NAME_via_pairs`` rows, ``tests/test_density_check.py``.
   * - R55
     - serious
     - knit_term50 has no device, so its current is whatever the bench
       draws, and an off-chip input at the line's levels puts 6 mA on its
       pad wiring.
     - knit_term50's section states the largest DC current per side of an
       off-chip input, and its bench drives that.
     - ``term50_density``, pending.
   * - R56
     - minor
     - Nobody rated the VBT track, and a Metal3 track between the lower row
       and the signal tracks would block the lanes between them.
     - VBT lies at y 3.86, below the lower device row, and carries 1.6 mA
       by the generated table, against the review's estimate of 0.44 mA of
       base current in knit_ser4. Its drop along a row bears on the macro's tail error.
     - ``ser4_tail``, pending.
   * - R57
     - minor
     - Taking the PCells' shapes out of a polygon left slivers 0.07 um wide
       beside a sound lead.
     - The width is taken on the merged polygon.
     - ``tests/test_density_check.py``.
   * - R58
     - serious
     - With resistance, the frame arrays whose rows keep their own VEE rails
       feed the second row's supply through the ring's Metal1 and the
       substrate ties, since nothing joins the rails. At ff its swing reads
       487.3 mVppd against 570.3 for the first row, and 473.0 against 536.9
       in the shifted rows, while the rows that share one VEE rail read
       570.1 both (``doc/review/rail_join/output.txt``).
     - The arrays with devices sign off on RC netlists like the slices, and
       both rows stay open until the tiler draws the straps of R39. Joining
       every VEE piece gives 588.2 mVppd in every row of the first two
       arrays and 555.1 in the shifted ones; the 18 mV above 570.1 is the
       slices' own VEE wiring. On the slices of R69 the study reads 412.4
       against 540.7 and 461.2 against 538.8 mVppd, and 550.5 and 549.1
       with every VEE piece joined.
     - ``frame:spec:vcc_rows_swing`` and ``frame:spec:shifted_rows_swing``,
       pending with ``plan:check:ser4_straps``.


Findings on the extracted knit_buf and knit_ef
-----------------------------------------------

R59 to R64 are the cases that a review filed after simulating both slices
on the netlists that ``signoff extract`` wrote: a chain of five knit_buf
driven by PRBS7, knit_ef behind a knit_buf into its fixture, and every
npn13G2's operating point over the operating range. R65 came up while
drawing the answer to R61. Figures before come from the layout of that
review with the bench of R60 run on it (``signoff sim signoff/knit.toml
buf_chain`` at each corner) and from ``doc/review/ef_headroom``; figures
after come from ``signoff run signoff/knit.toml``, at tt, ss and ff in that
order.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R59
     - serious
     - The base stage remembered how long it had been off. With no current
       in the stage that is off, its emitter drifts for as long as the line
       holds still, so the delay to stage 4 of the chain grew from 24.0 ps
       after one bit to 25.5 ps after six or seven at tt
       (``doc/review/ddj/output.txt`` of that layout), and the chain's DDJ
       read 0.0995, 0.0955 and 0.0855 UI against the macro's share of
       0.075.
     - Each base-stage emitter of knit_buf carries a keep-alive current to
       VEE through a bent rppd of about 25 kohm, 0.13 mA at tt, and
       doc/spec.rst makes one of 0.1 to 0.2 mA a rule for every slice with
       a base stage. With ideal currents in its place,
       ``doc/review/keep_alive/output.txt`` gave 0.106, 0.042, 0.027 and
       0.019 UI at tt for 0, 0.05, 0.1 and 0.2 mA, and ``buf_ddj`` read
       0.0219 to 0.0245 UI at the three corners. On the layout of R69 the
       study gives 0.122, 0.054, 0.036 and 0.024 UI, and ``buf_ddj`` reads
       0.030 to 0.035 UI.
     - ``buf_ddj``, ``buf_density`` (the line carries the keep-alive
       current within its rating).
   * - R60
     - serious
     - No row measured the jitter or the toggle rate of a slice.
     - ``benches/buf_chain.py`` runs five knit_buf in a chain with the
       project's PRBS7 on the RC netlists at every corner, and rows
       ``buf_ddj`` and ``buf_toggle`` read it at stage 4. doc/spec.rst
       derives the jitter limit from the macro's 0.1 UI. The bench's DDJ
       agrees with ngspice's own crossings within 0.001 ps at tt
       (``doc/review/ddj/output.txt``), and its tests hold it to a
       single-pole stage worked out in closed form. The bench took about
       3.6 CPU minutes over the three corners; on the slices of R69 CI
       prints 7.0.
     - ``buf_ddj``, ``buf_toggle``, ``buf_toggle_goal``,
       ``tests/test_buf_chain.py``, ``tests/test_prbs7.py``.
   * - R61
     - serious
     - The halves of the pairs were not balanced. On the RC netlist
       knit_buf's CASCODE_N carried 14.33 fF of wiring against 10.01 fF on
       CASCODE_P and A_N 8.92 fF against 5.51 fF on A, and knit_ef's A_N
       9.11 fF against 4.07 fF on A, because the crossed switch outputs
       took routes of unequal length and each input's N track ran twice as
       far as its P track.
     - ``benches/balance_check.py`` compares the wiring capacitance and the
       terminal-to-terminal resistance of the halves of every pair that
       ``cells/pairs.json`` lists, and doc/spec.rst derives 1.0 fF and
       1.0 ohm from the macro's mismatch bound. knit_buf stands XQBASE_N
       over XQSWITCH_P and each follower over its switch, so that every N
       route is the P route moved by one switch pitch, and crosses on
       Metal5 below the tracks. The frame library's line input runs both
       tracks to one end and brings both loads down through Metal3.
       knit_buf's worst pair now differs by 0.210 fF and 0.594 ohm,
       knit_ef's by 0.273 fF and 0.900 ohm.
     - ``buf_balance``, ``buf_balance_r``, ``ef_balance``,
       ``ef_balance_r``, ``tests/test_balance_check.py``.
   * - R62
     - serious
     - knit_ef's tails broke the headroom limits at both ends: three VBE
       below the line, their collectors swing more than the window of VCE
       at most 1.6 V and VBC at most +0.3 V allows, and
       ``doc/review/ef_headroom/output.txt`` gives VCE 1.605 V at ff,
       100 C and 4.326 V, and VBC +0.270 V at the terminals and +0.380 V at
       the junction at ss, 0 C and 4.074 V.
     - knit_ef has no tail source: both follower stages are biased by rppd
       to VEE, as knit_buf's followers are, and rows ``ef_follower1_p``,
       ``ef_follower1_n``, ``ef_follower2_p`` and ``ef_follower2_n``
       replace ``ef_tail``. The same study gave 1.249 V and +0.084 V at
       the terminals, +0.227 V at a junction, over all 48 points with
       self-heating on and off, and on the layout of R69 it gives 1.251 V,
       +0.000 V and +0.080 V. The circuit with tails stays in
       ``tests/cases/headroom/knit_ef_tails.cdl`` for the headroom bench.
     - ``ef_vce`` and ``ef_vbc``, pending until the headroom bench; the
       study until then.
   * - R63
     - minor
     - The VBC rows did not say which voltage they bound: knit_buf's
       XQSWITCH reads +0.18 V at its terminals and +0.33 V to +0.36 V at
       the VBIC device's own junction, @q[vbc].
     - doc/spec.rst takes the larger of the two readings, because a device
       saturates at its junction and the terminals hide the drop of the
       collector current across the collector's series resistance. The
       headroom bench prints both. XQSWITCH's junction is then over the
       limit, and the stack table must answer it.
     - ``buf_vbc`` and ``ef_vbc``, pending until the headroom bench.
   * - R64
     - serious
     - Followers nearly cut off on falling edges: knit_ef's second
       followers fell from 1 mA to about 0.04 mA while driving 20 fF down,
       and knit_buf's from 1 mA to 0.11 mA.
     - Every follower keeps a quarter of its mean current through an edge
       at 64 Gb/s, a rule of doc/spec.rst. knit_buf's and knit_ef's first
       followers are Nx = 2 at about 1.4 mA, knit_ef's second followers
       Nx = 2 at about 2 mA. Buffer 4's followers kept 36.9 % at least,
       knit_ef's 0.53 mA and 0.68 mA at least
       (``doc/review/ef_headroom/output.txt``). On the layout of R69
       buffer 4's keep 32.8 % and knit_ef's first and second followers,
       its second followers now Nx = 3, 0.343 mA and 0.663 mA at ss, 29 %
       of the first followers' mean static current there, 1.20 mA. The chain bench and the
       study print rise and fall delays apart.
     - ``buf_follower_least``; the study for knit_ef.
   * - R65
     - serious
     - The balanced line input of R61 runs both tracks to one end, so each
       input line carries more wiring: ``buf_balance`` reads 8.13 fF on A
       and 8.34 fF on A_N, where A carried 5.51 fF before. A slower input
       line costs toggle rate.
     - The followers of R64 drive the switches harder. The highest toggle
       rate fell from 128, 100 and 160 Gb/s to 100, 100 and 128 Gb/s, still
       at the goal of 100 Gb/s at every corner, and ``buf_ddj`` reads
       0.0219 to 0.0245 UI.
     - ``buf_ddj``, ``buf_toggle_goal``.


Findings on temperature
-----------------------

R66 to R71 are the cases of a review that measured the repaired slices
with its own benches and found the temperature rows unmet and unmeetable
as they stood. R72 to R82 come from a reviewer who saw only those cases,
the plan and the first draft of this specification's answer, and worked
cases against the draft with the kit's models; the draft was changed for
each. Figures before come from ``signoff sim signoff/knit.toml
NAME_density`` with the new check on the layout of 4ebf65c; figures after
from ``signoff run signoff/knit.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix, or why none
     - Covered by
   * - R66
     - serious
     - The pending rows ``buf_junction`` and ``ef_junction`` planned to set
       the hot corner so that the junction sits at 100 C. That lowers the
       die of every row at ss and eases all of them.
     - The corners stay as ``signoff/corners.toml`` has them, ss a die at
       100 C and ff a die at 0 C. doc/spec.rst states the operating range
       as the die's temperature, the substrate under the slices, above
       which each device runs by its own rise.
     - ``signoff/corners.toml``, unchanged; the ``NAME_junction`` rows.
   * - R67
     - serious
     - The junction rows bounded every junction at 105 C, the temperature
       of the process specification's current limits, which leaves 5 K
       above a 100 C die, and no sizing meets it: XQTAIL rose 17.7 K at
       ss and a switch about 14 K.
     - Every device, transistor or resistor, is bounded at 125 C, the top
       of the range over which the process specification extracts its
       temperature coefficients. Each shape is rated at its own
       temperature, its 105 C limit derated by Black's equation with
       Ea = 0.95 eV and n = 1 from ``layout/density.json`` (R77), the
       factor never above 1. knit_ef's hottest device reads 116.6 C at ff.
       knit_buf's XQTAIL reads 127.0 C there, with its VCE at the stack's
       ceiling of 1.6 V; it keeps Nx = 3 for the replica's ratio, and the
       stack table must lower its VCE.
     - ``NAME_junction`` at most 125 C, ``buf_junction`` pending;
       ``tests/test_density_check.py``:
       the factor at 105 C, at 0 C and at 125 C against a hand
       calculation, and a via just past its derated limit.
   * - R68
     - serious
     - Read by net, every shape on VEE or VCC would take the hottest
       junction's temperature, since every npn13G2 has its substrate on
       VEE, and the 8 um rails would carry about half their current.
     - Membership is by geometry: a device's own terminal metal, and every
       shape within the zone distance of its outline, take its
       temperature. An npn13G2's outline is the box around its collector,
       base and emitter metal, so its substrate ring takes no part. Every
       other shape, the rails included, takes the die's top with the
       margin.
     - ``tests/test_density_check.py``: a shape just inside and just
       outside a zone, a rail in a zone.
   * - R69
     - serious
     - The benches left the rppd model's electrothermal switch off. With
       it on, RL rose 29.9 K above a 100 C die at ss, knit_ef's
       XRFOLLOW2 35.3 K at ff and knit_buf's XRTAIL 21.8 K at ss, hotter
       than any npn13G2 and past 125 C.
     - The check runs with ``sw_et = 1`` on every rppd and reads each
       resistor's rise from its thermal node ``dt``. Its states last
       20 times as long, since an rppd settles over about 100 ns, and a
       rise that still moves fails. Each resistor is drawn wider at its
       resistance: RL 7.5 um by 2.61 um, knit_buf's XRFOLLOW 3 um wide,
       XRTAIL 7 um and the bias divider 0.8 um, knit_ef's XRFOLLOW1 3.2 um
       and XRFOLLOW2 5 um. The hottest, knit_buf's XRFOLLOW, reads 116.9 C
       at ff, RL 112.5 C at ss; every head, cut and wire of a resistor
       passes. The wider RL and the new placement slow the chain:
       ``buf_toggle`` reads 100, 80 and 100 Gb/s, the goal of 100 Gb/s is
       missed at ss, and ``buf_ddj`` 0.030 to 0.035 UI.
     - ``NAME_junction``, ``NAME_density``; XRLOAD_P's rise against its
       power over the model card's thermal conductance in
       ``tests/test_density_check.py``; the planted fault
       ``tests/faults/cold_load_heads.patch``, which draws RL's heads and
       drops for 105 C and which ``ef_density`` catches.
   * - R70
     - serious
     - No corner paired the largest currents with the hottest die: ff
       runs at 0 C and ss, at 100 C, carries the least current. With the
       ff models at 100 C knit_ef's XQCOLLECTOR reached 124.7 C.
     - At each corner's models the check runs the corner's own point and
       every point of the headroom rows, read from
       ``signoff/knit.limits.toml``, and judges each item at its largest
       current and its highest temperature of any point and state.
       knit_ef's collector diode, which carries both second followers'
       current, is Nx = 8 and reads 112.2 C at ff; its second followers are
       Nx = 3, so that each emitter's own cuts carry their current at
       116.6 C. knit_buf's hot transistors, whose Nx the stack table sets
       with their VBC and VCE, keep items over 1, listed in
       ``signoff/pending``.
     - ``NAME_density`` and ``NAME_junction``;
       ``tests/test_density_check.py``: the points, the hottest point in
       either order.
   * - R71
     - serious
     - The check's own tests held no temperature.
     - Tests of the factor at 105 C, 125 C and 0 C, of a shape in two
       devices' metal in both orders, a shape just outside a zone, a
       missing or garbled temperature, and a hand calculation of one
       rppd's rise from the model's thermal conductance.
     - ``tests/test_density_check.py``.
   * - R72
     - serious
     - A device's temperature left out its neighbours' heat, so a device
       read under 125 C where the heat of the rest of its slice puts it
       over. Even heat on a half-space of silicon lifts the centre of a
       30 mW slice 3.2 K.
     - A device's temperature is the die's, plus the die margin of 5 K,
       plus its own rise.
     - ``doc/review/temperature/output.txt``; the margin in
       ``tests/test_density_check.py``.
   * - R73
     - serious
     - A row or a macro lifts the substrate under it more than the margin
       covers: a row of five 6.2 K, two mirrored rows of eight 11.5 K,
       so the frame's rails at 105 C would be rated too high there.
     - The die temperature of the operating range is the substrate's under
       the block, with the block's own heat in it, as for any block on a
       die; doc/spec.rst says so and gives the figures. The margin covers
       the heat that the devices of one slice spread to each other.
     - ``doc/review/temperature/output.txt``; ``ser4_density``, pending,
       with the macro.
   * - R74
     - serious
     - The 10 % allowance raised the current but not the temperature that
       the current causes: an rppd at 3.3 mA rises 21 % more than at
       3.0 mA.
     - The check raises an rppd's rise by the allowance squared and an
       npn13G2's by the allowance.
     - ``tests/test_density_check.py``: the margin and the allowance.
   * - R75
     - serious
     - A wire on oxide carries a device's heat along it over 4.3 um to
       8.7 um, so a via array just outside a 1 um zone on a narrow neck of
       the device's own metal was rated at 105 C, while the same array
       just inside was rated at the device's full temperature.
     - The whole metal polygon that carries a device's terminal, and every
       via array on it, takes the device's temperature. The zone, 1 um,
       covers what the substrate carries to shapes that do not touch the
       device: 3.5 mW lifts it 2.5 K at 2 um. A piece one via level
       further and outside every zone still runs a few kelvin above the
       margin; doc/spec.rst lists it among what the check leaves out.
     - ``tests/test_density_check.py``: the landing's cut on the
       resistor's own metal, a straight and a widening wire across a
       zone's edge.
   * - R76
     - serious
     - The rails and the VBT track take the die's top with the margin even
       where a device lies under them.
     - Kept, as R68 states: the 8 um TopMetal1 rail spreads a device's
       heat along 30 um (``doc/review/temperature/output.txt``), and the
       frame rates it for the whole row. The signal tracks are no rails: the check rates
       each track piece of a slice like any other metal.
     - ``tests/test_density_check.py``: a rail in a zone is left to the
       frame.
   * - R77
     - serious
     - The draft took Ea = 0.9 eV with no source for it, and the draft's
       second source describes a test procedure, not the constants.
     - Ea = 0.95 eV, measured on Al-0.5 % Cu lines, the highest value
       found for an aluminium-copper line, and n = 1, the linear law of
       Hofman and Breitling, below Black's 2 and that study's 2.63;
       ``layout/density.json`` names both sources. The factor at 125 C is
       0.231.
     - ``doc/spec_density.rst``; the 125 C test.
   * - R78
     - minor
     - The draft derated an rppd's width rating at its own body
       temperature, but a long body at the rating runs 41 K to 61 K above
       its surroundings, 1 um to 5 um wide, by the rise formula of
       doc/spec.rst at the slow corner, so the process specification's
       105 C rating already holds that heat and the draft counted it
       twice.
     - An rppd's width is judged at the die's top with the margin; its
       body is bounded by the 125 C device rows, and its heads, cuts and
       wiring take its temperature.
     - ``tests/test_density_check.py``: the rppd at 125 C.
   * - R79
     - minor
     - The draft's figures on how an rppd heats were wrong: its rise does
       not depend on current per micrometre alone, and the contacts held
       a quarter of the 3 um RL's resistance, 2 x 35 ohm um over 3 um,
       23 ohm of 100, and so a quarter of its power.
     - doc/spec.rst gives the rise from the model card's terms, with RL's
       figures from the kit's model.
     - doc/spec.rst, section on current density.
   * - R80
     - minor
     - Tests the case asks for were missing: the factor at 0 C, and a
       metal width, a straight wire, a widening wire and a frame conductor
       at a zone's edge.
     - Each is a test.
     - ``tests/test_density_check.py``.
   * - R81
     - minor
     - rsil and rhigh share the rppd's electrothermal model, and the rule
       named neither.
     - The check fails a slice that places either until it rates it;
       doc/spec.rst says so.
     - ``tests/test_density_check.py``: an unknown device cell fails.
   * - R82
     - minor
     - The npn13G2's 3.5 mA per emitter never binds: the PCell's own
       8 Via1 cuts an emitter carry 3.2 mA at 105 C and 0.74 mA at
       125 C.
     - doc/spec.rst says so; the check rates those cuts as the device's
       own terminal metal at its temperature.
     - ``NAME_density``.
   * - R83
     - serious
     - The two tracks of a pair lie 0.4 um apart, and a capacitor across a
       pair costs twice one to ground. On the RC netlist of the sign-off
       run at 5ad2dee, A couples to A_N with 3.54 fF and Y to Y_N with
       3.43 fF, and the chain's stage delay of buffer 4 is 6.46 ps at tt
       and 8.37 ps at ss against 3.68 ps and 5.02 ps from the schematic
       (``doc/review/delay_split/output.txt``); wiring capacitance is
       3.05 ps of the difference at tt and wiring resistance about 0.
       The issue's 5.70 ps and 2.94 fF are those of the layout before
       the resistors were widened for temperature.
     - Not fixed. ``layout/track_budget.py`` states the delay budget and
       finds that it needs 2.5 um. Interleaving the pairs in the same band
       gives 2.77 um: a sign-off run of knit_buf alone on that frame, at
       1360af5, gave 5.96 ps at tt (rise 5.89, fall 6.03), 7.83 ps at ss
       and 4.76 ps at ff, 0.50 ps less at tt and not the 0.7 ps asked;
       A to A_N fell to 1.40 fF and Y to Y_N to 1.59 fF, the rest from
       the N side's drop and plate crossing the P track. buf_toggle rose
       to 128 Gb/s at ff and stayed at 100 and 80 Gb/s at tt and ss;
       buf_ddj read 0.031, 0.037 and 0.033 UI at tt, ss and ff.
     - ``plan:frame:track_plan``, pending; ``tests/test_track_budget.py``
       lists the committed plan's miss.
   * - R84
     - serious
     - On the interleaved plan knit_ef does not build: its A_N track falls
       to y 31.33 and XRFOLLOW2's zone reaches y 32.76. XRFOLLOW2 cannot
       drop, since the collector diode's ring lies under it, and the diode
       cannot drop, since the COLLECTOR plate above the second followers
       already has the least height that carries it. Reshaping XRFOLLOW2
       at 5 um keeps no resistance, and narrowing it runs it over its
       design temperature.
     - Not fixed. knit_ef's lower half is redrawn first, with the diode
       in the tail row between second followers at the slice edges.
     - ``plan:frame:track_plan``, pending.
   * - R85
     - serious
     - Nothing measures crosstalk between lines in one slice or in a row.
       A bound on coupling per micrometre cannot meet absolute limits on
       disturbance and jitter: a lumped estimate of the review of R88
       reaches 0.02 UI of added jitter after about 170 um to 200 um of
       side-by-side run of two lines that switch together, while the
       disturbance stays near 19 mV at 400 um.
     - Not fixed. The budget states a longest side-by-side run for each
       spacing, and a crosstalk bench on a frame array checks it, with
       rows for the peak coupled disturbance and the added jitter.
     - ``plan:bench:crosstalk``, pending.
   * - R86
     - serious
     - CASCODE crosses the band on a Metal3 riser and a 24.4 um Metal5 run,
       and FOLLOW runs 31 um down to its resistor over the VEE rail. On the
       interleaved sign-off run CASCODE_P still carries 5.99 fF to ground
       and 2.72 fF to Y, and CASCODE_N 5.45 fF and 2.61 fF to Y_N.
     - Not fixed. The base stage over its switch needs both in rows below
       the band, which the frame of R88 to R92 gives and the knit_ef of
       R84 does not fit yet.
     - ``plan:layout:inner_routes``, pending.
   * - R87
     - minor
     - The frame of R88 had to fit knit_buf with its follower resistors
       3 um wide: each is bent into three legs of about 10.8 um, not the
       6.5 um that the PCell's l suggests, since the PCell adds the bends
       to each leg, and both did not fit under their followers in a
       slice of 11 columns.
     - A layout that puts the follower resistors beside their followers
       takes the bent PCell's outline from the PCell, as
       ``layout/knit_frame.rb`` reads its heads.
     - ``plan:layout:inner_routes``, pending.
   * - R88
     - blocker
     - The proposal's coupling table was extracted on Metal1, not Metal2.
       On Metal2 the kit's Magic rules give 21.9 and 82.2 aF/um at a
       1.9 um gap, so its own shares asked for 3.7 um to 3.8 um, which four
       pairs cannot take in 50 um.
     - ``layout/track_budget.py`` draws the tracks on the kit's Metal2 by
       name and states the share as 40 %, whose least gap is 2.5 um.
     - ``tests/test_track_budget.py``: a hand check of the coupling at
       2.77 um and of its fall from 1.4 um to 2.8 um.
   * - R89
     - blocker
     - The proposal keeps four pairs but gives no floorplan of knit_ser4:
       knit_div2 uses all four, so at least seven lines cross its span
       on the other row's four pairs.
     - Not fixed, as before (R31).
     - ``plan:view:ser4_floorplan``, pending.
   * - R90
     - serious
     - The shares were judged on a lone pair. In a full band an inner track
       keeps 57 aF/um to ground, and its shares become 0.77 and 0.56. A
       field solve of the kit's stack gives 34 % to 45 % more coupling
       than Magic, and Magic gives none beyond the next track.
     - Not fixed. The budget names the kit's Magic rules, which the
       sign-off extraction uses; the klayout-pex extraction of the plan
       checks it again.
     - ``plan:frame:track_plan``, pending.
   * - R91
     - serious
     - With every device row under the band, the P half's riser or drop is
       3.7 um longer and crosses its own N track, 0.48 fF across the pair
       and 0.2 fF to ground on P alone. A change of rows onto pair 0
       across the VCC edge grows from 28 um to 51 um of Metal4 a half,
       about 0.5 ps on SEL_F's inputs. A 30 mW slice's heat in one strip
       lifts its centre 4.9 K to 5.0 K, the whole die margin.
     - Weighed against the frame of R88; the interleaved plan keeps the
       rows and the turns of the drawn frame.
     - ``plan:frame:track_plan``, pending.
   * - R92
     - minor
     - Tracks end to end 0.21 um apart break rule M2.e of Magic's deck, pins
       need 0.24 um, and no rule keeps fill out of the band, which would
       change coupling and balance.
     - Not fixed. The tiler's turns keep the wide space at track ends, and
       knit_ser4 keeps fill out of the band.
     - ``plan:tiler:turns``, pending.
   * - R93
     - serious
     - The schematics' bent rppd simulated up to 20 % high. Documents
       misstated buf_delay, off-chip headroom, replica load, knit_ef's load
       and passing lines.
     - Schematics give l, b and ps as drawn. Statements corrected.
     - None. LVS compares no resistor body.
