# encoding: utf-8
# ---------------------------------------------------------------------------
# case_pin_pad.rb
# Two pin pads sized for the pin access check
# ---------------------------------------------------------------------------

# A is a pad on a short strap, B a 500 nm pad to its right. The tail is
# Metal1 of A above its pad without a label, the overlap how far the
# strap's pin shape reaches into the pad's, and a stray label leaves A's
# pad unlabelled with its label that far to the left. Zero means none.
Whittle::Cells.define("case_pin_pad", pad_width: 500, pad_height: 500, gap: 300,
                      tail: 0, overlap: 0, stray_label: 0) do |layout, cell, size|
  w = Whittle::Wiring
  Whittle::Row.draw(layout, cell, 2880)

  # poly for the build's layer check
  w.poly(layout, cell, 2400, 2800, 2530, 3100)

  x0     = 400
  y0     = 1000
  a_pad  = w.metal1(layout, cell, x0, y0, x0 + size[:pad_width], y0 + size[:pad_height])
  strap  = w.metal1(layout, cell, x0, 600, x0 + 160, y0 + size[:overlap])
  b_left = a_pad.right + size[:gap]
  b_pad  = w.metal1(layout, cell, b_left, y0, b_left + 500, y0 + 500)

  if size[:tail] > 0
    w.metal1(layout, cell, x0, a_pad.top, x0 + 160, a_pad.top + size[:tail])
  end

  if size[:stray_label] > 0
    cell.shapes(layout.layer(*Whittle::Layers::METAL1_PIN)).insert(a_pad)
    label = RBA::Text.new("A", RBA::Trans.new(a_pad.left - size[:stray_label], a_pad.center.y))
    cell.shapes(layout.layer(*Whittle::Layers::METAL1_LBL)).insert(label)
    Whittle::Pins.draw(layout, cell, "A", strap)
  elsif size[:overlap] > 0
    [a_pad, strap].each { |box| Whittle::Row.pin(layout, cell, "A", box) }
  else
    Whittle::Pins.draw(layout, cell, "A", a_pad, strap)
  end
  Whittle::Pins.draw(layout, cell, "B", b_pad)
end
