# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_selbuf_4.rb
# Two-stage select buffer layout, S_N and S
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_selbuf_4", inv_wn: 740, inv_wp: 1120,
                      fingers: Whittle::Cells.count(4, 1..128)) do |layout, cell, size|
  w       = Whittle::Wiring
  pitch   = Whittle::Devices::PITCH
  half    = Whittle::Devices::GATE_W / 2
  pad     = w::POLY_PAD / 2
  contact = w::CONT / 2
  wn      = size[:inv_wn]
  wp      = size[:inv_wp]
  fingers = size[:fingers]
  odd     = fingers.odd?

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  edge      = 150         # Activ and GatPoly clear of the cell side
  pin_edge  = 160         # A pad clear of the cell side
  poly_gap  = 180         # Gat.b
  m1_gap    = 180         # M1.b
  least_bar = 440         # S bar at least as wide as the A pad

  # The second inverter shares the first one's last source column. An odd
  # inverter has a source at one end and a drain at the other, so the
  # first one is drawn drain first, one pitch further right, and A keeps
  # its contact and pad left of the first drain column.
  x_first  = 200 + (odd ? pitch : 0)
  x_second = x_first + fingers * pitch
  span     = (fingers - 1) * pitch + 2 * Whittle::Devices::GATE_X + Whittle::Devices::GATE_W
  site     = Whittle::Row::SITE
  width    = (x_second + span + edge + site - 1) / site * site

  yn0      = 480
  yn1      = yn0 + wn
  yp1      = 3300
  yp0      = yp1 - wp

  # Gate bands and output bars run mid-way between the actives. A bar is
  # at most 640 nm tall, so that S_N's stays under the 1.4 um of Metal1
  # that takes two Via1 cuts.
  y_band   = w.snap((yn1 + yp0) / 2)
  bar_half = 320

  least_width = 2 * w::CONT_IN_ACT + w::CONT
  wn_limit    = 1440 - yn0   # NWell and pSD.j
  wp_limit    = yp1 - 2060   # NWell enclosure of the PMOS active

  unless wn.between?(least_width, wn_limit) && wp.between?(least_width, wp_limit)
    raise "wt_selbuf_4: inv_wn #{wn} nm must lie in #{least_width}..#{wn_limit} and inv_wp #{wp} nm in #{least_width}..#{wp_limit}"
  end

  Whittle::Row.draw(layout, cell, width)

  # -------------------------------------------------------------------------
  # Devices
  # -------------------------------------------------------------------------

  # A drives S_N from the first inverter, S_N drives S from the second
  first  = Whittle::Devices.place(layout, cell, "nmos", x_first,  yn0, wn, fingers)
  second = Whittle::Devices.place(layout, cell, "nmos", x_second, yn0, wn, fingers)
  Whittle::Devices.place(layout, cell, "pmos", x_first,  yp0, wp, fingers)
  Whittle::Devices.place(layout, cell, "pmos", x_second, yp0, wp, fingers)

  # Sources are counted from the shared column
  sources = first[:columns].select.with_index { |_, i| (fingers - i).even? } +
            second[:columns].select.with_index { |_, i| i.even? && i > 0 }
  s_n     = first[:columns].select.with_index { |_, i| (fingers - i).odd? }
  s       = second[:columns].select.with_index { |_, i| i.odd? }

  # -------------------------------------------------------------------------
  # Diffusion contacts and straps
  # -------------------------------------------------------------------------

  straps = sources.map do |x|
    vss = w.diffusion_column(layout, cell, x, yn0, yn1)
    w.metal1(layout, cell, x - contact, 0, x + contact, vss.bottom)

    vdd = w.diffusion_column(layout, cell, x, yp0, yp1)
    w.metal1(layout, cell, x - contact, vdd.top, x + contact, Whittle::Row::HEIGHT)
    [vss, vdd]
  end

  # each drain strap runs from its NMOS contacts across the gap to its
  # PMOS contacts
  drains = (s_n + s).to_h do |x|
    low  = w.diffusion_column(layout, cell, x, yn0, yn1)
    high = w.diffusion_column(layout, cell, x, yp0, yp1)
    [x, w.metal1(layout, cell, x - contact, low.bottom, x + contact, high.top)]
  end

  # output bars join each inverter's drain straps between the source straps
  bar_bottom = [straps.first[0].top + m1_gap, y_band - bar_half].max
  bar_top    = [straps.first[1].bottom - m1_gap, y_band + bar_half].min

  # -------------------------------------------------------------------------
  # Gates
  # -------------------------------------------------------------------------

  (first[:gates] + second[:gates]).each do |g|
    w.poly(layout, cell, g - half, yn1, g + half, yp0)
  end

  # One poly band across each inverter's gates. A takes its contact one
  # pitch left of the first drain column, S_N right of the first
  # inverter's last gate.
  x_a      = s_n.first - pitch
  a_end    = first[:gates].last + half
  sn_start = a_end + poly_gap
  x_sn     = sn_start + pad

  w.poly(layout, cell, edge, y_band - pad, a_end, y_band + pad)
  w.poly(layout, cell, sn_start, y_band - pad, second[:gates].last + half, y_band + pad)
  w.poly_contact(layout, cell, x_a, y_band)
  w.poly_contact(layout, cell, x_sn, y_band)

  # -------------------------------------------------------------------------
  # Pads and pins
  # -------------------------------------------------------------------------

  a_pad  = w.metal1(layout, cell, pin_edge, bar_bottom, drains[s_n.first].left - m1_gap, bar_top)
  sn_bar = w.metal1(layout, cell, drains[s_n.first].left, bar_bottom, x_sn + contact, bar_top)
  s_end  = [drains[s.last].right, drains[s.first].left + least_bar].max
  s_bar  = w.metal1(layout, cell, drains[s.first].left, bar_bottom, s_end, bar_top)

  Whittle::Pins.draw(layout, cell, "A", a_pad)
  Whittle::Pins.draw(layout, cell, "S_N", sn_bar, *drains.values_at(*s_n))
  Whittle::Pins.draw(layout, cell, "S", s_bar, *drains.values_at(*s))
end
