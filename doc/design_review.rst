knit-slice design review
========================

This table holds every finding against the plan and the specification, with
the case that fails, how the design answers it, and what covers it. A
finding whose part is not built yet is covered by its row in
``signoff/pending`` until the part exists.

R1 to R12 come from the review of the plan held before any design work.
R13 to R15 come from a second review of the plan, filed as cases. Each case
was run in the shortest form that shows it. The scripts, the deck and what
they printed are in ``doc/review/``. R16 onwards come from a review of the
specification as amended by R13 to R15 and by the first two slices.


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
       1 UI window from every start state.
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
       prints 33.3 ohm at res_typ and 27 C.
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
       0.600 ps skew.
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
printed are in ``doc/review/specification``, where ``run.sh NAME.py`` runs
one of them again.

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
       low and the swing at 449 mVppd (``output/errors.out``). knit_bias
       fails alike if it copies the fixture.
     - The replica serves one slice's tails, at most 12 mA, where the study
       finds them 4.9 % low. knit_bias supplies the base currents from VCC,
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
       ps for any skew (``output/mismatch_calc.out``).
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
       tail's VCE 1.645 V (``output/acinput.out``).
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
       and the least retiming margin falls to 17 % (``output/timeline.out``).
     - The register and its half-word latches are one slice, knit_reg4, with
       its clock fanned out inside. Its clock is a fourth divider output, Q3,
       matched to Q2. Rows bound its delay to 0.8 UI and the race of its
       half-word latches.
     - ``reg4_delay``, ``reg4_race`` and ``plan:cell:knit_reg4``, pending.
   * - R20
     - serious
     - A macro-sized netlist of 449 npn13G2 took 526 CPU s for 5 ns of PRBS7
       with ngspice's default solver and 107 CPU s with KLU, the two 0.0015 mV
       apart (``output/chain.out``). The macro's rows as specified would need
       about 165 or 33 CPU minutes against 25 for all rows.
     - The macro's benches run with KLU, compared once with the default
       solver. Setup and hold run pass or fail at their limits and one step
       beyond. The macro's rows get their own budget line, measured on the
       netlist with resistance.
     - The step table of ``.ci/run``. The knit_ser4 rows, pending.
   * - R21
     - minor
     - The benches set the die's temperature while the model heats each
       junction by 10 K to 15 K. At a true 0 C junction the floor margin at
       ss is 44 mV, not about 0.1 V, partly because VRE is 0.32 V to 0.34 V
       (``output/selfheat.out``).
     - The specification says that the benches set the die's temperature. The
       stack table gives the floor margin also with self-heating off, and VRE
       as the replica sets it.
     - ``plan:view:stack_table``, pending.
   * - R22
     - minor
     - knit_buf's resistor-biased followers carry 0.82 mA to 1.09 mA over the
       points, and no row bounded them (``output/follower_current.out``).
     - Rows bound each follower's current to 0.75 mA to 1.25 mA at every
       corner, and ``buf_tail`` covers the tail source alone.
     - ``buf_follower_p`` and ``buf_follower_n``, met at tt, ss and ff.
   * - R23
     - minor
     - Only tt and ss were run, while low limits, terminations and hold races
       are worst at fast models and low resistance. With rppd at res_bcs and
       0 C and 1 kohm offset resistors, knit_term50 on a knit_ckbuf input gives
       44.8 ohm, under 45 ohm.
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
VEE low, nominal and high (``output/headroom.out``). The BIAS divider gave
-0.153 V at tt, 27 C and nominal VEE, in the same run. The frame's row pitch of 6.21 um and the base strips under VBT
match the kit's npn13G2. The register of R13 kept the word order at every
register delay tried.
