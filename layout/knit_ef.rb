# encoding: utf-8
# knit_ef layout generator

require_relative "knit_frame"

out = $out || "build/gds/knit_ef.gds"
s = Knit::Slice::new("knit_ef", 9)
upper = Knit::UPPER_ROW
lower = Knit::LOWER_ROW
middle = s.width / 2.0

# Currents in mA

# Each path is drawn for the largest current that its specification rows
# allow, times a margin, as knit_buf's are: a first follower 1.75 mA, a
# second follower 2.5 mA, and the collector diode both second followers.
# The margin covers the current-density check's own 10 % allowance.
margin = 1.25
first_current = margin * 1.75
second_current = margin * 2.5
diode_current = 2 * second_current

# base currents, a few uA, and the ring, which carries none
bias = 0.1

# Halves

# The P half is drawn left of the middle and the N half as its mirror image
# about it, so that the two halves of every pair see the same wiring. `at`
# gives the x of a point of the P half on either side; npn13G2 and rppd
# PCells are placed so that their outlines mirror.
sides = { p: 1, n: -1 }
at = ->(side, x) { side == :p ? x : s.width - x }

# Columns

# first followers in the upper row, Nx = 2, sharing one leg of their
# substrate rings, their emitters straight above the resistors that bias
# them; first_x is the middle of the P follower's two emitters
first_x = middle - Knit::RING_ABUT / 2.0 - Knit::NPN_PITCH / 2.0

# second followers in the lower row, their emitters under the output
# columns, clear of the collector diode's ring between them
out_x = s.column_x("Y")[0]
second_x = 14.0
raise "knit_ef: Y's column misses the second follower's emitter" if (out_x - second_x).abs > Knit::NPN_PITCH

# a substrate ring reaches this far past the outer emitters of its npn13G2;
# the second followers' rings keep 0.35 um from the diode's, since the
# followers lie mirrored and their rings would not meet the diode's leg
ring_reach = (Knit::RING_ABUT + 0.5) / 2.0
ring_gap = (middle - Knit::NPN_PITCH / 2.0 - ring_reach) - (second_x + Knit::NPN_PITCH / 2.0 + ring_reach)
raise "knit_ef: the second followers' rings are #{ring_gap} um from the diode's" if ring_gap < 0.35 - 1e-9

# line loads, outside the first followers, their drops clear of the
# followers' emitter stripes
load_x = 14.4

# Devices

# upper row: the first followers
first = {}
sides.each_key do |side|
  first[side] = s.npn("XQFOLLOW1_#{side.upcase}", 2, at.(side, first_x) - Knit::NPN_PITCH / 2.0, upper)
end

# lower row: the collector diode in the middle, the second followers
# beside it, mirrored so that their collectors face COLLECTOR below
diode = s.npn("XQCOLLECTOR", 2, middle - Knit::NPN_PITCH / 2.0, lower)
second = {}
sides.each_key do |side|
  second[side] = s.npn("XQFOLLOW2_#{side.upcase}", 2, at.(side, second_x) - Knit::NPN_PITCH / 2.0, lower, mirror: true)
end

# Resistors over the VEE rail: XRFOLLOW1 above VBT, XRFOLLOW2 below it,
# each with its signal end under the wire that comes down to it
first_width, first_length = 1.7, 14.96
second_width, second_length = 2.3, 10.14
first_res = {}
second_res = {}
first_deep, second_deep = 2, 2
sides.each_key do |side|
  # the P half's resistor ends at the right, the N half's at the left
  first_end = first_x - Knit.head_reach(first_deep)
  second_end = out_x - Knit.head_reach(second_deep)
  first_left = side == :p ? first_end - first_length : s.width - first_end
  second_left = side == :p ? second_end - second_length : s.width - second_end
  first_res[side] = s.rppd("XRFOLLOW1_#{side.upcase}", first_width, first_length, first_left, 4.4, lying: true)
  second_res[side] = s.rppd("XRFOLLOW2_#{side.upcase}", second_width, second_length, second_left, 1.1, lying: true)
end

# Input lines A and A_N on track pair 0

p_y, n_y = s.line_input("A", first[:p], first[:n], x: [load_x, at.(:n, load_x)])

# The N follower's base lane crosses under the A track to reach A_N, so the
# P follower's lane runs on under A_N as an open stub, as wide as the lanes
# and as far as the N lane's 0.4 um landing pad
s.wire("Metal1", 0.4, [first[:p].x, p_y], [first[:p].x, n_y - 0.2])

# First followers FOLLOW1_P and FOLLOW1_N

# collector through a cut row up to Metal3, clear of the line input's
# Metal2, and up to the rail on a feed of its own; emitter up to Metal4,
# straight down onto the far end of its resistor
first_wire = {}
sides.each_key do |side|
  device = first[side]
  row = s.strip_feed(device.collector, "Metal1", "Metal3", first_current)
  x = Knit.snap(row.center.x)
  tap = s.nested_feed(x, Knit::VCC_RAIL[0] + 2.0, "Metal3", "TopMetal2", first_current, columns: 3, rows: 2)
  s.wire("Metal3", [row.width, tap.width, Knit.width_for("Metal3", first_current)].max, [x, row.bottom], [x, tap.top])

  emitter = Knit.centre(device.emitter)
  pad = s.nested_feed(*emitter, "Metal2", "Metal4", first_current, columns: 3, rows: 2)
  head = side == :p ? first_res[side].right : first_res[side].left
  end_box = s.head_feed(head, [-sides[side], 0], "Metal1", "Metal4", first_current, across: 4, deep: first_deep)
  width = [Knit.width_for("Metal4", first_current), end_box.width, pad.width].max
  s.wire("Metal4", width, [emitter[0], pad.top], [emitter[0], end_box.bottom])
  first_wire[side] = emitter[0]
end

# Second followers Y and Y_N

# emitter up to Metal4 on the output column, down onto the far end of
# XRFOLLOW2, and up to the pin just above the emitter. Magic's extraction
# starts a net at its label and gives the npn13G2 terminals no wire, so a
# pin far from the emitter would put that wire in series with XRFOLLOW2.
sides.each_key do |side|
  device = second[side]
  x = at.(side, out_x)
  emitter_y = Knit.snap(device.emitter.center.y)
  pad = s.nested_feed(x, emitter_y, "Metal2", "Metal4", second_current, columns: 3, rows: 3)
  head = side == :p ? second_res[side].right : second_res[side].left
  end_box = s.head_feed(head, [-sides[side], 0], "Metal1", "Metal4", second_current, across: 5, deep: second_deep)
  width = [Knit.width_for("Metal4", second_current), end_box.width, pad.width].max
  pin_y = Knit.snap(pad.top + 1.0)
  s.wire("Metal4", width, [x, pin_y + 0.8], [x, end_box.bottom])
  s.column_pin(side == :p ? "Y" : "Y_N", pin_y)
end

# second follower bases from FOLLOW1: the base strip runs out beside the
# device, up to Metal3 and across to a cut onto FOLLOW1's Metal4
edge = second[:p].right_edge
sides.each_key do |side|
  device = second[side]
  base_y = device.base.center.y
  tap_x = at.(side, edge + 1.3)
  s.run(device.base, at.(side, edge + 1.5))
  s.stack(tap_x, base_y, "Metal1", "Metal3")
  s.conductor("Metal3", bias, [tap_x, base_y], [first_wire[side], base_y])
  s.stack(first_wire[side], base_y, "Metal3", "Metal4")
end

# Collector diode and COLLECTOR

# The diode's emitter takes a Metal2 plate, as wide as its stripe, down
# onto a Metal3 bar below the row that carries both second followers'
# current; each second follower's collector leaves through a cut row onto
# a Metal2 plate that comes down onto the same bar.
bar_height = Knit.width_for("Metal3", diode_current)
bar_top = 11.73
bar_y = Knit.snap(bar_top - bar_height / 2.0)

# the diode's array is 6 by 3 cuts, since one of 4 by 4 needs the wider
# spacing of large arrays
diode_emitter = diode.emitter
diode_pad = s.nested_feed(middle, bar_y, "Metal2", "Metal3", diode_current, columns: 6, rows: 3)
s.rect("Metal2", diode_emitter.left, diode_pad.bottom, diode_emitter.right, diode_emitter.top)
ends = []
sides.each_key do |side|
  device = second[side]
  row = s.strip_feed(device.collector, "Metal1", "Metal2", second_current)
  pad = Knit.feed_pad("Via2", second_current)
  x = Knit.snap(row.center.x)
  s.rect("Metal2", row.left, bar_y - pad[1] / 2.0, row.right, row.top)
  s.feed(x, bar_y, "Metal2", "Metal3", second_current)
  ends << x - sides[side] * row.width / 2.0
end
s.wire("Metal3", bar_height, [ends.min, bar_y], [ends.max, bar_y])

# diode collector through two cut rows up to Metal5, and a Metal5 strap as
# wide as the rows up to the rail
row = s.strip_feed(diode.collector, "Metal1", "Metal5", diode_current, rows: 2)
tap_y = 48.0
tap_top = tap_y + Knit.feed_pad("TopVia1", diode_current)[1] / 2.0
s.rect("Metal5", row.left, row.bottom, row.right, tap_top)
s.vcc_tap(middle, tap_y, current: diode_current, from: "Metal5")

# diode base: the strip runs out on both sides, up past the collector and
# in to one small stack under the strap, so that the collector strip
# carries no base current sideways
base_y = Knit.snap(row.top + 0.8)
sides.each_key do |side|
  lane_x = at.(side, diode.left_edge - 0.35)
  s.run(diode.base, at.(side, diode.left_edge - 0.55))
  s.wire("Metal1", 0.4, [lane_x, diode.base.bottom], [lane_x, base_y], [middle, base_y])
end
s.stack(middle, base_y, "Metal1", "Metal5")

# Supplies

# VEE: each resistor's near end into the rail on its own feed
sides.each_key do |side|
  vee_end = ->(resistor) { side == :p ? resistor.left : resistor.right }
  s.head_feed(vee_end.(first_res[side]), [sides[side], 0], "Metal1", "TopMetal1", first_current, across: 4)
  s.head_feed(vee_end.(second_res[side]), [sides[side], 0], "Metal1", "TopMetal1", second_current, across: 5)
end

# VBT passes through: no device of knit_ef uses it
s.vbt_track

# Ring

# tie the ring to the VEE rail in three places
[2.0, middle, at.(:n, 2.0)].each do |x|
  s.conductor("Metal1", bias, [x, 0.0], [x, 1.6])
  s.vee_tap(x, 1.6, current: bias)
end

s.write(out)
