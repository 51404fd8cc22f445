# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_tgmux2_1.rb
# Bare transmission-gate 2:1 mux layout
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_tgmux2_1", tg_wn: 740, tg_wp: 1120) do |layout, cell, size|
  w    = Whittle::Wiring
  half = Whittle::Devices::GATE_W / 2
  wn   = size[:tg_wn]
  wp   = size[:tg_wp]

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  # The right PMOS gate sits 395 nm right of the right NMOS gate, so that
  # S_N can cross S in Metal1 over the NMOS gate without a poly hook.
  width    = 2880
  x_a0     = 310          # A0 contact column
  gate_l   = 650          # S_N on NMOS, S on PMOS
  x_y      = 990          # Y contact column
  x_link   = 1330         # S_N contact left of the S crossing
  gate_rn  = 1725         # S on NMOS
  gate_rp  = 2120         # S_N on PMOS, over its own contact
  x_a1     = 2460         # A1 contact column
  x_s      = 1450         # S contact on the S bar, right of Y

  yn0      = 480
  yn1      = yn0 + wn
  yp1      = 3300
  yp0      = yp1 - wp

  y_sn_bar = yn1 + 70     # S_N from the left NMOS gate, clear of active
  y_sn     = yn1 + 220    # S_N contacts
  y_s_bar  = y_sn + 330   # S from the left PMOS gate to the right NMOS gate
  y_s      = y_s_bar + 150

  # Pads, 500 nm square, each 180 nm (M1.b) from its neighbours
  pad        = 500
  m1_gap     = 180
  half_strap = 80

  if yn1 > 1440 || y_s + 150 + 70 > yp0
    raise "wt_tgmux2_1: tg_wn #{wn} and tg_wp #{wp} nm need folded TG devices, which this generator does not draw"
  end

  Whittle::Row.draw(layout, cell, width)

  # -------------------------------------------------------------------------
  # Devices
  # -------------------------------------------------------------------------

  offset = Whittle::Devices::GATE_X + half
  [["nmos", yn0, yn1, gate_rn], ["pmos", yp0, yp1, gate_rp]].each do |kind, y0, y1, gate_r|
    Whittle::Devices.place(layout, cell, kind, gate_l - offset, y0, y1 - y0)
    Whittle::Devices.place(layout, cell, kind, gate_r - offset, y0, y1 - y0)

    # one diffusion from A0 to A1, widened where the select wiring needs room
    w.box(layout, cell, Whittle::Layers::ACTIV, x_a0 - 150, y0, x_a1 + 150, y1)
    [x_a0, x_y, x_a1].each { |x| w.diffusion_column(layout, cell, x, y0, y1) }
  end

  # -------------------------------------------------------------------------
  # Selects
  # -------------------------------------------------------------------------

  # S_N passes under Y in poly and over the S gate in Metal1
  w.poly(layout, cell, gate_l - half, y_sn_bar, x_link, y_sn_bar + 130)
  w.poly_contact(layout, cell, x_link, y_sn)
  w.poly_contact(layout, cell, gate_rp, y_sn)
  w.poly(layout, cell, gate_rp - half, y_sn, gate_rp + half, yp0)
  s_n_pin = w.metal1(layout, cell, x_link - 80, y_sn - 130, gate_rp + 80, y_sn + 130)

  # S joins the left PMOS gate to the right NMOS gate in poly, and takes
  # its contact on the bar right of Y, clear of the channel between the A0
  # and Y straps
  w.poly(layout, cell, gate_l - half, y_s_bar, gate_rn + half, y_s_bar + 130)
  w.poly(layout, cell, gate_l - half, y_s_bar, gate_l + half, yp0)
  w.poly(layout, cell, gate_rn - half, yn1, gate_rn + half, y_s_bar + 130)
  w.poly_contact(layout, cell, x_s, y_s)

  # -------------------------------------------------------------------------
  # Data and output straps
  # -------------------------------------------------------------------------

  a0, y, a1 = [x_a0, x_y, x_a1].map do |x|
    w.metal1(layout, cell, x - half_strap, yn0 + 20, x + half_strap, yp1 - 20)
  end

  # -------------------------------------------------------------------------
  # Pads
  # -------------------------------------------------------------------------

  s_left   = y.right + m1_gap
  s_bottom = s_n_pin.top + m1_gap
  s_pad    = w.metal1(layout, cell, s_left, s_bottom, s_left + pad, s_bottom + pad)

  # A0 in the channel, Y over the right PMOS, A1 over the right NMOS. Y and
  # A1 give way to the rails at the widest and narrowest devices, and the
  # pin check stops the build if either is then too short for a via.
  channel = (yn1 + yp0) / 2
  a0_pad  = w.metal1(layout, cell, y.left - m1_gap - pad, channel - pad / 2, y.left - m1_gap, channel + pad / 2)

  y_bottom = s_pad.top + m1_gap
  y_top    = [y_bottom + pad, Whittle::Row::VDD_RAIL[0] - m1_gap].min
  y_pad    = w.metal1(layout, cell, y.left, y_bottom, y.left + pad, y_top)

  a1_top    = s_n_pin.bottom - m1_gap
  a1_bottom = [a1_top - pad, Whittle::Row::VSS_RAIL[1] + m1_gap].max
  a1_pad    = w.metal1(layout, cell, a1.right - pad, a1_bottom, a1.right, a1_top)

  # -------------------------------------------------------------------------
  # Pins
  # -------------------------------------------------------------------------

  Whittle::Pins.draw(layout, cell, "A0", a0_pad, a0)
  Whittle::Pins.draw(layout, cell, "Y", y_pad, y)
  Whittle::Pins.draw(layout, cell, "A1", a1_pad, a1)
  Whittle::Pins.draw(layout, cell, "S", s_pad)
  Whittle::Pins.draw(layout, cell, "S_N", s_n_pin)
end
