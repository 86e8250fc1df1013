# encoding: utf-8
# knit_blank frame-only slice

# The frame of N columns and nothing else: rails, ring and the VBT track,
# with no device and no Metal2 on any track.  Frame test arrays are tiled
# from it, and a row can take it as a spacer.
#
#   klayout -zz -rd columns=7 -rd out=build/gds/knit_blank7.gds -r layout/knit_blank.rb

require_relative "knit_frame"

# columns from the command line, a whole number of at least one
text = ($columns || "").to_s
raise "knit_blank: give the width as -rd columns=N" if text.empty?
raise "knit_blank: columns=#{text} is not a whole number" unless text =~ /\A[0-9]+\z/
columns = text.to_i
raise "knit_blank: columns=#{text} must be at least 1" if columns < 1

name = "knit_blank#{columns}"
out = $out || "build/gds/#{name}.gds"

# Frame

s = Knit::Slice::new(name, columns)
s.vbt_track
s.write(out)
