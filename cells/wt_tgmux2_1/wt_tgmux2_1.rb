# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_tgmux2_1.rb
# Bare transmission-gate 2:1 mux layout
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_tgmux2_1", tg_wn: 740, tg_wp: 1120) do |layout, cell, size|
  w    = Whittle::Wiring
  half = Whittle::Devices::GATE_W / 2

  # -------------------------------------------------------------------------
  # Fingers
  # -------------------------------------------------------------------------

  # A device wider than the standard width is drawn as ceil(w / standard)
  # parallel fingers of w / f each. Schematics written for the study split
  # it the same way, so LVS compares device for device.
  finger_count = lambda do |name, total, standard|
    raise "wt_tgmux2_1: #{name} #{total} nm is no device width" unless total > 0

    count = (total + standard - 1) / standard
    if count > 2
      raise "wt_tgmux2_1: #{name} #{total} nm needs #{count} fingers of at most #{standard} nm, " \
            "and this generator folds a TG device into two at most"
    end
    unless total % count == 0 && (total / count) % w::GRID == 0
      raise "wt_tgmux2_1: #{name} #{total} nm does not split into #{count} fingers on the #{w::GRID} nm grid"
    end
    count
  end

  fingers = {
    "nmos" => finger_count.call("tg_wn", size[:tg_wn], 740),
    "pmos" => finger_count.call("tg_wp", size[:tg_wp], 1120),
  }
  folded = fingers.values.max > 1
  wn     = size[:tg_wn] / fingers["nmos"]
  wp     = size[:tg_wp] / fingers["pmos"]

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  # The right PMOS gate sits 395 nm right of the right NMOS gate, so that
  # S_N can cross S in Metal1 over the NMOS gate without a poly hook.
  # Folding adds a Y column and an outer finger at each end, one device
  # pitch wide, and the single-finger plan moves right by that pitch.
  shift    = folded ? Whittle::Devices::PITCH : 0
  width    = folded ? 3840 : 2880
  x_a0     = shift + 310     # A0 contact column
  gate_l   = shift + 650     # S_N on NMOS, S on PMOS
  x_y      = shift + 990     # Y contact column
  x_link   = shift + 1330    # S_N contact left of the S crossing
  gate_rn  = shift + 1725    # S on NMOS
  gate_rp  = shift + 2120    # S_N on PMOS, over its own contact
  x_a1     = shift + 2460    # A1 contact column
  x_s      = shift + 1450    # S contact on the S bar, right of Y

  # Outer fingers of folded devices
  x_y_left         = x_a0 - Whittle::Devices::PITCH
  x_y_right        = x_a1 + Whittle::Devices::PITCH
  gate_outer_left  = x_a0 - Whittle::Devices::PITCH / 2
  gate_outer_right = x_a1 + Whittle::Devices::PITCH / 2

  # A folded cell keeps the PMOS on the bottom edge of a standard finger,
  # so that a narrower finger leaves room below the Y bar.
  yn0      = 480
  yn1      = yn0 + wn
  yp1      = folded ? 2180 + wp : 3300
  yp0      = yp1 - wp

  y_sn_bar = yn1 + 70     # S_N from the left NMOS gate, clear of active
  y_sn     = yn1 + 220    # S_N contacts
  y_s_bar  = y_sn + 330   # S from the left PMOS gate to the right NMOS gate
  y_s      = y_s_bar + 150

  # Pads, 500 nm square, each 180 nm (M1.b) from its neighbours
  pad        = 500
  m1_gap     = 180
  half_strap = 80

  # The Y columns of a folded cell meet on a Metal1 bar over the top of the
  # PMOS, so the A0 and A1 straps stop one space below it. The bar runs
  # beside the VDD rail for more than 1 um, which M1.e spaces 220 nm apart.
  y_bar      = Whittle::Row::VDD_RAIL[0] - 220 - 2 * half_strap
  data_top   = folded ? y_bar - m1_gap : yp1 - 20
  output_top = folded ? y_bar + 2 * half_strap : yp1 - 20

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
    w.diffusion_column(layout, cell, x_y, y0, y1)
    [x_a0, x_a1].each { |x| w.diffusion_column(layout, cell, x, y0, [y1, data_top + 20].min) }

    next if fingers[kind] == 1

    # outer fingers on the same diffusion
    [gate_outer_left, gate_outer_right].each do |x|
      Whittle::Devices.place(layout, cell, kind, x - offset, y0, y1 - y0)
    end
    w.box(layout, cell, Whittle::Layers::ACTIV, x_y_left - 150, y0, x_y_right + 150, y1)
    [x_y_left, x_y_right].each { |x| w.diffusion_column(layout, cell, x, y0, y1) }

    # Each pair of fingers is joined in poly between the row and its tap
    # strip, because the channel between the rows holds the select crossing.
    edge, tap = kind == "nmos" ? [y0, Whittle::Row::SUB_TAP[1]] : [y1, Whittle::Row::WELL_TAP[0]]
    link      = (edge + tap) / 2
    [[gate_outer_left, gate_l], [gate_r, gate_outer_right]].each do |left, right|
      w.poly(layout, cell, left - half, link - half, right + half, link + half)
      [left, right].each { |x| w.poly(layout, cell, x - half, edge, x + half, link) }
    end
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

  a0, a1 = [x_a0, x_a1].map do |x|
    w.metal1(layout, cell, x - half_strap, yn0 + 20, x + half_strap, data_top)
  end
  y = w.metal1(layout, cell, x_y - half_strap, yn0 + 20, x_y + half_strap, output_top)

  y_outer = []
  if folded
    bottom  = (fingers["nmos"] > 1 ? yn0 : yp0) + 20
    y_outer = [x_y_left, x_y_right].map do |x|
      w.metal1(layout, cell, x - half_strap, bottom, x + half_strap, output_top)
    end
    y_outer << w.metal1(layout, cell, x_y_left - half_strap, y_bar, x_y_right + half_strap, y_bar + 2 * half_strap)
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
  Whittle::Pins.draw(layout, cell, "Y", y_pad, y, *y_outer)
  Whittle::Pins.draw(layout, cell, "A1", a1_pad, a1)
  Whittle::Pins.draw(layout, cell, "S", s_pad)
  Whittle::Pins.draw(layout, cell, "S_N", s_n_pin)
end
