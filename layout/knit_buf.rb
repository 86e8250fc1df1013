# encoding: utf-8
# knit_buf layout generator

require_relative "knit_frame"

out = $out || "build/gds/knit_buf.gds"
s = Knit::Slice::new("knit_buf", 9)
lane = 0.4
m2 = 0.6
upper = Knit::UPPER_ROW
lower = Knit::LOWER_ROW
tail_row = Knit::TAIL_ROW

# Devices

# upper row: followers on the input side, the base stage mirrored so that
# its collectors face the tracks and its bases face the bias divider
follow_p = s.npn("XQFOLLOW_P", 1, 11.0, upper)
follow_n = s.npn("XQFOLLOW_N", 1, s.abut_x(follow_p, 1), upper)
base_p = s.npn("XQBASE_P", 2, 27.0, upper, mirror: true)
base_n = s.npn("XQBASE_N", 2, s.abut_x(base_p, 2), upper, mirror: true)

# lower row: the switch and the tail's collector diode, rings shared
switch_p = s.npn("XQSWITCH_P", 2, 9.0, lower)
switch_n = s.npn("XQSWITCH_N", 2, s.abut_x(switch_p, 2), lower)
diode = s.npn("XQDIODE", 3, s.abut_x(switch_n, 3), lower)

# tail row: the tail source on VBT, under its diode
tail = s.npn("XQTAIL", 3, diode.x, tail_row)

# resistors
follow_res_p = s.rppd("XRFOLLOW_P", 0.5, 6.0, 12.65, 1.5)
follow_res_n = s.rppd("XRFOLLOW_N", 0.5, 6.0, 14.35, 1.5)
tail_res = s.rppd("XRTAIL", 3.0, 1.0, 32.0, 1.6)
bias_top = s.rppd("XRBIAS_TOP", 0.5, 0.7, 40.5, 44.0)
bias_bottom = s.rppd("XRBIAS_BOTTOM", 0.5, 26.0, 8.0, 48.0, lying: true)

# lanes between devices
follow_p_x = follow_res_p.x + 0.25
follow_n_x = follow_res_n.x + 0.25
cascode_p_x = switch_n.right_edge + 1.1
common_x = diode.left_edge - 1.1

# Input lines A and A_N on track pair 0

a_y, an_y = s.line_input("A", follow_p, follow_n, x: [3.35, 21.5])

# Followers FOLLOW_P and FOLLOW_N

# emitters out sideways on Metal2, then down lanes on Metal1
s.wire("Metal2", m2, [follow_p.emitter.left, upper], [follow_p_x + 0.2, upper])
s.stack(follow_p_x, upper, "Metal1", "Metal2")
s.wire("Metal2", m2, [follow_n.emitter.right, upper], [follow_n_x - 0.2, upper])
s.stack(follow_n_x, upper, "Metal1", "Metal2")
s.wire("Metal1", lane, [follow_p_x, upper], [follow_p_x, follow_res_p.top.bottom])
s.wire("Metal1", lane, [follow_n_x, upper], [follow_n_x, follow_res_n.top.bottom])

# lanes into the switch bases
s.run(switch_p.base, follow_p_x + 0.2)
s.run(switch_n.base, follow_n_x - 0.2)

# Switch emitters COMMON and the collector diode

s.wire("Metal2", m2, [switch_p.emitter.left, lower], [switch_n.emitter.right, lower])
s.wire("Metal2", m2, [switch_n.emitter.left, lower], [common_x + 0.2, lower])
s.stack(common_x, lower, "Metal1", "Metal2")
s.wire("Metal1", lane, [common_x, diode.base.bottom], [common_x, diode.collector.top])
s.run(diode.base, common_x - 0.2)
s.run(diode.collector, common_x - 0.2)

# Tail TAIL, DEGEN and VBT

# diode emitter straight down onto the tail's collector
tail_x = diode.x + Knit::NPN_PITCH
s.wire("Metal2", m2, [tail_x, diode.emitter.top], [tail_x, tail.collector.center.y])
s.stack(tail_x, tail.collector.center.y, "Metal1", "Metal2")

# tail emitter out to the right and down to its resistor
degen_x = tail_res.x + 0.6
s.wire("Metal2", m2, [tail.emitter.left, tail_row], [degen_x + 0.2, tail_row])
s.stack(degen_x, tail_row, "Metal1", "Metal2")
s.wire("Metal1", lane, [degen_x, tail_row], [degen_x, tail_res.top.bottom])

# tail base out to the left and up to the VBT track
s.vbt_track
s.run(tail.base, common_x - 0.2)
s.stack(common_x, Knit::VBT_Y, "Metal1", "Metal3")

# Switch collectors CASCODE_N and CASCODE_P on Metal3

# CASCODE_N: left of switch_p, up and over to base_n's emitter
cascode_n_x = switch_p.left_edge - 1.0
over_x = base_n.right_edge + 1.0
s.run(switch_p.collector, cascode_n_x - 0.2)
s.stack(cascode_n_x, switch_p.collector.center.y, "Metal1", "Metal3")
s.wire("Metal3", m2, [cascode_n_x, switch_p.collector.center.y], [cascode_n_x, 41.0], [over_x, 41.0], [over_x, upper])
s.stack(over_x, upper, "Metal2", "Metal3")
s.wire("Metal2", m2, [base_n.emitter.left, upper], [over_x + 0.2, upper])

# CASCODE_P: right of switch_n, up and over to base_p's emitter
under_x = base_p.left_edge - 1.0
s.run(switch_n.collector, cascode_p_x + 0.2)
s.stack(cascode_p_x, switch_n.collector.center.y, "Metal1", "Metal3")
s.wire("Metal3", m2, [cascode_p_x, switch_n.collector.center.y], [cascode_p_x, upper], [under_x, upper])
s.stack(under_x, upper, "Metal2", "Metal3")
s.wire("Metal2", m2, [under_x - 0.2, upper], [base_p.emitter.right, upper])

# Outputs Y and Y_N on track pair 0

y_y = s.line_output("Y", base_p)
yn_y = s.line_output("Y_N", base_n)

# Base-stage bias BIAS

bias_x = bias_top.x + 0.25
bias_y = base_p.base.center.y
s.run(base_p.base, base_n.base.right)
s.run(base_n.base, bias_x + 0.2)
s.wire("Metal1", lane, [bias_x, base_n.base.bottom], [bias_x, bias_top.bottom.bottom])
divider_x = bias_bottom.right.center.x
s.wire("Metal1", lane, [divider_x, bias_bottom.right.top], [divider_x, base_n.base.bottom])

# Supplies

# VCC: follower collectors, divider top
[follow_p, follow_n].each do |device|
  s.wire("Metal1", lane, [device.x, device.collector.bottom], [device.x, 44.2])
  s.vcc_tap(device.x, 44.2, current: 1.0)
end
s.wire("Metal1", lane, [bias_x, bias_top.top.bottom], [bias_x, 46.8])
s.vcc_tap(bias_x, 46.8, current: 0.4)

# VEE: resistor ends down to the ring, the ring up to the rail
ring = 0.0
[[follow_p_x, follow_res_p], [follow_n_x, follow_res_n]].each do |x, resistor|
  s.wire("Metal1", lane, [x, resistor.bottom.top], [x, ring])
end
s.wire("Metal1", lane, [degen_x + 1.0, tail_res.bottom.top], [degen_x + 1.0, ring])
s.wire("Metal1", lane, [bias_bottom.left.center.x, bias_bottom.left.bottom], [bias_bottom.left.center.x, Knit::HEIGHT])
[3.0, 20.0, 40.0].each do |x|
  s.wire("Metal1", lane, [x, ring], [x, 1.6])
  s.vee_tap(x, 1.6, current: 1.0)
end

s.write(out)
