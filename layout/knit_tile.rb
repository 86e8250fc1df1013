# encoding: utf-8
# knit-slice tiler

# The tiler places built slices side by side in rows and labels the array's
# ports in its top cell.  It reads an array description in JSON:
#
#   {
#     "name": "frame_vcc_rows",
#     "layout": "build/gds/{cell}.gds",
#     "rows": [
#       { "slices": ["knit_buf", "knit_ef"] },
#       { "slices": ["knit_buf", "knit_ef"], "shares": "VCC", "shift": 1 }
#     ],
#     "ports": { "A0": { "row": 0, "slice": 0, "pin": "A" } }
#   }
#
# Row 0 stands upright at y 0 to HEIGHT.  Each further row shares one rail
# edge with the row before it, and lies mirrored in y across that edge, so a
# row that shares VCC with an upright row lies above it and one that shares
# VEE lies below.  "shift" moves a row right by whole columns.  Each row keeps
# its own VCC, VEE and VBT labels, and each named port is labelled on the
# slice pin that it names.  Paths are taken from the working directory.
#
#   klayout -zz -rd description=tests/cases/frame/frame_vcc_rows.json \
#           -rd out=build/arrays/frame_vcc_rows.gds -r layout/knit_tile.rb

require "fileutils"
require "json"
require_relative "knit_frame"

module Knit

  # pins that every row keeps under their own names
  ROW_PINS = ["VCC", "VEE", "VBT"]

  # rail on the top edge of an upright slice, and on the bottom edge
  TOP_RAIL = "VCC"
  BOTTOM_RAIL = "VEE"

  DESCRIPTION_KEYS = ["name", "layout", "rows", "ports", "about"]
  ROW_KEYS = ["slices", "shares", "shift"]
  PORT_KEYS = ["row", "slice", "pin"]

  class TileError < RuntimeError
  end

  # One array under construction
  class Tile
    attr_reader :layout, :top

    def initialize(description)
      @description = description
      check_description
      @name = description["name"]
      @layout = RBA::Layout::new
      @layout.dbu = 0.001
      @slices = {}
      @placed = []
      read_slices
      @top = @layout.create_cell(@name)
    end

    def refuse(message)
      raise TileError, "knit_tile: #{@description['name'] || 'array'}: #{message}"
    end

    # Description

    def check_description
      d = @description
      refuse "the description is not a JSON object" unless d.is_a?(Hash)
      (d.keys - DESCRIPTION_KEYS).each { |key| refuse "unknown key '#{key}'" }
      refuse "no name" unless d["name"].is_a?(String) && d["name"] =~ /\A[A-Za-z_][A-Za-z0-9_]*\z/
      refuse "no layout pattern with {cell}" unless d["layout"].is_a?(String) && d["layout"].include?("{cell}")
      refuse "no rows" unless d["rows"].is_a?(Array) && !d["rows"].empty?
      d["rows"].each_with_index do |row, i|
        refuse "row #{i} is not an object" unless row.is_a?(Hash)
        (row.keys - ROW_KEYS).each { |key| refuse "row #{i}: unknown key '#{key}'" }
        slices = row["slices"]
        refuse "row #{i} has no slices" unless slices.is_a?(Array) && !slices.empty? && slices.all? { |s| s.is_a?(String) }
        if i == 0
          refuse "row 0 stands alone and shares no rail" if row.key?("shares")
        else
          refuse "row #{i} shares '#{row['shares']}', not VCC or VEE" unless [TOP_RAIL, BOTTOM_RAIL].include?(row["shares"])
        end
        refuse "row #{i}: shift must be a whole number of columns" unless !row.key?("shift") || row["shift"].is_a?(Integer)
      end
      ports = d["ports"] || {}
      refuse "ports is not an object" unless ports.is_a?(Hash)
      ports.each do |name, port|
        refuse "port #{name} is not an object" unless port.is_a?(Hash)
        (port.keys - PORT_KEYS).each { |key| refuse "port #{name}: unknown key '#{key}'" }
        refuse "port #{name} takes a row pin's name" if ROW_PINS.include?(name)
        row = port["row"]
        refuse "port #{name}: no row #{row.inspect}" unless row.is_a?(Integer) && row >= 0 && row < d["rows"].size
        count = d["rows"][row]["slices"].size
        refuse "port #{name}: row #{row} has no slice #{port['slice'].inspect}" unless port["slice"].is_a?(Integer) && port["slice"] >= 0 && port["slice"] < count
        refuse "port #{name}: no pin" unless port["pin"].is_a?(String) && !port["pin"].empty?
      end
    end

    # Slices

    # read each slice's GDS once; cells of the same name in two files, such
    # as the PCell copies, are renamed rather than merged
    def read_slices
      options = RBA::LoadLayoutOptions::new
      options.cell_conflict_resolution = RBA::LoadLayoutOptions::RenameCell
      names = @description["rows"].flat_map { |row| row["slices"] }.uniq
      names.each do |name|
        path = @description["layout"].gsub("{cell}", name)
        refuse "slice #{name}: no layout #{path}" unless File.file?(path)
        before = @layout.top_cells.map(&:cell_index)
        begin
          @layout.read(path, options)
        rescue => e
          refuse "slice #{name}: #{path} cannot be read (#{e.message.lines.first.strip})"
        end
        added = @layout.top_cells.reject { |cell| before.include?(cell.cell_index) }
        refuse "slice #{name}: #{path} holds no single top cell" unless added.size == 1
        cell = added[0]
        refuse "slice #{name}: #{path} holds #{cell.name}" unless cell.name == name
        @slices[name] = cell
        outline(name)
      end
    end

    # check the slice's outline, HEIGHT tall and whole columns wide
    def outline(name)
      number, datatype = LAYERS.fetch("prBoundary")
      index = @layout.find_layer(number, datatype)
      box = index && @slices[name].dbbox_per_layer(index)
      refuse "slice #{name} has no outline on prBoundary" unless box && !box.empty?
      columns = box.width / COLUMN
      unless box.left.abs < 1e-6 && box.bottom.abs < 1e-6 && (box.height - HEIGHT).abs < 1e-6 && (columns - columns.round).abs < 1e-6
        refuse "slice #{name}: outline #{box} is off the frame"
      end
      box
    end

    # Placement

    # place each row across its shared edge.  A mirrored row holds VCC at
    # its bottom.
    def place
      bottom = 0.0
      mirrored = false
      @description["rows"].each_with_index do |row, i|
        if i > 0
          rail_on_top = mirrored ? BOTTOM_RAIL : TOP_RAIL
          bottom += row["shares"] == rail_on_top ? HEIGHT : -HEIGHT
          mirrored = !mirrored
        end
        x = (row["shift"] || 0) * COLUMN
        placed = row["slices"].map do |name|
          cell = @slices[name]
          trans = mirrored ? RBA::DTrans::new(RBA::DTrans::M0, x, bottom + HEIGHT) : RBA::DTrans::new(RBA::DTrans::R0, x, bottom)
          @top.insert(RBA::DCellInstArray::new(cell.cell_index, trans))
          x += outline(name).width
          [cell, trans]
        end
        check_junctions(i, row["slices"])
        @placed << placed
        puts "row #{i}: #{row['slices'].join(' | ')} at y #{format('%.1f', bottom)}#{mirrored ? ', mirrored' : ''}, x #{format('%.1f', (row['shift'] || 0) * COLUMN)} to #{format('%.1f', x)}"
      end
    end

    # the y of each Metal2 line pin of a slice at one of its edges
    def edge_pins(name, edge)
      cell = @slices[name]
      width = outline(name).width
      number, = LAYERS.fetch("Metal2")
      text_layer = @layout.find_layer(number, TEXT_DATATYPE)
      return [] unless text_layer
      labels = cell.shapes(text_layer).each.select(&:is_text?).map(&:text_string).uniq
      labels.flat_map { |label| pins(cell, label) }.select do |metal, box|
        metal == "Metal2" && (edge == :left ? box.left.abs < 1e-6 : (box.right - width).abs < 1e-6)
      end.map { |_, box| box.center.y.round(3) }.sort
    end

    # every pin at a junction meets a pin on the same track, unless one
    # side is a frame-only slice, where the tiler turns lines
    def check_junctions(row, names)
      names.each_cons(2) do |left, right|
        outputs = edge_pins(left, :right)
        inputs = edge_pins(right, :left)
        next if edge_pins(left, :left).empty? && outputs.empty?
        next if edge_pins(right, :right).empty? && inputs.empty?
        next if outputs == inputs
        refuse "row #{row}: #{left} | #{right}: pins at y #{outputs.inspect} meet pins at y #{inputs.inspect}"
      end
    end

    # Ports

    # find the pin boxes of a slice's label, each with its metal
    def pins(cell, label)
      found = []
      METALS.each do |metal|
        number, = LAYERS.fetch(metal)
        text_layer = @layout.find_layer(number, TEXT_DATATYPE)
        pin_layer = @layout.find_layer(number, PIN_DATATYPE)
        next unless text_layer && pin_layer
        cell.shapes(text_layer).each do |shape|
          next unless shape.is_text? && shape.text_string == label
          at = shape.dtext.trans.disp
          box = nil
          cell.shapes(pin_layer).each do |pin|
            candidate = pin.dbbox
            box = candidate if candidate.contains?(RBA::DPoint::new(at.x, at.y))
          end
          refuse "#{cell.name}: label #{label} on #{metal} has no pin shape under it" unless box
          found << [metal, box]
        end
      end
      found
    end

    # pin and label one port in the top cell
    def label(name, metal, box)
      number, = LAYERS.fetch(metal)
      @top.shapes(@layout.layer(number, PIN_DATATYPE)).insert(box)
      @top.shapes(@layout.layer(number, TEXT_DATATYPE)).insert(RBA::DText::new(name, RBA::DTrans::new(RBA::DTrans::R0, box.center.x, box.center.y)))
    end

    # label each row's VCC, VEE and VBT, merged along the row.  A row with
    # no slice on VBT, such as a row of terminations, gets no VBT label.
    def label_rows
      @placed.each_with_index do |placed, i|
        ROW_PINS.each do |name|
          pieces = {}
          placed.each do |cell, trans|
            pins(cell, name).each { |metal, box| (pieces[metal] ||= []) << box.transformed(trans) }
          end
          puts "row #{i}: no slice has a #{name} pin" if pieces.empty?
          pieces.each do |metal, boxes|
            merge(boxes).each { |box| label(name, metal, box) }
          end
        end
      end
    end

    # join boxes that touch along a row
    def merge(boxes)
      merged = []
      boxes.sort_by { |b| [b.bottom, b.top, b.left] }.each do |box|
        last = merged[-1]
        if last && (last.bottom - box.bottom).abs < 1e-6 && (last.top - box.top).abs < 1e-6 && box.left <= last.right + 1e-6
          merged[-1] = RBA::DBox::new(last.left, last.bottom, [last.right, box.right].max, last.top)
        else
          merged << box
        end
      end
      merged
    end

    # label each named port on its slice pin
    def label_ports
      (@description["ports"] || {}).each do |name, port|
        cell, trans = @placed[port["row"]][port["slice"]]
        found = pins(cell, port["pin"])
        refuse "port #{name}: #{cell.name} has no pin #{port['pin']}" if found.empty?
        found.each { |metal, box| label(name, metal, box.transformed(trans)) }
      end
    end

    # Output

    def write(path)
      place
      label_rows
      label_ports
      FileUtils.mkdir_p(File.dirname(path))
      @layout.write(path, RBA::SaveLayoutOptions::new.tap { |o| o.select_cell(@top.cell_index) })
      box = @top.dbbox
      puts "wrote #{path}: #{@name}, #{@placed.size} rows, #{@placed.sum(&:size)} slices, #{(@description['ports'] || {}).size + ROW_PINS.size} port names, box #{box}"
    end
  end
end

# Main

description_path = ($description || "").to_s
out = ($out || "").to_s
raise "knit_tile: give -rd description=FILE and -rd out=FILE" if description_path.empty? || out.empty?
raise "knit_tile: no description #{description_path}" unless File.file?(description_path)
begin
  description = JSON.parse(File.read(description_path))
rescue JSON::ParserError => e
  raise "knit_tile: #{description_path} is no JSON (#{e.message.lines.first.strip})"
end
Knit::Tile::new(description).write(out)
