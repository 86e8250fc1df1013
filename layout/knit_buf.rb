# encoding: utf-8
# knit_buf layout generator

require_relative "knit_frame"

out = $out || "build/gds/knit_buf.gds"
s = Knit::Slice::new("knit_buf", 9)
upper = Knit::UPPER_ROW
lower = Knit::LOWER_ROW
tail_row = Knit::TAIL_ROW

# Currents in mA

# Each path is drawn for the largest current that its specification rows
# allow, times a margin: the tail 10 % over its 3 mA, a follower 1.75 mA,
# the BIAS divider about 0.3 mA, a keep-alive resistor 0.2 mA. The margin
# covers the current-density check's own 10 % allowance and keeps its
# share near 0.8.
margin = 1.25
tail_current = margin * 3.3
follower_current = margin * 1.75
divider_current = margin * 0.4
keep_current = margin * 0.2

# Drawing helpers

WIDE_SPACE = Knit::WIDE_SPACE["Metal2"]

# the reach of the pads of a cut row centred on a strip
def row_reach
  Knit::CUT_SIZE["Via1"] / 2.0 + 0.01
end

# a Metal2 plate over an emitter stripe, as tall as the current needs,
# from its bottom or down from its top
def stripe_plate(s, stripe, current, bottom: nil, top: nil)
  height = Knit.width_for("Metal2", current)
  bottom ||= top - height
  s.rect("Metal2", stripe.left, bottom, stripe.right, bottom + height)
end

# Devices

# upper row: followers on the input side, the base stage mirrored so that
# its collectors face the tracks and its bases face the bias divider.
# The followers stand over their switches, and XQBASE_N stands left of
# XQBASE_P, so that every route of the N half is the P half's moved by
# the switch pitch.
follow_p = s.npn("XQFOLLOW_P", 2, 9.0, upper)
follow_n = s.npn("XQFOLLOW_N", 2, s.abut_x(follow_p, 2), upper)
base_n = s.npn("XQBASE_N", 2, 27.0, upper, mirror: true)
base_p = s.npn("XQBASE_P", 2, s.abut_x(base_n, 2), upper, mirror: true)

# lower row: the switch and the tail's collector diode, rings shared
switch_p = s.npn("XQSWITCH_P", 2, 9.0, lower)
switch_n = s.npn("XQSWITCH_N", 2, s.abut_x(switch_p, 2), lower)
diode = s.npn("XQDIODE", 3, s.abut_x(switch_n, 3), lower)

# tail row: the tail source on VBT, under its diode
tail = s.npn("XQTAIL", 3, diode.x, tail_row)

# follower resistors over the VEE rail, each bent into three legs under
# its follower, with its second head on the follower's column
follow_width = 1.7
follow_leg = 3.63
follow_bends = 2
follow_head = Knit.bent_head_offset(follow_width, follow_bends)
follow_res_p = s.bent_rppd("XRFOLLOW_P", follow_width, follow_leg, follow_bends, Knit.snap(Knit.centre(follow_p.emitter)[0] - follow_head), 1.5)
follow_res_n = s.bent_rppd("XRFOLLOW_N", follow_width, follow_leg, follow_bends, Knit.snap(Knit.centre(follow_n.emitter)[0] - follow_head), 1.5)

# keep-alive resistors right of the lower row, each bent into five legs;
# the second head of each lies one route pitch right of the other's
keep_leg = 9.2
keep_bends = 4
keep_head = Knit.bent_head_offset(0.5, keep_bends)
keep_x = [35.65, 35.65 + switch_n.x - switch_p.x]
keep_n = s.bent_rppd("XRKEEP_N", 0.5, keep_leg, keep_bends, Knit.snap(keep_x[0] - keep_head), 6.6)
keep_p = s.bent_rppd("XRKEEP_P", 0.5, keep_leg, keep_bends, Knit.snap(keep_x[1] - keep_head), 6.6)

# tail resistor beside the tail, the divider under the VCC rail
tail_res = s.rppd("XRTAIL", 3.5, 1.21, 32.0, 1.7)
bias_top = s.rppd("XRBIAS_TOP", 0.5, 0.7, 40.5, 44.0)
bias_bottom = s.rppd("XRBIAS_BOTTOM", 0.5, 26.0, 8.0, 48.0, lying: true)

# Input lines A and A_N on track pair 0

a_y, an_y = s.line_input("A", follow_p, follow_n, x: [3.35, 13.3], p_stub: 5.0)

# Tail TAIL, DEGEN and VBT

# The arrays at both ends of XRTAIL take every cut that fits along its
# heads, since at 5 to 20 ohm a cut they sit in series with its 110 ohm
# and set the tail current.
head_cuts = Knit.cuts_along(tail_res.width - 0.04 + 2 * Knit::STACK_REACH)

# tail emitter on a Metal2 plate out to the right, down onto XRTAIL
degen_x = Knit.snap(tail_res.x + tail_res.width / 2.0)
head = s.head_feed(tail_res.top, [0, -1], "Metal1", "Metal2", tail_current, across: head_cuts)
plate_top = tail.emitter.top
plate_height = Knit.width_for("Metal2", tail_current)
s.rect("Metal2", tail.emitter.left, plate_top - plate_height, degen_x, plate_top)
s.rect("Metal2", head.left, head.bottom, head.right, plate_top)

# XRTAIL's far end straight into the VEE rail
s.head_feed(tail_res.bottom, [0, 1], "Metal1", "TopMetal1", tail_current, across: head_cuts)

# diode emitter on a Metal2 plate, straight down onto the tail's collector
row = s.strip_feed(tail.collector, "Metal1", "Metal2", tail_current)
stripe_plate(s, diode.emitter, tail_current, top: diode.collector.center.y - row_reach - WIDE_SPACE)
s.rect("Metal2", row.left, row.bottom, row.right, diode.emitter.bottom)

# tail base out to the left and up to the VBT track
vbt_x = diode.left_edge - 1.1
s.vbt_track
s.run(tail.base, vbt_x - 0.2)
s.stack(vbt_x, Knit::VBT_Y, "Metal1", "Metal3")

# Switch emitters COMMON and the collector diode

# switch emitters on Metal2 plates, up to Metal3, across to the diode's
# collector; COMMON keeps clear of the collector rows above it
common_top = switch_p.collector.center.y - row_reach - WIDE_SPACE
common_height = Knit.width_for("Metal3", tail_current)
emitters = [switch_p, switch_n].map do |device|
  stripe_plate(s, device.emitter, tail_current, top: common_top)
  Knit.centre(device.emitter).tap { |x, y| s.feed(x, y, "Metal2", "Metal3", tail_current) }
end
diode_row = s.strip_feed(diode.collector, "Metal1", "Metal3", tail_current)
left_x = emitters[0][0] - [common_height, Knit.feed_pad("Via2", tail_current)[0]].max / 2.0
s.rect("Metal3", left_x, common_top - common_height, diode_row.right, common_top)
s.rect("Metal3", diode_row.left, common_top - common_height, diode_row.right, diode_row.top)

# diode base on its own small stack into COMMON
base_x = diode.left_edge - 0.55
common_y = Knit.snap(common_top - common_height / 2.0)
s.run(diode.base, base_x - 0.2)
s.wire("Metal1", 0.4, [base_x, diode.base.center.y], [base_x, common_y])
s.stack(base_x, common_y, "Metal1", "Metal3")

# Followers FOLLOW_P and FOLLOW_N

# emitters up to Metal4, straight down over the lower row onto the
# second heads of the resistors
[[follow_p, follow_res_p], [follow_n, follow_res_n]].each do |device, resistor|
  emitter = Knit.centre(device.emitter)
  raise "#{resistor.name} head at x #{resistor.second.center.x}, not under #{device.name}" if (resistor.second.center.x - emitter[0]).abs > 0.01
  pad = s.nested_feed(*emitter, "Metal2", "Metal4", follower_current, columns: 3, rows: 2)
  end_box = s.head_feed(resistor.second, [0, -1], "Metal1", "Metal4", follower_current, across: 4)
  width = [Knit.width_for("Metal4", follower_current), end_box.width, pad.width].max
  s.wire("Metal4", width, [emitter[0], pad.top], [emitter[0], end_box.bottom])
end

# switch bases from the follower wires, below the switches
[[follow_p, switch_p], [follow_n, switch_n]].each do |device, switch|
  x = Knit.centre(device.emitter)[0]
  tap_y = switch.base.bottom - 1.0
  s.stack(x, tap_y, "Metal1", "Metal4")
  s.wire("Metal1", 0.4, [x, tap_y], [x, switch.base.center.y])
end

# Switch collectors CASCODE_N and CASCODE_P

# Each collector leaves on Metal3 beside its switch, crosses on Metal5
# below the tracks, rises on Metal3 beside its base stage and turns onto
# the emitter above the collector row. The P route is the N route moved by
# the switch pitch, so both halves carry the same wiring; the two Metal5
# runs lie at different heights, and each Metal3 riser crosses the output
# tracks of both halves.
cascode_width = Knit.width_for("Metal3", tail_current)
collectors = [switch_p, switch_n].map { |device| s.strip_feed(device.collector, "Metal1", "Metal3", tail_current, rows: 2) }
landing_y = collectors[0].bottom + cascode_width / 2.0
pitch = switch_n.x - switch_p.x

# both base-stage emitters take Metal3 through the same array, on Metal2
# plates clear of the output rows below them
base_emitters = [base_n, base_p].map do |device|
  stripe_plate(s, device.emitter, tail_current, bottom: device.collector.center.y + row_reach + WIDE_SPACE)
  Knit.centre(device.emitter).tap { |x, y| s.feed(x, y, "Metal2", "Metal3", tail_current) }
end

# the N route's columns: one clear of XQFOLLOW_P's Metal4, one between
# the base stages; its run below pair 2 and the turn above the collectors
column_x = Knit.snap(switch_p.right_edge + 0.925)
riser_x = Knit.snap(base_n.right_edge + cascode_width / 2.0 + 0.25)
run_y = [24.0, 27.0]
turn_y = Knit.snap(base_n.collector.center.y + row_reach + WIDE_SPACE + cascode_width / 2.0 + 0.1)
keep_width = Knit.width_for("Metal3", keep_current)

# Each wire runs over the whole pad of the array at its end, since the
# current-density check rates a polygon by its narrowest part.
reach = Knit.feed_pad("Via3", tail_current).max / 2.0
[[collectors[0], base_emitters[0], keep_n], [collectors[1], base_emitters[1], keep_p]].each_with_index do |(row, (bx, _), keep), i|
  x = column_x + i * pitch
  rise = riser_x + i * pitch
  y = run_y[i]
  tap_x = keep_x[i]
  s.conductor("Metal3", tail_current, [row.left, landing_y], [x, landing_y], [x, y + reach])
  s.feed(x, y, "Metal3", "Metal5", tail_current)
  s.conductor("Metal5", tail_current, [x - reach, y], [tap_x + reach, y])
  s.feed(rise, y, "Metal3", "Metal5", tail_current)
  s.conductor("Metal3", tail_current, [rise, y - reach], [rise, turn_y], [bx - reach, turn_y])

  # the run goes on to the keep-alive resistor, and Metal4 down to its
  # second head; the drops differ by the runs' 3 um, so they are drawn
  # 0.8 um wide to keep the two halves' resistance within 0.4 ohm
  head = keep.second
  raise "XRKEEP head at x #{head.center.x}, not #{tap_x}" if (head.center.x - tap_x).abs > 0.01
  s.feed(tap_x, y, "Metal4", "Metal5", keep_current)
  s.feed(tap_x, head.center.y, "Metal1", "Metal4", keep_current)
  s.wire("Metal4", 0.8, [tap_x, y], [tap_x, head.center.y])
end

# Outputs Y and Y_N on track pair 0

# both drivers leave through the frame library's line output; Y's track
# runs on left as an open stub 4 um past Y_N's start, which balances Y_N's
# longer Metal4 plate
y_start = s.line_output("Y", base_p, tail_current)
y_n_start = s.line_output("Y_N", base_n, tail_current)
half = Knit::TRACK_WIDTH / 2.0
s.rect("Metal2", y_n_start.left - 4.0, y_start.center.y - half, y_start.left, y_start.center.y + half)

# Base-stage bias BIAS

# divider middle on Metal1, over both heads, from XRBIAS_TOP round to
# XRBIAS_BOTTOM
bias_x = bias_top.x + bias_top.width / 2.0
bias_y = bias_top.bottom.center.y
divider_x = bias_bottom.right.center.x
s.conductor("Metal1", divider_current, [bias_top.bottom.right, bias_y], [divider_x, bias_y],
            [divider_x, bias_bottom.right.top])

# bases joined on Metal1, which carries base currents only, and taken
# onto the divider through Metal2 right of base_n
join_x = base_p.right_edge + 0.8
base_y = base_n.base.center.y
s.run(base_n.base, base_p.base.left)
s.run(base_p.base, join_x)
s.stack(join_x, base_y, "Metal1", "Metal2")
s.wire("Metal2", 0.3, [join_x, base_y], [join_x, bias_y])
s.stack(join_x, bias_y, "Metal1", "Metal2")

# Supplies

# VCC: follower collectors through a cut row up to Metal3, clear of the
# line input's Metal2, and up to the rail each on its own feed; the
# divider top straight into the rail
[follow_p, follow_n].each do |device|
  row = s.strip_feed(device.collector, "Metal1", "Metal3", follower_current)
  x = Knit.snap(row.center.x)
  tap_y = Knit::VCC_RAIL[0] + 2.0
  tap = s.nested_feed(x, tap_y, "Metal3", "TopMetal2", follower_current, columns: 3, rows: 2)
  s.wire("Metal3", [row.width, tap.width, Knit.width_for("Metal3", follower_current)].max, [x, row.bottom],
         [x, tap.top])
end
s.vcc_tap(bias_x, bias_top.top.center.y, current: divider_current)

# VEE: each follower resistor's first head into the rail on its own feed
[follow_res_p, follow_res_n].each do |resistor|
  s.head_feed(resistor.first, [0, 1], "Metal1", "TopMetal1", follower_current, across: 4)
end

# VEE: the divider's far end down to the rail on Metal4, over the body of
# XRFOLLOW_P
vee_x = bias_bottom.left.center.x
vee_y = 4.5
s.feed(vee_x, bias_bottom.left.center.y, "Metal1", "Metal4", divider_current)
s.conductor("Metal4", divider_current, [vee_x, bias_bottom.left.center.y], [vee_x, vee_y])
s.feed(vee_x, vee_y, "Metal4", "TopMetal1", divider_current)

# VEE: each keep-alive resistor's first head into the rail
[keep_n, keep_p].each do |resistor|
  s.vee_tap(resistor.first.center.x, resistor.first.center.y, current: keep_current)
end

# VEE: the ring up to the rail, clear of the resistor feeds; the ring
# carries no supply current of its own
ring = 0.0
[37.5, 40.5, 43.5].each do |x|
  s.wire("Metal1", 0.4, [x, ring], [x, 1.6])
  s.vee_tap(x, 1.6, current: 1.0)
end

s.write(out)
