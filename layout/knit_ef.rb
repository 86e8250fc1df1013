# encoding: utf-8
# knit_ef layout generator

require_relative "knit_frame"

out = $out || "build/gds/knit_ef.gds"
s = Knit::Slice::new("knit_ef", 9)
lane = 0.4
m2 = 0.6
upper = Knit::UPPER_ROW
row0 = Knit::TAIL_ROW
row1 = row0 + Knit::ROW_PITCH
row2 = row1 + Knit::ROW_PITCH

# Columns

# each side has a first-follower column (two shift diodes over a tail) and
# an output column (one shift diode over a tail); the lanes that come down
# from the upper row land on the top device of each column
first_p = 9.2
out_p, out_n = s.column_x("Y")
first_n = 35.8

# Devices

# upper row: first followers outside, second followers and their shared
# collector diode inside
follow1_p = s.npn("XQFOLLOW1_P", 1, first_p - 1.6, upper)
follow2_p = s.npn("XQFOLLOW2_P", 1, out_p - 1.6, upper)
collector = s.npn("XQCOLLECTOR", 2, 19.2, upper)
follow2_n = s.npn("XQFOLLOW2_N", 1, out_n + 1.6, upper)
follow1_n = s.npn("XQFOLLOW1_N", 1, first_n + 1.6, upper)

# lower rows: diode columns over the tails, rings shared
shift1a_p = s.npn("XQSHIFT1A_P", 1, first_p, row2)
shift1b_p = s.npn("XQSHIFT1B_P", 1, first_p, row1)
shift2_p = s.npn("XQSHIFT2_P", 1, out_p, row1)
shift2_n = s.npn("XQSHIFT2_N", 1, out_n, row1)
shift1b_n = s.npn("XQSHIFT1B_N", 1, first_n, row1)
shift1a_n = s.npn("XQSHIFT1A_N", 1, first_n, row2)
tail1_p = s.npn("XQTAIL1_P", 1, first_p, row0)
tail2_p = s.npn("XQTAIL2_P", 1, out_p, row0)
tail2_n = s.npn("XQTAIL2_N", 1, out_n, row0)
tail1_n = s.npn("XQTAIL1_N", 1, first_n, row0)

# resistors
tail_res1_p = s.rppd("XRTAIL1_P", 1.0, 1.0, 4.0, 1.6)
tail_res2_p = s.rppd("XRTAIL2_P", 1.0, 1.0, 19.0, 1.6)
tail_res2_n = s.rppd("XRTAIL2_N", 1.0, 1.0, 25.0, 1.6)
tail_res1_n = s.rppd("XRTAIL1_N", 1.0, 1.0, 39.8, 1.6)

# Input lines A and A_N on track pair 0

a_y, an_y = s.line_input("A", follow1_p, follow1_n, x: [3.35, 10.94])

# First followers FOLLOW1_P and FOLLOW1_N

# emitter out to the column lane, which feeds the second follower's base
# and comes down onto the column's top diode
s.wire("Metal2", m2, [follow1_p.emitter.left, upper], [first_p + 0.2, upper])
s.stack(first_p, upper, "Metal1", "Metal2")
s.run(follow2_p.base, first_p - 0.2)
s.wire("Metal1", lane, [first_p, upper], [first_p, shift1a_p.collector.bottom])
s.wire("Metal2", m2, [follow1_n.emitter.right, upper], [first_n - 0.2, upper])
s.stack(first_n, upper, "Metal1", "Metal2")
s.run(follow2_n.base, first_n + 0.2)
s.wire("Metal1", lane, [first_n, upper], [first_n, shift1a_n.collector.bottom])

# Second followers and their collector diode COLLECTOR

# the diode's base joins its collector between its two emitters
short_x = collector.x + Knit::NPN_PITCH / 2.0
s.wire("Metal1", lane, [short_x, collector.base.bottom], [short_x, collector.collector.top])

# its emitter out on both sides, up and into the followers' collectors
feed_p = out_p + 1.6
feed_n = out_n - 1.6
s.wire("Metal2", m2, [feed_p - 0.2, upper], [feed_n + 0.2, upper])
[[feed_p, follow2_p], [feed_n, follow2_n]].each do |x, follower|
  s.stack(x, upper, "Metal1", "Metal2")
  s.wire("Metal1", lane, [x, upper], [x, follower.collector.center.y])
  s.run(follower.collector, x)
end

# Outputs Y and Y_N

# emitters out to the output lanes, down onto the output columns
s.wire("Metal2", m2, [follow2_p.emitter.left, upper], [out_p + 0.2, upper])
s.stack(out_p, upper, "Metal1", "Metal2")
s.wire("Metal1", lane, [out_p, upper], [out_p, shift2_p.collector.bottom])
s.wire("Metal2", m2, [follow2_n.emitter.right, upper], [out_n - 0.2, upper])
s.stack(out_n, upper, "Metal1", "Metal2")
s.wire("Metal1", lane, [out_n, upper], [out_n, shift2_n.collector.bottom])

# Metal4 pins above the tracks, off every line track
pin_y = Knit::TRACKS[0][0] + Knit::TRACK_WIDTH / 2.0 + 0.8
[["Y", out_p], ["Y_N", out_n]].each do |name, x|
  s.stack(x, pin_y, "Metal1", "Metal4")
  s.column_pin(name, pin_y)
end

# Diode columns

# each diode: collector run to a side lane, down to its base; emitter
# straight down onto the collector of the device below
side = { shift1a_p => -1.6, shift1b_p => -1.6, shift2_p => 1.6,
         shift2_n => -1.6, shift1b_n => 1.6, shift1a_n => 1.6 }
below = { shift1a_p => shift1b_p, shift1b_p => tail1_p, shift2_p => tail2_p,
          shift2_n => tail2_n, shift1b_n => tail1_n, shift1a_n => shift1b_n }
side.each do |diode, offset|
  x = diode.x + offset
  s.run(diode.collector, x)
  s.run(diode.base, x)
  s.wire("Metal1", lane, [x, diode.base.bottom], [x, diode.collector.top])
  target = below[diode]
  s.wire("Metal2", m2, [diode.x, diode.emitter.top], [diode.x, target.collector.center.y])
  s.stack(diode.x, target.collector.center.y, "Metal1", "Metal2", tight: true)
end

# Tails DEGEN1, DEGEN2 and VBT

s.vbt_track
[[tail1_p, tail_res1_p], [tail2_p, tail_res2_p], [tail2_n, tail_res2_n], [tail1_n, tail_res1_n]].each do |tail, resistor|
  x = resistor.x + 0.5
  if x < tail.x
    s.wire("Metal2", m2, [tail.emitter.right, row0], [x - 0.2, row0])
  else
    s.wire("Metal2", m2, [tail.emitter.left, row0], [x + 0.2, row0])
  end
  s.stack(x, row0, "Metal1", "Metal2")
  s.wire("Metal1", lane, [x, row0], [x, resistor.top.bottom])
  s.wire("Metal1", lane, [x, resistor.bottom.top], [x, 0.0])
  s.stack(tail.x, Knit::VBT_Y, "Metal1", "Metal3", 3, 1, tight: true)
end

# Supplies

# VCC: first-follower collectors, collector diode
[[follow1_p.x, follow1_p], [follow1_n.x, follow1_n], [short_x, collector]].each do |x, device|
  s.wire("Metal1", lane, [x, device.collector.bottom], [x, 44.2])
  s.vcc_tap(x, 44.2, current: 1.0)
end

# VEE: the ring up to the rail
[2.0, 22.5, 42.0].each do |x|
  s.wire("Metal1", lane, [x, 0.0], [x, 1.6])
  s.vee_tap(x, 1.6, current: 1.0)
end

s.write(out)
