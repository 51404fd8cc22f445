# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_tmux2i_1.rb
# Tri-state-inverter 2:1 mux layout
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_tmux2i_1", tri_wn: 1480, tri_wp: 2240) do |layout, cell, size|
  stages = Whittle::Stages

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  # The Y links reach 65 nm past the Activ ends and keep 90 nm, half the
  # Metal1 space, from each side
  used  = stages.span + 2 * (65 + 90)
  width = (used + Whittle::Row::SITE - 1) / Whittle::Row::SITE * Whittle::Row::SITE
  x     = Whittle::Wiring.snap((width - stages.span) / 2)

  Whittle::Row.draw(layout, cell, width)
  pair = stages.tri_pair(layout, cell, x, size[:tri_wn], size[:tri_wp])

  # -------------------------------------------------------------------------
  # Pins
  # -------------------------------------------------------------------------

  s_n, s = pair[:enables]
  Whittle::Pins.draw(layout, cell, "A0", *pair[:in0])
  Whittle::Pins.draw(layout, cell, "A1", *pair[:in1])
  Whittle::Pins.draw(layout, cell, "S_N", s_n)
  Whittle::Pins.draw(layout, cell, "S", s)
  Whittle::Pins.draw(layout, cell, "Y", *pair[:y])
end
