# encoding: utf-8
# knit_ef layout generator

require_relative "knit_frame"

out = $out || "build/gds/knit_ef.gds"
s = Knit::Slice::new("knit_ef", 9)
upper = Knit::UPPER_ROW
row0 = Knit::TAIL_ROW
row1 = row0 + Knit::ROW_PITCH
row2 = row1 + Knit::ROW_PITCH

# Currents

# each tail and follower carries 1 mA and the collector diode both
# followers' 2 mA; wires and vias are drawn for a quarter more, which
# covers the 10 % that a tail may be off and leaves a margin
margin = 1.25
follower = 1.0 * margin
shared = 2.0 * margin

# base currents, a few uA, and the ring, which carries none
bias = 0.1

# Metal2 kept from an emitter stripe, which the PCell draws, at the space
# beside a wide line
clear = Knit::WIDE_SPACE["Metal2"]

# Columns

# each side has a first-follower column (two shift diodes over a tail) and
# an output column (one shift diode over a tail); the lanes that come down
# from the upper row land on the top device of each column
first_p = 9.2
out_p, out_n = s.column_x("Y")
first_n = 35.8
middle = s.width / 2.0

# Devices

# upper row: first followers outside, second followers and their shared
# collector diode inside, the diode centred between them
follow1_p = s.npn("XQFOLLOW1_P", 1, first_p - 1.6, upper)
follow2_p = s.npn("XQFOLLOW2_P", 1, out_p - 1.6, upper)
collector = s.npn("XQCOLLECTOR", 2, middle - Knit::NPN_PITCH / 2.0, upper)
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

# resistors, mirrored about the middle
tail_res1_p = s.rppd("XRTAIL1_P", 1.0, 1.0, 4.0, 1.6)
tail_res2_p = s.rppd("XRTAIL2_P", 1.0, 1.0, 19.0, 1.6)
tail_res2_n = s.rppd("XRTAIL2_N", 1.0, 1.0, 25.0, 1.6)
tail_res1_n = s.rppd("XRTAIL1_N", 1.0, 1.0, 40.0, 1.6)

# Input lines A and A_N on track pair 0

s.line_input("A", follow1_p, follow1_n, x: [3.35, 10.94])

# Collector bars

# A current leaves or enters a collector strip through a via row onto a
# bar. A Metal2 bar stays clear of the emitter stripe below the strip, and
# a Metal3 bar lies on the row, which keeps Metal2 low where a track passes
# above the device. A diode's base comes up a side lane onto the bar.
collector_bar = lambda do |device, current, side = nil, metal: "Metal2"|
  row = s.strip_feed(device.collector, "Metal1", metal, current)
  x = row.center.x
  y = row.center.y
  half = row.width / 2.0
  y = device.emitter.top + clear + Knit.width_for(metal, current) / 2.0 if metal == "Metal2"
  ends = [x - half, x + half]
  if side
    s.run(device.base, side)
    s.conductor("Metal1", bias, [side, device.base.bottom], [side, y])
    s.feed(side, y, "Metal1", metal, bias)
    ends += [side - 0.2, side + 0.2]
  end
  s.conductor(metal, current, [ends.min, y], [ends.max, y])
  [x, y]
end

# Diode columns

# each column from the top: a lane from the upper row lands on the first
# device's Metal3 bar; each emitter comes down on Metal2 onto the bar of
# the device below
columns = {
  first_p => [[shift1a_p, -1.6], [shift1b_p, -1.6], [tail1_p, nil]],
  out_p => [[shift2_p, 1.6], [tail2_p, nil]],
  out_n => [[shift2_n, -1.6], [tail2_n, nil]],
  first_n => [[shift1a_n, 1.6], [shift1b_n, 1.6], [tail1_n, nil]],
}
landing = {}
columns.each do |column, devices|
  above = nil
  devices.each do |device, offset|
    side = offset && device.x + offset
    if above
      x, y = collector_bar.call(device, follower, side)
      s.conductor("Metal2", follower, [x, above.emitter.bottom + 0.1], [x, y])
    else
      _, landing[column] = collector_bar.call(device, follower, side, metal: "Metal3")
    end
    above = device
  end
end

# Upper row

# emitters leave through Via2 arrays on their stripes, low on the stripe
# for the followers and high for the collector diode, so that the lanes
# down to the columns pass under the collector diode's wiring
emitter_y = upper - 0.3
shared_y = upper + 0.25
feed_y = 43.5

# first followers: collector up to VCC, emitter down its column; the
# second follower's base joins the column lane
[[follow1_p, follow2_p, first_p], [follow1_n, follow2_n, first_n]].each do |first, second, column|
  x, y = collector_bar.call(first, follower)
  s.conductor("Metal2", follower, [x, y], [x, feed_y + Knit.width_for("Metal2", follower) / 2.0])
  s.vcc_tap(x, feed_y, current: follower, from: "Metal2")
  s.feed(first.x, emitter_y, "Metal2", "Metal3", follower)
  s.conductor("Metal3", follower, [first.x, emitter_y], [column, emitter_y], [column, landing[column]])
  s.run(second.base, column)
  s.feed(column, second.base.center.y, "Metal1", "Metal3", bias)
end

# second followers: emitter down the output column
[[follow2_p, out_p], [follow2_n, out_n]].each do |second, column|
  s.feed(second.x, emitter_y, "Metal2", "Metal3", follower)
  s.conductor("Metal3", follower, [second.x, emitter_y], [column, emitter_y], [column, landing[column]])
end

# collector diode: collector and base up to VCC, one emitter array for
# each second follower's collector
x, y = collector_bar.call(collector, shared, collector.x - 1.6)
s.conductor("Metal2", shared, [x, y], [x, feed_y + Knit.width_for("Metal2", shared) / 2.0])
s.vcc_tap(x, feed_y, current: shared, from: "Metal2")
[[collector.x, follow2_p], [collector.x + Knit::NPN_PITCH, follow2_n]].each do |emitter_x, second|
  s.feed(emitter_x, shared_y, "Metal2", "Metal3", follower)
  strip_x, strip_y = collector_bar.call(second, follower, metal: "Metal3")
  s.conductor("Metal3", follower, [emitter_x, shared_y], [emitter_x, strip_y], [strip_x, strip_y])
end

# Outputs Y and Y_N

# Metal4 pins above the tracks, off every line track, on the column lanes
pin_y = Knit::TRACKS[0][0] + Knit::TRACK_WIDTH / 2.0 + 0.8
[["Y", out_p], ["Y_N", out_n]].each do |name, x|
  s.stack(x, pin_y, "Metal3", "Metal4")
  s.column_pin(name, pin_y)
end

# Tails DEGEN1, DEGEN2 and VBT

# each emitter runs on Metal2 to the head of its resistor; the foot has
# its own stack into the VEE rail, so that no tail current runs along the
# ring. Each stack sits over its pad, off the resistor body.
s.vbt_track
[[tail1_p, tail_res1_p], [tail2_p, tail_res2_p], [tail2_n, tail_res2_n], [tail1_n, tail_res1_n]].each do |tail, resistor|
  x = resistor.x + resistor.width / 2.0
  edge = x < tail.x ? tail.emitter.left + 0.1 : tail.emitter.right - 0.1
  head_y = resistor.top.bottom + 0.25
  s.feed(x, head_y, "Metal1", "Metal2", follower)
  s.conductor("Metal2", follower, [edge, row0], [x, row0], [x, head_y])
  s.vee_tap(x, resistor.bottom.top - 0.25, current: follower)
  s.stack(tail.x, Knit::VBT_Y, "Metal1", "Metal3", 3, 1, tight: true)
end

# Ring

# tie the ring to the VEE rail in three places
[2.0, middle, 42.0].each do |x|
  s.conductor("Metal1", bias, [x, 0.0], [x, 1.6])
  s.vee_tap(x, 1.6, current: bias)
end

s.write(out)
