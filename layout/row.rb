# encoding: utf-8
# ---------------------------------------------------------------------------
# row.rb
# CoreSite row template for whittle-tree cells
# ---------------------------------------------------------------------------

module Whittle

  # -------------------------------------------------------------------------
  # Layers (layer, datatype)
  # -------------------------------------------------------------------------

  module Layers
    ACTIV      = [1, 0]
    GATPOLY    = [5, 0]
    CONT       = [6, 0]
    METAL1     = [8, 0]
    METAL1_PIN = [8, 2]
    METAL1_LBL = [8, 25]
    PSD        = [14, 0]
    NWELL      = [31, 0]
    BOUNDARY   = [189, 4]
  end

  # -------------------------------------------------------------------------
  # Row template, in nm, as read from sg13g2_stdcell layout and LEF
  # -------------------------------------------------------------------------

  module Row
    HEIGHT         = 3780
    SITE           = 480

    VSS_RAIL       = [-220, 220]
    VDD_RAIL       = [3560, 4000]
    SUB_TAP        = [-150, 150]
    SUB_TAP_PSD    = [-180, 180]
    WELL_TAP       = [3630, 3930]
    NWELL          = [1750, 4170]
    NWELL_PAST     = 240
    PSD            = [1760, 3600]
    PSD_PAST       = 70

    TAP_CONT       = 160
    TAP_CONT_Y     = [-80, 3700]
    TAP_CONT_PITCH = 480
    TAP_CONT_OFF   = 160

    def self.draw(layout, cell, width)
      unless width > 0 && width % SITE == 0
        raise ArgumentError, "cell #{cell.name}: width #{width} nm is not a positive multiple of the #{SITE} nm site"
      end

      box = lambda do |spec, x0, y0, x1, y1|
        cell.shapes(layout.layer(*spec)).insert(RBA::Box.new(x0, y0, x1, y1))
      end

      box.call(Layers::METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
      box.call(Layers::METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])

      box.call(Layers::ACTIV, 0, SUB_TAP[0], width, SUB_TAP[1])
      box.call(Layers::PSD, -PSD_PAST, SUB_TAP_PSD[0], width + PSD_PAST, SUB_TAP_PSD[1])
      box.call(Layers::ACTIV, 0, WELL_TAP[0], width, WELL_TAP[1])

      box.call(Layers::NWELL, -NWELL_PAST, NWELL[0], width + NWELL_PAST, NWELL[1])
      box.call(Layers::PSD, -PSD_PAST, PSD[0], width + PSD_PAST, PSD[1])

      # tap contacts on the site grid
      x = TAP_CONT_OFF
      while x + TAP_CONT <= width
        TAP_CONT_Y.each { |y| box.call(Layers::CONT, x, y, x + TAP_CONT, y + TAP_CONT) }
        x += TAP_CONT_PITCH
      end

      box.call(Layers::BOUNDARY, 0, 0, width, HEIGHT)

      pin(layout, cell, "VSS", RBA::Box.new(0, VSS_RAIL[0], width, VSS_RAIL[1]))
      pin(layout, cell, "VDD", RBA::Box.new(0, VDD_RAIL[0], width, VDD_RAIL[1]))
    end

    # Metal1 pin shape and label on the same box.
    def self.pin(layout, cell, name, box)
      cell.shapes(layout.layer(*Layers::METAL1)).insert(box)
      cell.shapes(layout.layer(*Layers::METAL1_PIN)).insert(box)
      text = RBA::Text.new(name, RBA::Trans.new(box.center.x, box.center.y))
      cell.shapes(layout.layer(*Layers::METAL1_LBL)).insert(text)
    end
  end

end
