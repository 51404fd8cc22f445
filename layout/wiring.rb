# encoding: utf-8
# ---------------------------------------------------------------------------
# wiring.rb
# Contacts, poly and Metal1 wiring for whittle-tree cells
# ---------------------------------------------------------------------------

module Whittle

  module Wiring
    GRID         = 5
    CONT         = 160
    CONT_SPACE   = 180
    CONT_IN_ACT  = 70
    CONT_IN_POLY = 70
    M1_END       = 50
    M1_WIDTH     = 160
    POLY_PAD     = CONT + 2 * CONT_IN_POLY

    def self.snap(value)
      (value.to_f / GRID).round * GRID
    end

    def self.box(layout, cell, spec, x0, y0, x1, y1)
      x0, x1 = [x0, x1].minmax
      y0, y1 = [y0, y1].minmax
      b = RBA::Box.new(snap(x0), snap(y0), snap(x1), snap(y1))
      cell.shapes(layout.layer(*spec)).insert(b)
      b
    end

    # Contacts stacked up a diffusion column centred at x, from y0 to y1 of
    # its active, with the Metal1 strap that covers them.
    def self.diffusion_column(layout, cell, x, y0, y1)
      room  = (y1 - y0) - 2 * CONT_IN_ACT
      count = [(room + CONT_SPACE) / (CONT + CONT_SPACE), 1].max
      step  = count > 1 ? snap((room - CONT).to_f / (count - 1)) : 0
      half  = CONT / 2
      count.times do |i|
        cy = y0 + CONT_IN_ACT + i * step
        box(layout, cell, Layers::CONT, x - half, cy, x + half, cy + CONT)
      end
      top = y0 + CONT_IN_ACT + (count - 1) * step + CONT
      box(layout, cell, Layers::METAL1, x - half, y0 + CONT_IN_ACT - M1_END, x + half, top + M1_END)
    end

    # Poly pad with one contact and a Metal1 landing, centred at (x, y).
    def self.poly_contact(layout, cell, x, y)
      half = CONT / 2
      pad  = POLY_PAD / 2
      box(layout, cell, Layers::GATPOLY, x - pad, y - pad, x + pad, y + pad)
      box(layout, cell, Layers::CONT, x - half, y - half, x + half, y + half)
      box(layout, cell, Layers::METAL1, x - half, y - half - M1_END, x + half, y + half + M1_END)
    end

    def self.poly(layout, cell, x0, y0, x1, y1)
      box(layout, cell, Layers::GATPOLY, x0, y0, x1, y1)
    end

    def self.metal1(layout, cell, x0, y0, x1, y1)
      box(layout, cell, Layers::METAL1, x0, y0, x1, y1)
    end
  end

end
