knit-slice specification
========================

knit-slice is a current-mode logic (CML) cell kit for IHP SG13G2, built from
npn13G2 HBTs, rppd resistors and ptap1 rings. Its leaf cells are slices of one
frame that you abut into rows. Its first block, knit_ser4, is a 4:1 serialiser
tiled from those slices. The circuits follow the clocked-selector core of
"Development of integrated analog multiplexers for broadband transmission
systems in SiGe bipolar technology" (sections 4.1 to 4.3 and 6.3), re-sized for
npn13G2. Every device is sized by its emitter count Nx alone, with the kit's
default emitter of 0.07 um by 0.9 um.

This document states what the kit must meet. The figures it measures are in
the datasheets, and ``signoff run signoff/knit.toml`` judges every row below.


Supplies and operating range
----------------------------

The kit runs from one negative supply. VCC is ground, and every level is
quoted against it.

.. list-table::
   :header-rows: 1

   * - Net
     - Value
     - Where
   * - VCC
     - 0 V
     - TopMetal2 rail along the top edge of each slice
   * - VEE
     - -4.2 V, within 3 %
     - TopMetal1 rail along the bottom edge, the substrate and every ptap1 ring
   * - VBT
     - VEE + VRE + VBE, with VRE about 0.3 V
     - Metal3 track, the tail-current bias of every slice
   * - BIAS
     - about -0.15 V
     - base-stage bias, made inside each slice by a divider from VCC to VEE

The operating range is a die temperature of 0 C to 100 C with VEE within
3 % of -4.2 V. The kit's CMOS cells share VEE as their ground, because they
tie the substrate to VSS.

Each device runs above the die by its own self-heating. The kit's npn13G2
model includes it, and lifts a junction up to about 20 K above the die
(``doc/review/specification/output/selfheat.out``). The rppd model includes
it behind its switch ``sw_et``, and an rppd heats more than an npn13G2 of the
same power, because its body lies on field oxide. The corners set the die,
ss at 100 C and ff at 0 C, and never move to make room for self-heating.
Every device, transistor or resistor, stays at or below 125 C, the top of
the range over which the process specification extracts its temperature
coefficients (section 1.2 and note A.af), at every point of the operating
range; the rows ``NAME_junction`` hold it, and the section on current
density below says how the wiring is rated at these temperatures.

The stack table gives the floor margin also with self-heating off, so that a
junction at exactly 0 C is covered, and it states VRE as the replica sets it
at each point rather than as 0.3 V.

Benches and ``signoff`` see the same circuit shifted up by the magnitude of VEE. VEE is at
0 V and VCC is at the corner's ``vdd``, so a level of -0.3 V reads as
``vdd - 0.3``.

VEE = -4.2 V is a first estimate. The stack table fixes VEE and VRE from the
VCE and VBC of every device at the floor and at the ceiling given below. Until
it exists, the VCE and VBC rows stay open.


Levels and swing
----------------

.. list-table::
   :header-rows: 1

   * - Level
     - High
     - Low
     - Used for
   * - L0, the line
     - 0 V
     - -0.30 V
     - slice inputs and outputs
   * - base-stage emitters
     - about -1.05 V
     -
     - collectors of every switch that drives a line
   * - L1
     - -VBE
     - -VBE - 0.30 V
     - upper switching pairs, the selector clock
   * - L2
     - -2 VBE
     - -2 VBE - 0.30 V
     - lower switching pairs, the latch clock, the selector data, knit_ef's output
   * - tail
     - VEE + VRE
     -
     - emitters of every tail source

The nominal swing of a line is 300 mV single-ended, 600 mVppd, and never more
than 350 mV single-ended. A line's swing is its output current times RL.

Every npn13G2, in every static state of every slice, at 0 C and 100 C with VEE
3 % low and 3 % high, at both corners, keeps

* VCE at or below 1.6 V, the typical BVCEO and the model card's vce_max, and
* VBC at or below +0.3 V, so that no device saturates.

VCE is read between the collector and emitter terminals. VBC is read twice,
between the base and collector terminals and as the model's own junction
voltage, the VBIC device's ``@q[vbc]``, and the larger reading counts. The
collector current drops a voltage across the collector's series resistance,
so the junction sits more forward-biased than its terminals show: at a few
mA the two differ by 0.15 V or more, and knit_buf's XQSWITCH reads +0.18 V
at its terminals against +0.33 V to +0.36 V at its junction (review R63).
A device saturates at its junction, so a bound on the terminals alone would
pass the case that the limit exists to catch. The headroom bench prints
both readings for every device.

The deepest stack, the selector's, sets two bounds on VEE. At the floor (0 C,
VEE low, data low) the tail source keeps VBC at or below +0.3 V, so
``|VEE| >= 4 VBE(cold) + VRE``. At the ceiling (100 C, VEE high, data high) it keeps
VCE at or below 1.6 V, so ``|VEE| <= 3 VBE(hot) + 1.6 V + VRE``. Slices with
shallower stacks take up the spare voltage in collector diodes or
resistor-biased followers, since a common VBT puts every tail emitter at the
same potential.


The line between slices
-----------------------

A differential line joins exactly one output to exactly one input.

* An output is the pair of open collectors of a base stage, which steers the
  slice's output current. Every switch that drives a line does so through a
  base stage biased near -0.15 V, so that the switch that is off never sees
  2 VBE across it.
* Each base-stage emitter carries a keep-alive current of its own to VEE
  through rppd, at least 0.1 mA at every corner and at most 0.2 mA. Without
  it the base stage that is off lets its emitter drift for as long as its
  line holds still, and the next edge leaves late by the length of that run.
  The keep-alive current flows in the line as DC on both sides, within the
  0.3 mA that the line's rating leaves above its tail. Every slice with a
  base stage draws it, and its chain bench shows the jitter that remains.
* An input carries the line's load, RL = 100 ohm from each side to VCC, in
  parallel with the bases of its followers. RL is drawn as the rppd that the
  frame table below gives.
* You never tap a line twice. A slice that feeds several inputs has one output
  pair for each.
* knit_ef is the one exception. Its output is a low-impedance follower output
  at L2 for taps that are no knit input, and its output pins lie off the line
  tracks.

A line carries its driver's whole tail current as DC, the line current of
the frame table: from VCC through RL on the low side, along the Metal2
tracks across any slice in between, into the collector of the driver's base
stage. The tracks, RL and every via array on that path carry at least 20 %
more than the line current, which leaves room for a tail above its design
value, and ``layout/knit_frame.rb`` refuses a frame whose tracks or RL carry
less than the line current. Each head of RL and each collector that drives
a line carries it up on one row of cuts that stands on the head or strip
itself, and the frame refuses an RL whose head row cannot carry the line
current at RL's design temperature.

RL is rppd 6.5 um wide and 2.23 um long, so that it runs about 8 K above
the die with the line current through it at the slow corner, where a
narrower RL of the same resistance ran 30 K above it. Its length keeps the
resistance of the first landing's RL, rppd w = 2 um, l = 0.5 um. With the
line current through each at tt and 27 C, ``doc/review/line_load/run.sh``
finds RL 99.81 ohm against 99.62 ohm, 0.18 % above it
(``doc/review/line_load/output.txt``). More of the wider RL is sheet
resistance and less is head resistance, so it follows the resistor corner
further: 3.17 % below the first RL at ff and 0 C, and 4.48 % above it at ss
and 100 C, in the same run.

An input driven from off the chip keeps the line's levels. Each side sits
within 0.1 V of the nominal levels, so its mean lies between -0.25 V and
-0.05 V. A source that is AC-coupled, or that centres on VCC, sits 0.15 V
high and breaks the VBC and VCE limits of the input stage. Such a source
needs a termination that returns to a level 0.15 V below VCC, which knit_term50
does not provide. The VCE and VBC rows of a slice that takes an off-chip input
also run with its input mean at both ends of that window. The window alone
does not keep knit_buf within them. Driven from off the chip with its input
mean at the top of the window, knit_buf fails ``buf_vce`` and ``buf_vbc``
(``signoff/pending``).

Liberty and Verilog treat each pair as two pins, A and A_N, that switch
together. ``signoff`` is told so by ``legal`` and is given the reduced swing
by ``levels``.


Fixtures
--------

Until knit_bias exists, every bench and every ``signoff`` check drives VBT
from one replica: an ideal reference current from VCC into a diode-connected
npn13G2 of one emitter over the emitter resistor of a one-emitter tail, given
below. VBT then tracks VBE over temperature as the bias cell will. A tail of
Nx emitters has an emitter resistor Nx times as wide and carries Nx times the
reference.

The base currents of the tails come out of the 1 mA, so VBT sags as the load
on it grows. The replica serves one slice's tails, at most 12 mA of them. The
review study in ``doc/review/specification`` loads a replica with bare tails
of Nx = 3 over rppd 3 um by 1 um, their collectors held 1.4 V above VEE, and
finds those tails 4.8 % low at ss and 100 C with 12 mA on one replica, and
28.5 % low with 99 mA. The figures hold for that circuit alone. A built
slice's tail resistor and wiring differ from it, so if you share a replica
between slices, simulate the slices you share it with. knit_bias
therefore supplies the base currents of the tails it feeds from VCC and not
from its reference, keeps every device of its own within the VCE and VBC
limits, and states the largest tail current it may feed. knit_ser4 gives
each row its own knit_bias, or stays below that load on one.

.. list-table::
   :header-rows: 1

   * - Fixture
     - Where
   * - ``replica``
     - VBT of every slice
   * - ``line_load``
     - every line output checked on its own
   * - ``follower_load``
     - knit_ef's Y and Y_N

The fixtures are defined once, in ``benches/fixtures.sp``, which every bench
and every cell fixture of ``signoff/knit.toml`` includes:

.. include:: ../benches/fixtures.sp
   :literal:


The slice frame
---------------

Every slice is drawn on one frame, defined once in ``layout/knit_frame.rb``.
Slices abut at column edges with no spacing, and rows stack by mirroring in
y so that two rows share a rail edge. Coordinates are in um from the lower
left corner of the outline, which is drawn on prBoundary. The frame's
numbers live in ``layout/frame.json`` and the place of every line port in
``layout/ports.json``. The generators draw from both, ``layout/check_frame.py``
holds each slice's LEF to them, and the tables below are generated from them.

.. include:: spec_frame.rst

Line ports
~~~~~~~~~~

A line port is a pair of Metal2 tracks, P on the upper track of its pair and
N on the lower, with a 1 um pin at the slice edge.

* Inputs enter at the left edge and outputs leave at the right edge. A
  slice's first input and its first output sit on track pair 0, so that an
  output meets the next slice's input where the two abut.
* Input k enters on pair k: CK of knit_latch on pair 1, D1 and CK of
  knit_sel2 on pairs 1 and 2, OFS of knit_ckbuf on pair 1, and D0 to D3 of
  knit_reg4 on pairs 0 to 3.
* A slice with several outputs gives output k on pair k: Q0 to Q3 of
  knit_div2, Y0 to Y3 of knit_ckbuf and knit_reg4's Q0 to Q3.
* A port on both edges passes its line through the slice on one pair.
  knit_term50 is drawn so on pair 0, and you place it just left of the input
  it terminates. A drive of it on another pair comes when an off-chip input
  needs one. In knit_ser4 only CK comes from off the chip.
* A port that no track can take, or that is no line, is a column port: a
  Metal4 pin on a column grid line inside the slice, at the x that
  ``layout/ports.json`` gives once the slice is built. knit_ef's follower
  outputs, knit_reg4's clock, knit_bias's IREF and knit_c2c's CMOS input A
  and VDD are column ports. You reach a column port along its grid line from
  the slice's VCC edge, through a frame-only slice that stands opposite it
  in the other row. Two facing slices never put column ports on one grid
  line.

A track pair that a slice does not use is free of Metal2 across the whole
slice, and a line passes such a slice on that pair. The tiler draws the
Metal2 through it. A pair that a slice uses stays free of Metal2 within the
pin length and the Metal2 spacing of an edge where the slice has no pin on
that pair, so that it never meets a neighbour's pin. Where two slices abut,
each pin meets a pin of the same pair or the edge of a frame-only slice. A
line cannot pass a slice that uses all four pairs, so such a slice stands at
the end of a line's way or the line turns around it.

Track plan
~~~~~~~~~~

The tracks of a pair lie 0.4 um apart and one pair 0.6 um from the next.
That misses the plan's budget for wiring delay, which this section states,
and the plan that meets it is not drawn yet (``plan:frame:track_plan`` in
``signoff/pending``).

A capacitor across a differential pair costs twice one to ground. Twice a
track's coupling to its partner must therefore stay within the share of
its capacitance to ground that ``layout/frame.json`` gives as
``track_budget``. ``layout/track_budget.py`` extracts two tracks with the
kit's Magic rules at each gap on a 0.1 um step, finds the least gap that
meets the share, 2.5 um, and fails while a pair is drawn closer.
``tests/test_track_budget.py`` runs it, and lists the committed plan's
miss.

.. list-table:: Coupling of two Metal2 tracks 1.8 um wide, by the kit's Magic rules (layout/track_budget.py)
   :header-rows: 1

   * - Gap, um
     - To the other track, aF/um
     - To ground, aF/um
     - Twice the coupling over ground
   * - 0.4, the drawn plan
     - 110.8
     - 72.0
     - 3.08
   * - 0.485
     - 90.1
     - 72.6
     - 2.48
   * - 2.5, the budget's least
     - 16.6
     - 85.1
     - 0.39
   * - 2.77
     - 15.0
     - 86.3
     - 0.35

The eight tracks fill the band that knit_ef and knit_buf leave between
their device rows, 19.0 um to 36.8 um. Interleaving the pairs in that band,
P of pair 0, P of pair 1, N of pair 0, N of pair 1 from the top and pairs
2 and 3 below in the same order, 0.485 um apart, puts the two tracks of a
pair 2.77 um apart with another pair's track between them. On knit_buf it
takes the chain's stage delay at tt from 6.46 ps to 5.96 ps (design review,
R83). knit_ef cannot take it as drawn: its A_N track would fall to
y 31.33, into the zone of XRFOLLOW2, which the current-density check would
then rate at the resistor's temperature. Its lower half is redrawn first.

The budget for crosstalk between lines is open with the plan. A bound per
micrometre of track cannot meet absolute limits on coupled disturbance and
jitter, since both grow with the length that two lines run side by side,
so the budget states a longest side-by-side run for each spacing, and a
crosstalk bench checks it (design review, R85).

Turns
~~~~~

A line turns to another pair, to a slice in the other row, or from P to N,
inside a frame-only slice, which carries the rails, the ring and VBT and
nothing else. Its column grid lines are the lines x = 5, 10, and so on
inside it. The two edge lines are left to the neighbours.

* The tiler takes each half of the pair from its Metal2 track up to Metal4
  on a grid line of its own, across the shared rail edge if the line changes
  rows, and down to the track it must reach. A grid line carries one net.
* A crossed turn lands the P grid line on the N track, which inverts the
  line.
* In a frame-only slice a track may carry pieces of several lines, the line
  that leaves turning up before the line that arrives turns down.
* The tiler gives both halves of a pair the same Metal4 length and the same
  cuts, adding an open stub to the shorter half. A straight change of rows
  leaves the halves 4 um apart, twice the P-to-N pitch, before the stub.
* Lines that must match, such as the two inputs of SEL_F, the clocks of LA
  and LB, and Q0 and Q1 into SEL_A and SEL_B, get equal Metal4 and Metal2
  lengths in the same way.

Rows that share an edge are mirrored, so a pair keeps its number in both
rows, and its P track is the one farther from the VEE rail in either row.

Stacking rows
~~~~~~~~~~~~~

Two rows that stack share one rail edge and its rail. The level above, the
tiler of knit_row5 and knit_ser4 or your own block, joins what sharing does
not. knit_ser4's two rows share the VCC edge.

.. list-table::
   :header-rows: 1

   * - Rows share
     - Joined by abutment
     - You join
   * - the VCC edge
     - VCC, and VEE through the ring's Metal1 and the substrate
     - the VEE rails of the two rows, with TopMetal1 straps outside the rows
       or over frame-only slices, since the ring is no supply path
   * - the VEE edge
     - VEE and the ring
     - the VCC rails of the two rows, with TopMetal2 straps, which may cross
       any slice

A TopMetal1 strap never crosses a slice with devices, because the VCC via
stacks of such a slice pass TopMetal1 under its VCC rail. The ring's Metal1
joins the VEE of two rows that share VCC, so LVS does not show a missing
TopMetal1 strap. knit_ser4 checks its straps with a rule of its own.

VBT is one track a row, and you feed each row's track from its knit_bias.
You join the tracks of two rows only where one knit_bias serves both. The
frame test arrays of ``signoff/frame.toml`` declare VBT and the unshared
rail joined.

Metals
~~~~~~

Every port is labelled on its metal in the top cell.

.. list-table:: Metal use
   :header-rows: 1

   * - Metal
     - Carries
   * - Metal1
     - device wiring inside a slice, the ring
   * - Metal2
     - signal tracks, npn13G2 emitters
   * - Metal3
     - VBT, and wiring that crosses the tracks
   * - Metal4
     - turns between pairs and rows on the column grid, and column ports
   * - Metal5
     - supply straps up to the rails
   * - TopMetal1, TopMetal2
     - the VEE and VCC rails

Resistor bodies lie off the signal tracks. A Metal4 pin inside a slice
reserves its column over that slice, and the tiler runs only the pin's own
net in that column there.


Current density
---------------

A CML state can last indefinitely, so every wire, via array, contact and
resistor of a slice carries its largest DC current for good. You draw each
one for that current at the temperature it reaches, within the process
specification's limits. Those limits hold for 11 years at 105 C.
``layout/density.json`` holds them with every constant of the rule below,
and the tables are generated from it by ``doc/spec_density.py``.

.. include:: spec_density.rst

Temperature
~~~~~~~~~~~

The die temperature of the operating range is the temperature of the
substrate under the slices, with the heat of the block they form in it.
Within a slice, each device runs above the die by its own rise and by the
heat that its neighbours spread into it. The check gives every device and
every shape the die margin of the table above for the neighbours' heat:
a slice of 30 mW lifts its own centre about 3.2 K, a row of five 6.2 K
and two mirrored rows of eight 11.5 K, taken as even heat on a half-space
of silicon (``doc/review/temperature/output.txt``; review R72, R73). The
heat of a whole row or macro is yours to keep within the die's range, as
with any block on the die.

A device's temperature is then the die's, plus the margin, plus its own
rise, which the check reads from the device's thermal node: ``t`` of the
npn13G2 model, and ``dt`` of the rppd model with ``sw_et = 1``. The
current that the check judges is raised by the tails' allowance, and so is
the rise: an rppd's power goes as its current squared, so its rise is
raised by the allowance squared, and an npn13G2's by the allowance. The
rows ``NAME_junction`` hold the hottest device of a slice to 125 C.

A shape's limit falls as it runs hotter. Above 105 C the check multiplies
each limit of the table above by Black's factor for the shape's
temperature, and below 105 C by 1, so that a cold die earns no extra
current. Which temperature a shape has is decided by geometry, never by
its net:

* The metal polygon that carries a device's terminal is the device's own
  terminal metal. The device heats it along its whole length, since a wire
  on oxide cools along it over 4.3 um to 8.7 um
  (``doc/review/temperature/output.txt``; review R75), so it and every
  via array on it take the device's temperature.
* Every device has a zone, its outline grown by the device zone distance.
  An rppd's outline is its whole PCell. An npn13G2's is the box around its
  collector, base and emitter metal, so its substrate ring, which is its
  substrate terminal, takes no part. A via array whose cuts reach into a
  zone takes the temperature of the hottest device whose zone it reaches.
* Any other metal polygon is rated width by width. Each width is measured
  between two opposite edges, and where it is measured it takes the
  hottest zone that the place reaches. A straight wire that runs into a
  zone is one width along its whole length, so the whole wire is rated
  hot, while a wire that widens inside the zone is rated at its wide part
  there and at its narrow part outside.
* Every other shape takes the die's top with the margin. So do the rails
  and the VBT track, which the frame rates: the TopMetal1 rail spreads the
  heat of one device along 30 um.

An rppd's width rating is judged at the die's top with the margin too.
The process specification rates rppd with its own heat in it, since a long
body at 1.2 mA per um runs 41 K to 61 K above its surroundings, 1 um to
5 um wide, by the formula below at the slow corner's 286 ohm per square
(review R78), and the device rows bound the body at 125 C. The npn13G2's rating per emitter
states no temperature. Its PCell's own metal and cuts bind first, 8 Via1
cuts an emitter, which carry 3.2 mA at 105 C and 0.74 mA at 125 C, and the
check rates them as the device's own terminal metal. rsil and rhigh have
the same electrothermal model as rppd, and the check fails a slice that
places them until it rates them.

An rppd heats most. Its rise is its power over its thermal conductance::

    rise = I^2 (R_body + 2 rc / w) / (gtha w l + 2 gthp (w + l)),

with the contact resistance rc = 35 ohm um and gtha = 6e-6 W/K/um2 and
gthp = 2e-6 W/K/um from the kit's rppd model card, so at one resistance a
wider resistor runs cooler. RL, 7.5 um wide, rises 6.2 K above a 100 C die
with 3 mA through it at the slow corner, where the 3 um RL of the same
resistance rose 29.9 K, in ``thermal.txt`` of ``buf_density``. You size a
resistor's width for its temperature first.

In a generator you state a design temperature for each hot device and draw
its shapes for ``Knit.hot(current, temperature)``, the current that loads a
105 C shape as the real one loads the hot shape. ``Knit.derating`` gives the
factor with the constants of ``layout/density.json``, as the check does.
The line load RL is drawn for the line current at ``design_c`` of the frame
table.

Drawing from current
~~~~~~~~~~~~~~~~~~~~

The frame library sizes a wire or a stack from the current it must carry.
``Slice#conductor(metal, current, *points)`` draws a wire as wide as the
current needs, ``Slice#feed(x, y, from, to, current)`` draws a via stack
whose every level has the cuts it needs, and ``vcc_tap`` and ``vee_tap``
take the current of their tap. TopVia2 stays a single cut, which carries
10 mA. ``Slice#nested_feed(x, y, from, to, current, columns:, rows:)``
draws a stack with the same array of cuts on every level up to Via4, for a
device strip or a resistor head: its arrays reach no more than
``STACK_REACH`` past each other and past the terminal metal, so the check
takes each of its pads as a stack and no pad as a wire.
``Slice#strip_feed(strip, from, to, current)`` lays such a stack along a
whole device strip, and ``line_input`` and ``line_output`` draw a line's
load and its driver from the line current. A strip or head
too short for the cuts that the current needs is a case for a wider
device. Current leaves a device through a via row on its own terminal metal
and travels on Metal2 and above, where a micrometre carries twice what it
carries on Metal1. Both halves of a differential path get the same via
arrays, because a cut is 5 to 20 ohm and one cut more on one side moves
that side's delay.

The check
~~~~~~~~~

``benches/density_check.py`` judges a slice at every corner, as the bench
``NAME_density`` of ``signoff/knit.toml``. It reads the slice's GDS with
KLayout, merges each metal into polygons, groups the cuts that join the
same two polygons into one via array, and finds each kit device by its
PCell. It matches the layout's devices to the netlist's with KLayout's
netlist comparer, and fails if they differ.

At each corner it runs the cell's static bench on the extracted RC netlist
with that corner's models, once at the corner's own die temperature and
vdd and once at every point of the headroom rows, the die at 0 C and 100 C
with VEE 3 % low and high. The ff models carry the largest currents and the
100 C die is the hottest, so only these runs together bound both. Each run
has a 0 V source in series with every device terminal and ``sw_et = 1`` on
every rppd, the fixtures' included. An rppd's thermal time constant reaches
about 100 ns, the model's area capacitance over its area conductance, so
each run holds every state of the bench the stretch of the table above
longer, 1 us in place of 50 ns, and fails if any device's rise still moves
by more than the settled limit across a measured window.

The check takes every terminal current in each settled state at every
point, and raises it and every rise by the tails' allowance, given in the
table above, before it judges it. Each item is judged at its largest
current of any state and point together with its highest temperature of
any state and point, which is the safe side even where the two come from
different runs.

.. list-table:: How the check bounds each item
   :header-rows: 1

   * - Item
     - Current taken
   * - via array
     - what lies on one side of it, when taking it out splits the net;
       otherwise half the net's summed terminal currents
   * - metal polygon
     - half the sum of the currents that enter it through its via arrays,
       device terminals and pins, against each of its widths, the PCell's
       own strips included. A pad whose via arrays and terminals each lie
       within every other one grown by the stack reach passes current
       straight up and has no width limit
   * - rppd
     - its terminal current, against its drawn width
   * - npn13G2
     - its collector or emitter current, whichever is larger, against the
       limit per emitter

The VCC and VEE rails and the VBT track run edge to edge, so the check
takes them out and the frame rates them at the die's top with the margin,
in the last table above. The slices of a row together may draw no more than
that from a rail on either side of a feed, and no tool sums a row's supply
currents yet (``signoff/pending``). A piece that reaches a rail
through one via array is solved exactly. A piece that reaches it through
two or more is bounded by the sum of its terminal currents, for every item
in it. A net with pins on more than one shape, or a contact outside the
kit's devices, makes the check fail until it learns to bound them.

A slice that stores a value, such as knit_latch, knit_div2 and knit_reg4,
is judged in each value it can hold. Its static bench sets every stored
value in turn and measures each in a settled window of its own, because an
operating point alone can settle with a hold pair balanced. The check
stretches only PWL sources, and fails on a bench with another timed source.

The rows ``NAME_density`` hold the largest derated share of any item to at
most 1, and the rows ``NAME_via_pairs`` count the differential net pairs
whose halves have different via arrays. In the run folder of each corner
the check writes every item, largest share first, with its temperature and
factor to ``density.txt``, each device's highest temperature and the point
that gives it to ``temperatures.txt``, and every device's current, power
and rise at every point and state to ``thermal.txt``.

What the check leaves out, and why it stays on the safe side:

- Contacts and bar contacts lie only inside the kit's PCells. An npn13G2's
  contacts are rated by its limit per emitter, and an rppd's by its width,
  since the specification gives no limit for bar contacts. The PCells'
  own metal and Via1 cuts are judged like any other.
- The emitter current of an npn13G2 with several emitters is split evenly
  among their Metal1 stripes, as the device is drawn to share it.
- The substrate current of every npn13G2 is left out. The check fails if
  any exceeds 1 uA.
- A rail's own current can share a parallel path through the ring and two
  taps. The check does not count that share, so the ring carries no supply
  current of its own, and each resistor end and collector reaches its rail
  through a feed of its own.
- A whole zone and a device's whole own terminal metal take the device's
  temperature, though the metal cools with distance from the device. A
  piece beyond the next via level, outside every zone, takes the die's top
  with the margin, though it can still run a few kelvin above it.

``tests/test_density_check.py`` holds the check to a via, a metal width and
an rppd width at their limits and just past them, at 105 C and at 125 C,
where the factor equals a hand calculation with the constants of the
table, and at 0 C, where it is 1; to a shape just inside and just outside
a zone, a straight wire and a widening wire across a zone's edge, and a
rail in a zone; to a shape of two devices, in both orders; and to a
missing, garbled or unsettled temperature, which fails. It compares three figures with a hand
calculation at tt. knit_buf's bench sinks 3 mA from A, so XRLOAD_P carries
3 mA and the follower's base current, 3.000 to 3.005 mA before the
allowance. XQTAIL's rise equals its power times the kit's thermal
resistance, 3260 (4 / Nx)^0.9 K/W, within 5 %, and XRLOAD_P's rise equals
its power over the thermal conductance that the rppd model card gives for
its size, within 2 %.

Wiring resistance
~~~~~~~~~~~~~~~~~

Every row signs off on Magic's extraction with wiring resistance
(``parasitics = "rc"``). That extraction gives no resistance to a net that
joins only npn13G2 terminals, such as a switch's collector and its base
stage's emitter, or a base stage's collector and its output pin, and it
starts a net with a resistor at the npn13G2 terminal itself. A klayout-pex
extraction closes that gap, and the final selector needs it.

Pair balance
------------

The two halves of every differential pair of a slice, its ports and its
inner nets alike, carry the same wiring. ``cells/pairs.json`` lists the pairs
of each slice once, and ``benches/balance_check.py`` compares the halves on
the RC netlist that ``signoff`` simulates, as the bench ``NAME_balance`` of
``signoff/knit.toml``. That netlist is the same at every corner, so the bench
runs once.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it compares
     - Row
   * - ``capacitance_ff``
     - the wiring capacitance of each half, every capacitor on any piece of
       the net, coupling to any other net counted in full
     - ``NAME_balance``, at most 1.0 fF
   * - ``resistance_ohm``
     - the effective wiring resistance between every two terminals of each
       half, sorted and compared in order
     - ``NAME_balance_r``, at most 1.0 ohm

The limits come from the clock-to-output mismatch of the macro. A difference
dC between the halves of a pair that a resistance R drives delays one
half's edges by about R dC against the other's, so the pair's crossings move
early and late by R dC / 2 in turn. The highest resistance that drives a
pair in a slice is the line's RL, 100 ohm. Up to four stages with two pairs
each lie on the paths into SEL_F, so each pair may move a crossing by an
eighth of the 0.4 ps mismatch bound, 0.05 ps, which allows
dC = 2 x 0.05 ps / 100 ohm = 1.0 fF. A difference dR in series with a half
that carries the rated line current, 3.3 mA, moves that half's level by
3.3 mV an ohm, 1.1 % of the 300 mV swing, and a crossing of a 600 mVppd edge
that takes 5 ps by 0.03 ps, so dR may be 1.0 ohm.

Magic gives no wire resistors to a net that joins only npn13G2 terminals, so
such a pair has no resistance to compare until a klayout-pex extraction
gives it (``signoff/pending``).


Jitter, toggle rate and followers
---------------------------------

``benches/buf_chain.py`` runs five knit_buf in a chain on the extracted RC
netlist at every corner, as the bench ``buf_chain``. Each slice has its own
replica, two current sinks drive buffer 1's input line with the line
current and 4 ps edges, and buffer 5 drives the ``line_load`` fixture. The
figures are taken at stage 4, the line between buffers 4 and 5, which a real
input loads.

The pattern is the project's PRBS7 from ``benches/prbs7.py``, x^7 + x^6 + 1
from a register of all ones. A static hold of 500 ps each way comes first,
and its settled levels at stage 4 give the static swing. Then come 16
lead-in bits, two whole periods of 127 bits that are measured, and 8 tail
bits. At the operating point both sinks take half the line current, so
every device starts at the temperature of a balanced pattern.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Row
   * - ``ddj_ui``, ``ddj_ps``
     - at 64 Gb/s, the peak-to-peak spread of stage 4's differential
       crossings, each taken against the source edge that it follows
     - ``buf_ddj``
   * - ``max_rate_gbps``
     - the highest of 32, 64, 80, 100, 128 and 160 Gb/s that passes with
       every lower rate; a rate passes when the vertical eye at stage 4, at
       its best sampling phase, is at least half the static swing, and the
       ladder stops at the first rate that fails
     - ``buf_toggle``, ``buf_toggle_goal``
   * - ``delay_rise_ps``, ``delay_fall_ps``
     - at 64 Gb/s, buffer 4's mean delay from stage 3 to stage 4, rising and
       falling edges apart
     - printed
   * - ``rise_ps``, ``fall_ps``
     - at 64 Gb/s, the 20 to 80 % times of stage 4's P half
     - printed
   * - ``follower_least_pct``
     - at 64 Gb/s, the least current of either follower of buffer 4 over the
       measured bits, as a share of its mean
     - ``buf_follower_least``

The bench's lines join abutted slices, and ``buf_ddj`` and ``buf_toggle``
hold for lines between abutted slices. A line that passes other slices on
a free pair is longer and carries more load, and these rows do not cover it
until the route table of knit_ser4 bounds it (``plan:view:ser4_floorplan``).

The static swing into a real input reads about 7 % above ``buf_swing``
into ``line_load``, 620.5 against 581.7 mVppd at tt in ``signoff run
signoff/knit.toml``, because a real input's RL reaches the line and VCC
through wiring and via arrays that the fixture leaves out.

The limit of ``buf_ddj`` is the macro's share. knit_ser4's data-dependent
jitter at Y may reach 0.1 UI peak to peak. SEL_F's mixer skew takes up to
0.4 ps of it, 0.025 UI, the bound of ``ser4_mismatch``, because a skew shows
at Y as even and odd bits of unequal width. The other 0.075 UI is shared by
the line stages on the macro's longest data path, knit_reg4, SEL_A or SEL_B,
LA or LB, and SEL_F. The budget takes none of them as retimed, because a
latch that is transparent when its data arrive passes their timing on.
Peak-to-peak jitters of stages in series add at most linearly, so each line
stage may add 0.01875 UI, and a chain of four, as stage 4 of the bench
shows it, 0.075 UI, 1.17 ps at 64 Gb/s.

``doc/review/ddj/run.sh`` measures the tt run's crossings again with
ngspice's own ``meas``, apart from the bench's interpolation, and
``tests/test_buf_chain.py`` holds the bench to a single-pole stage whose
jitter it works out in closed form. ``doc/review/keep_alive/run.sh``
replaces knit_buf's keep-alive resistors by ideal currents from 0 to
0.2 mA and shows the jitter that each leaves.

Every follower keeps conducting through a full-swing edge at the
specification rate, its current never below a quarter of its mean. A
follower whose bias current is less than its load asks for on a falling
edge turns off, and its emitter then falls only as fast as that bias
discharges the load. Row ``buf_follower_least`` holds buffer 4's followers
to it, and ``doc/review/ef_headroom/output.txt`` gives knit_ef's.


Slices
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
   * - knit_ef
     - emitter follower to L2
     - A, A_N, Y, Y_N, VCC, VEE, VBT
   * - knit_buf
     - CML buffer
     - A, A_N, Y, Y_N, VCC, VEE, VBT
   * - knit_latch
     - D-latch, transparent while CK is high
     - D, D_N, CK, CK_N, Q, Q_N, VCC, VEE, VBT
   * - knit_sel2
     - clocked 2:1 selector, Y = CK ? D1 : D0
     - D0, D0_N, D1, D1_N, CK, CK_N, Y, Y_N, VCC, VEE, VBT
   * - knit_div2
     - static divide-by-2, Q0 from the master, Q1, Q2 and Q3 from the slave
     - CK, CK_N, Q0 to Q3 with their _N, VCC, VEE, VBT
   * - knit_reg4
     - input register of knit_ser4, four bits and two half-word latches
     - D0 to D3, CK, Q0 to Q3, each with _N, VCC, VEE, VBT
   * - knit_ckbuf
     - clock buffer with duty-cycle trim, four outputs
     - A, A_N, OFS, OFS_N, Y0 to Y3 with their _N, VCC, VEE, VBT
   * - knit_bias
     - tail-current bias
     - VBT, VCC, VEE, IREF
   * - knit_c2c
     - CMOS-to-CML input buffer
     - A, VDD, Y, Y_N, VCC, VEE, VBT
   * - knit_term50
     - termination of an off-chip input
     - P, N, VCC, VEE, VBT, the last two passing through
   * - knit_row5
     - abutted row of the five central slices, knit_ef last
     - as abutment joins them
   * - knit_ser4
     - 4:1 serialiser macro
     - D0 to D3, CK, OFS, Y, CK4O with their _N, VCC, VEE, VBT

knit_pkdet and knit_ser8 follow in the next release. ``signoff/knit.toml``
lists the slices that are built, and ``signoff/pending`` holds the rows and
cells of the rest.

knit_ef
~~~~~~~

Two follower stages take the line to L2 for taps that are no knit input.
Both stages are biased by resistors to VEE, as knit_buf's followers are.
knit_ef has no tail source, because over the operating range the collector
of a tail three VBE below the line leaves the window that the VCE and VBC
limits above allow, with a VCE of up to 1.605 V and a VBC of up to +0.270 V
that leaves no margin to +0.3 V (``doc/review/ef_headroom/output.txt``).

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Note
   * - RL
     - 100 ohm a side
     - line load
   * - first followers
     - Nx = 2, about 1.4 mA
     - collectors at VCC, biased by rppd 3.2 um wide to VEE, bent into two
       legs of 12.33 um, so that they keep conducting while they pull the
       second followers' bases down. Rows ``ef_follower1_p`` and
       ``ef_follower1_n`` bound the current. They stand 0.7 um above the
       upper row, so that the A tracks lie outside their zones.
   * - collector diode
     - Nx = 8
     - above the second followers, under both their collectors, so that
       their VCE stays under 1.6 V. It carries both second followers'
       current, and its eight emitters keep it near 112 C.
   * - second followers
     - Nx = 3, about 2 mA
     - in the tail row over the VEE rail, biased by rppd 5 um wide to VEE,
       bent into two legs of 8.355 um. The length puts the current about
       midway in the window of rows ``ef_follower2_p`` and
       ``ef_follower2_n`` at tt, ss and ff. Three emitters keep each
       emitter's own cuts within their derated rating.

A follower's current spreads with rppd, VEE, temperature and the level of
its input, and the rows hold it in both input states at every corner.

Each follower resistor stands at the slice's edge with both heads below
track pair 3, as wide as it must be to stay near 116 C at ff on a 100 C
die and to hold the cuts of its heads, and with the resistance of the
narrower resistor it replaced, within 0.01 % at tt and 27 C. No device and
no Metal2 lies on track pairs 1 to 3, which stay free for lines that pass.
The generator states a design temperature for each hot device and draws
its shapes for it.

knit_ef's output pins are Metal4 column ports on the grid lines that the port
table gives, just above the second followers' emitters, below the tracks and
off every line track, so abutment never joins the output to a line input.
You reach them along their grid lines from the VCC edge. VBT passes through
knit_ef on its track, and no device uses it. It stands last in knit_row5.

knit_ef's figures hold into ``follower_load``, the load a side that Fixtures
gives. A heavier tap is yours to check.

knit_buf
~~~~~~~~

A follower pair takes the line to L1, where one current switch steers the
tail into a base stage that drives the next line.

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Note
   * - RL
     - 100 ohm a side
     - line load
   * - followers
     - Nx = 2, about 1.4 mA
     - biased by rppd 3 um wide to VEE, bent into three legs of 6.545 um,
       so they need no tail source. Their current spreads with rppd, VEE
       and temperature, and rows ``buf_follower_p`` and ``buf_follower_n``
       bound it. Each follower stands over its switch, 0.7 um above the
       upper row, so that the A tracks lie outside its zone.
   * - switch
     - Nx = 2 a side
     -
   * - tail
     - Nx = 3, 3 mA
     - with one collector diode, Nx = 3, for the spare VBE, and XRTAIL,
       a third of the replica's emitter resistor, rppd 7 um by 2.685 um.
       Row ``buf_tail`` covers this source alone.
   * - base stage
     - Nx = 2 a side
     - bases at BIAS; XQBASE_N stands left of XQBASE_P, over the switch
       that feeds it, so that the N half's routes are the P half's moved by
       one switch pitch, and 0.9 um above the upper row, so that the Y
       tracks lie outside its zone
   * - keep-alive
     - rppd 0.5 um wide, four legs of 11.68 um, a side
     - about 25 kohm from each base-stage emitter to VEE; 0.130, 0.115 and
       0.149 mA at tt, ss and ff, the terminal currents that ``buf_density``
       reads at each corner's own point before its allowance
   * - BIAS divider
     - rppd 0.8 um by 1.275 um to VCC, 0.8 um in four legs of 9.56 um to
       VEE
     - about -0.15 V

Each resistor is as wide as it must be to stay near 117 C or below at ff
on a 100 C die and to hold the cuts of its heads, at the resistance of the
narrower one that it replaced, within 0.1 % at tt and 27 C. The generator
states a design temperature for each hot device and draws its shapes for
it. The transistors' own metal is not yet drawn for their temperature,
which the stack table sets with their VCE (``signoff/pending``).

Slices not built yet
~~~~~~~~~~~~~~~~~~~~

The rules below bind the slices and the macro when they are built.

knit_term50
   knit_term50 is 100 ohm of rppd a side to VCC, drawn as RL, so that
   together with the input's own load it terminates an off-chip line in
   50 ohm a side. You place it only on a slice input driven from off the
   chip, never on a line between slices. It is sized against all the
   resistance from the input to AC ground. knit_ckbuf's offset resistors,
   which lie in parallel with the line when OFS is held by a source, are
   therefore at least 2 kohm a side. Row ``term50_rin`` checks it on a
   knit_ckbuf input, at the fast corner too.

knit_ser4 names
   The sections below name the parts of knit_ser4 and of knit_sel2 so.

   .. list-table::
      :header-rows: 1

      * - Name
        - Part
      * - SEL_A
        - first-stage knit_sel2 that takes D0 on its input D0 and D2 on D1,
          clocked by Q0 of knit_div2
      * - SEL_B
        - first-stage knit_sel2 that takes D1 on its input D0 and D3 on D1,
          clocked by Q1 of knit_div2
      * - LA, LB
        - retiming knit_latch on the output of SEL_A and of SEL_B. LA takes CK
          crossed and LB takes it as it comes, so each holds while SEL_F
          passes it.
      * - SEL_F
        - final knit_sel2, which takes LB on its input D0 and LA on D1 and
          drives Y, clocked by CK from knit_ckbuf
      * - TAS
        - transadmittance stage, the emitter-degenerated pair with split tails
          that turns one data input of a knit_sel2 into a current ("Development
          of integrated analog multiplexers", section 4.2.1)
      * - mixer 1, mixer 2
        - the two pairs of current switches of a knit_sel2 (section 4.2.2).
          Mixer 1 steers the current of the TAS of D1, takes CK as it comes
          and passes to Y while CK is high. Mixer 2 steers the current of the
          TAS of D0, takes CK crossed and passes while CK is low. In SEL_F,
          mixer 1 carries LA and mixer 2 carries LB.
      * - CK4O
        - word clock to the parallel side, from Q2 of knit_div2, which
          switches opposite to Q1, so that CK4O falls as SEL_B turns to D3
      * - UI
        - one bit at the serial rate, 15.6 ps at 64 Gb/s
      * - closing edge
        - the clock edge that ends a latch's transparent phase

knit_ser4 floorplan
   Before knit_ser4 is tiled, this specification gains its floorplan and a
   route table that takes every line of the macro through the free pairs of
   each span and the turns of its frame-only slices, with the macro's ports
   placed. Four pairs are few where SEL_A and SEL_B stand opposite each other,
   and the table shows whether more pairs, column ports for the macro's
   inputs or another order are needed.

knit_ser4 inputs
   knit_ser4 registers D0 to D3 together on the falling edge of CK4O, the
   edge at which SEL_B turns to D3, and holds D2 and D3 in latches that open
   while CK4O is high. Each line then changes only while its first-stage
   selector passes the other input, and the first-stage outputs move only on
   Q0 and Q1. You launch each word from CK4O and keep the setup and hold of
   rows ``ser4_setup`` and ``ser4_hold`` against the falling CK4O edge. The
   serial order and the retiming margin are run with the words launched at
   both limits.

knit_reg4
   The register and its two half-word latches are one slice, knit_reg4,
   which fans one clock line out to its ten latch clocks through followers
   inside it. Its clock comes from knit_div2's fourth output, Q3, which
   matches Q2, so no line is tapped twice and CK4O and the register's clock
   share one divider edge. Row ``reg4_delay`` bounds the delay from that edge
   to the last of its output lines, and row ``reg4_race`` bounds the margin
   of the half-word latches against the register's new data at their
   closing edge.

knit_ser4 clock-to-output mismatch
   The mismatch is the skew of mixer 2 against mixer 1 in SEL_F, read from
   Y - Y_N while LA and LB hold one level. Let A be the area of Y - Y_N less
   its resting value over the half CK period around the rising edge, less
   the same over the half period around the falling edge. The skew is the A
   of a run with LA and LB high, less the A of a run with them low, divided
   by twice the difference of the two resting values, which is twice one
   full differential step of 600 mV nominal. It is positive when mixer 2 is
   late, and clock feedthrough that does not follow the data cancels. The
   bench runs CK at 4 GHz with the edges of the 32 GHz clock, so that each
   glitch settles inside its half period. The row bounds the skew on both
   sides. The planted segment lies on mixer 2's clock branch and makes the
   figure positive.

knit_ser4 run time
   The macro's benches run with ngspice's KLU solver, compared once with the
   default solver on one run. Setup and hold are run pass or fail at their
   limits and one step beyond, not searched. The macro's rows get their own
   line in the CI budget, measured on the netlist with resistance before the
   line is fixed.


Corners and verification
------------------------

``signoff run signoff/knit.toml`` runs every row at each corner on the
netlist extracted from the layout. The limits live in
``signoff/knit.limits.toml`` and the corners in ``signoff/corners.toml``, and
the tables below are generated from both. A row whose cell or bench is not
built yet stands in ``signoff/pending`` with its reason.

``signoff run signoff/frame.toml`` runs the frame test arrays at the same
corners. ``benches/rows_static.sp`` drives each row of the three arrays with
devices as ``benches/buf_static.sp`` drives knit_buf, and the rows of
``signoff/frame.limits.toml`` hold the swing of every row to the swing limit
of a lone slice. The arrays with devices sign off on RC netlists too. Where
two rows keep their own VEE rails, nothing in the array joins them, so on
that netlist the second row draws its supply through the ring and its swing
stays open in ``signoff/pending`` until the tiler draws the straps.

There are three corners. tt is typical. ss has the slow HBT, resistor and
capacitor models, 100 C and VEE 3 % low. ff has the fast models, 0 C and VEE
3 % high, the end where low limits, terminations and hold races are worst.
The VCE and VBC rows also run at 0 C and 100 C with VEE 3 % low (4.074 V)
and 3 % high (4.326 V). The maximum toggle rates are the macro's need at the
specification rate of 64 Gb/s, with CK at 32 GHz, and the goal of 100 Gb/s is
a row that is printed and does not bind.

.. include:: spec_rows.rst

The planted faults, each a patch applied to a copy and each opening with a
line that says it is a deliberate test bug, wait for their parts.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
   * - one extra wire segment on mixer 2's clock branch of SEL_F
     - ``ser4_mismatch``
   * - the two data inputs of SEL_A swapped, in schematic and layout alike
     - ``ser4_order``
