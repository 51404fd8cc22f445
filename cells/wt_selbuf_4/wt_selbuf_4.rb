# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_selbuf_4.rb
# Two-stage select buffer layout, S_N and S
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_selbuf_4", inv_wn: 740, inv_wp: 1120) do |layout, cell, size|
  w       = Whittle::Wiring
  half    = Whittle::Devices::GATE_W / 2
  pad     = w::POLY_PAD / 2
  contact = w::CONT / 2
  wn      = size[:inv_wn]
  wp      = size[:inv_wp]

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  fingers  = 4
  width    = 4800
  edge     = 150          # Activ, GatPoly and Metal1 clear of the cell side
  poly_gap = 180          # Gat.b
  m1_gap   = 180          # M1.b

  # Keep the second inverter 20 nm right of the shared column. It opens the
  # S_N contact to S slab gap from 0.21 to the 0.22 um of rule M1.e, wide
  # Metal1 on a long parallel run, which the kit's deck does not flag.
  x_first  = 200
  x_second = x_first + fingers * Whittle::Devices::PITCH + 20

  yn0      = 480
  yn1      = yn0 + wn
  yp1      = 3300
  yp0      = yp1 - wp

  # Each diffusion column is split, sources contacted on the rail side and
  # drains on the gap side, so that every output net fits under one
  # rectangular pin. The split needs a contact row of each kind.
  row_pitch   = w::CONT + w::CONT_SPACE
  least_width = 2 * (w::CONT_IN_ACT + w::CONT + w::M1_END) + m1_gap
  span        = ->(rows) { 2 * w::CONT_IN_ACT + rows * w::CONT + (rows - 1) * w::CONT_SPACE }
  split       = lambda do |height|
    rows  = 2 + (height - least_width) / row_pitch
    drain = [rows / 2, 1].max
    [rows - drain, drain]
  end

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

  shared  = (first[:columns].last + second[:columns].first) / 2
  sources = first[:columns].values_at(0, 2) + [shared] + second[:columns].values_at(2, 4)
  s_n     = first[:columns].values_at(1, 3)
  s       = second[:columns].values_at(1, 3)

  # -------------------------------------------------------------------------
  # Diffusion contacts and supply straps
  # -------------------------------------------------------------------------

  source_n, drain_n = split.call(wn)
  source_p, drain_p = split.call(wp)

  sources.each do |x|
    vss = w.diffusion_column(layout, cell, x, yn0, yn0 + span.call(source_n))
    w.metal1(layout, cell, x - contact, 0, x + contact, vss.bottom)

    vdd = w.diffusion_column(layout, cell, x, yp1 - span.call(source_p), yp1)
    w.metal1(layout, cell, x - contact, vdd.top, x + contact, Whittle::Row::HEIGHT)
  end

  drains = (s_n + s).map do |x|
    [w.diffusion_column(layout, cell, x, yn1 - span.call(drain_n), yn1),
     w.diffusion_column(layout, cell, x, yp0, yp0 + span.call(drain_p))]
  end
  y_low  = drains.map { |n, _| n.bottom }.min
  y_high = drains.map { |_, p| p.top }.max

  # -------------------------------------------------------------------------
  # Gates
  # -------------------------------------------------------------------------

  (first[:gates] + second[:gates]).each do |g|
    w.poly(layout, cell, g - half, yn1, g + half, yp0)
  end

  # one poly band across each inverter's gates, mid-way between the actives
  y_band   = w.snap((yn1 + yp0) / 2)
  x_a      = edge + pad
  a_end    = first[:gates].last + half
  sn_start = a_end + poly_gap
  x_sn     = sn_start + pad

  w.poly(layout, cell, edge, y_band - pad, a_end, y_band + pad)
  w.poly(layout, cell, sn_start, y_band - pad, second[:gates].last + half, y_band + pad)
  w.poly_contact(layout, cell, x_a, y_band)
  w.poly_contact(layout, cell, x_sn, y_band)

  # -------------------------------------------------------------------------
  # Pins
  # -------------------------------------------------------------------------

  # Each pin box is drawn in Metal1 and covers all of its net's Metal1
  w.pin(layout, cell, "A",   x_a - contact,       y_low, x_a + contact,    y_high)
  w.pin(layout, cell, "S_N", s_n.first - contact, y_low, x_sn + contact,   y_high)
  w.pin(layout, cell, "S",   s.first - contact,   y_low, s.last + contact, y_high)
end
