# encoding: utf-8
# ---------------------------------------------------------------------------
# devices.rb
# SG13_dev transistor placement for whittle-tree cells
# ---------------------------------------------------------------------------

module Whittle

  module Devices
    LIBRARY   = "SG13_dev"
    LENGTH    = 130

    # PCell geometry, nm, for one finger at 0.13 um
    GATE_X    = 340
    GATE_W    = 130
    PITCH     = 510
    END_ACTIV = 300

    # Layers copied from a PCell. Contacts, Metal1, pins, labels, HeatTrans
    # and the per-device well and implant are dropped, because the template
    # draws the row's wells and the cell draws its own contacts and wiring.
    KEPT = [Layers::ACTIV, Layers::GATPOLY]

    # Active's lower left corner goes at (x, y). Gates and contact columns
    # come back as centre x values.
    def self.place(layout, cell, kind, x, y, width, fingers = 1)
      unless %w[nmos pmos].include?(kind)
        raise ArgumentError, "cell #{cell.name}: unknown device kind #{kind}"
      end

      # Integer#to_s gives US-ASCII, which reaches the PCell code as bytes,
      # so every value goes through a UTF-8 format string.
      params = {
        "w"  => format("%.3fu", width * fingers / 1000.0),
        "l"  => format("%.3fu", LENGTH / 1000.0),
        "ng" => format("%d", fingers),
      }

      # Do not ask the library for its PCell declaration from Ruby: once
      # Ruby holds it, the Python PCell code is no longer called and every
      # variant comes out empty.
      variant = layout.create_cell(kind, LIBRARY, params)
      if variant.nil?
        raise "cell #{cell.name}: PCell library #{LIBRARY} has no #{kind}; is KLAYOUT_PATH the kit's libs.tech/klayout?"
      end
      if variant.bbox.empty?
        raise "cell #{cell.name}: PCell #{kind} #{params} drew an empty cell"
      end

      shift = RBA::Trans.new(x, y)
      KEPT.each do |spec|
        layer = layout.layer(*spec)
        variant.shapes(layer).each do |shape|
          cell.shapes(layer).insert(shape.polygon.transformed(shift))
        end
      end
      layout.delete_cell(variant.cell_index)

      gates   = (0...fingers).map { |i| x + GATE_X + GATE_W / 2 + i * PITCH }
      columns = (0..fingers).map { |i| x + END_ACTIV / 2 + i * PITCH }
      {
        kind:    kind,
        gates:   gates,
        columns: columns,
        x0:      x,
        x1:      x + (fingers - 1) * PITCH + 2 * GATE_X + GATE_W,
        y0:      y,
        y1:      y + width,
      }
    end
  end

end
