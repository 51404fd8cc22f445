# encoding: utf-8
# ---------------------------------------------------------------------------
# pins.rb
# Metal1 pin pads and the pin access check
# ---------------------------------------------------------------------------

module Whittle

  module Pins
    # Values in nm
    LANDING   = [290, 210]    # Metal1 of Via1_XX and Via1_YY, tech LEF
    CLEARANCE = 180           # M1.b, Metal1 space
    WIDE      = 1400          # MINIMUMCUT 2 WIDTH 1.4 on Metal1, tech LEF
    SUPPLIES  = %w[VDD VSS]

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    # Each box becomes Metal1, a pin shape and a label of the pin's name, so
    # that Magic writes it as one RECT of the pin. A pin's boxes must cover
    # all of its net's Metal1, or the rest goes to OBS.
    #
    # Boxes are cut clear of the ones before them, pads first. Magic's
    # `lef write -pinonly` drops a label whose box overlaps a RECT already
    # written for the pin, and its metal then goes to OBS.
    def self.draw(layout, cell, name, *boxes)
      taken = RBA::Region.new
      boxes.each do |box|
        rest = RBA::Region.new(box) - taken
        rest.each do |piece|
          piece.decompose_trapezoids(RBA::Polygon::TD_htrapezoids).each do |part|
            Row.pin(layout, cell, name, part.bbox)
          end
        end
        taken.insert(box)
      end
    end

    # -------------------------------------------------------------------------
    # Check
    # -------------------------------------------------------------------------

    # Problems with the cell's signal pins, as messages. None means every
    # signal pin has a pad the router can land a single Via1 on.
    def self.check(layout, cell)
      metal  = RBA::Region.new(cell.begin_shapes_rec(layout.layer(*Layers::METAL1))).merged
      shapes = cell.shapes(layout.layer(*Layers::METAL1_PIN)).each.map { |s| s.polygon }.compact
      labels = cell.shapes(layout.layer(*Layers::METAL1_LBL)).each.select(&:is_text?).map(&:text)
      problems = []

      # pin shapes by label
      pins = Hash.new { |hash, key| hash[key] = [] }
      shapes.each do |shape|
        names = labels.select { |t| shape.inside?(t.trans.disp.to_p) }.map(&:string).uniq
        if names.empty?
          problems << "pin shape #{shape.bbox} has no label"
        elsif names.size > 1
          problems << "pin shape #{shape.bbox} holds labels #{names.join(' and ')}"
        else
          pins[names.first] << shape
        end
      end
      labels.each do |text|
        unless shapes.any? { |shape| shape.inside?(text.trans.disp.to_p) }
          problems << "label #{text.string} at #{text.trans.disp} is on no pin shape"
        end
      end

      pins.each do |name, polygons|
        next if SUPPLIES.include?(name)

        area   = RBA::Region.new(polygons).merged
        net    = metal.interacting(area)
        others = metal.not_interacting(area)

        unless (net - area).is_empty?
          problems << "pin #{name} has Metal1 outside its pin shapes, which its LEF would give to OBS"
        end
        if polygons.sum(&:area) > area.area
          problems << "pin #{name} has overlapping pin shapes, of which its LEF would keep only one"
        end

        pads = polygons.select do |shape|
          box = shape.bbox
          shape.is_box? && fits?(box) && (RBA::Region.new(box) - metal).is_empty?
        end
        clear = pads.select do |shape|
          RBA::Region.new(shape.bbox).separation_check(others, CLEARANCE).is_empty?
        end
        if pads.empty?
          problems << "pin #{name} has no pin box that takes a #{um(LANDING[0])} x #{um(LANDING[1])} um Via1 landing"
        elsif clear.empty?
          problems << "pin #{name} has no landing pad #{um(CLEARANCE)} um clear of other Metal1"
        end

        # 1 nm short of half, below the 5 nm drawing grid, so that metal of
        # exactly the limit is caught
        unless net.sized(-(WIDE / 2 - 1)).is_empty?
          problems << "pin #{name} has Metal1 #{um(WIDE)} um wide in both directions, which takes no single Via1"
        end
      end

      problems
    end

    def self.fits?(box)
      long, short = LANDING
      (box.width >= long && box.height >= short) || (box.width >= short && box.height >= long)
    end

    def self.um(nm)
      format("%.2f", nm / 1000.0)
    end
  end

end
