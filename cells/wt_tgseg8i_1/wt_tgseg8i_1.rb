# encoding: utf-8
# ---------------------------------------------------------------------------
# wt_tgseg8i_1.rb
# 8:1 segment layout, two TG levels and a TRI pair
# ---------------------------------------------------------------------------

Whittle::Cells.define("wt_tgseg8i_1", tg_wn: 740, tg_wp: 1120, tri_wn: 1480, tri_wp: 2240) do |layout, cell, size|
  w      = Whittle::Wiring
  stages = Whittle::Stages
  half   = Whittle::Devices::GATE_W / 2
  cont   = w::CONT / 2
  pad    = w::POLY_PAD / 2

  # -------------------------------------------------------------------------
  # TG widths
  # -------------------------------------------------------------------------

  wn = size[:tg_wn]
  wp = size[:tg_wp]
  unless wn.between?(300, 740) && wp.between?(300, 1120) && wn % 10 == 0 && wp % 10 == 0
    raise "wt_tgseg8i_1: tg_wn #{wn} and tg_wp #{wp} nm must be single fingers on the 10 nm grid, " \
          "from 300 nm up to 740 and 1120 nm, the widths that fit the rows"
  end

  # -------------------------------------------------------------------------
  # Floor plan, nm
  # -------------------------------------------------------------------------

  # Every TG is an island of its own, one gate between two contact
  # columns. Each column has one contact, at the channel side of its row,
  # so that three Metal1 buses run over the rows past the columns.
  n_top     = stages::N_TOP
  p_bottom  = stages::P_BOTTOM
  n_bottom  = n_top - wn
  p_top     = p_bottom + wp
  n_limit   = 480                                  # lowest NMOS Activ
  p_limit   = 3300                                 # highest PMOS Activ
  low       = stages::LOW

  island    = 2 * Whittle::Devices::GATE_X + Whittle::Devices::GATE_W
  column    = Whittle::Devices::END_ACTIV / 2
  gate      = island / 2
  space     = 210                                  # Act.b
  clear     = 180                                  # M1.b and Gat.b
  edge      = 240                                  # first Activ from the left side

  n_contact = n_top - w::CONT_IN_ACT - cont
  p_contact = p_bottom + w::CONT_IN_ACT + cont
  strap     = [n_contact - cont - w::M1_END, p_contact + cont + w::M1_END]

  bus_n     = [440, 650]                           # M1.e from the VSS rail
  bus_p     = [2640, 2850]
  bus_top   = [3030, 3240]
  hop       = [1750, 1960]                         # one Metal1 space above the bridges

  # Poly strips under the NMOS row and over the PMOS row join the gates of
  # a run of TGs. One poly line runs along the channel one poly space
  # clear of the gate ends.
  strip_n   = [Whittle::Row::SUB_TAP[1] + 70, n_limit - 70]
  strip_p   = [p_limit + 70, Whittle::Row::WELL_TAP[0] - 70]
  line      = [1600, 1790]

  # Crossing of a select pair between two runs. The rising net climbs from
  # the strip under the left run to the strip over the right run through
  # a Metal1 bridge, and the falling net drops straight down in poly
  # between the bridge's two contacts.
  climb     = 2 * cont + clear - column            # run edge to the first bridge contact
  step      = pad + clear + half                   # bridge contact to the falling poly
  landing   = 440                                  # past the bridge pad's corner, under the hop

  # -------------------------------------------------------------------------
  # Drawing helpers
  # -------------------------------------------------------------------------

  contact = lambda do |x, y|
    w.box(layout, cell, Whittle::Layers::CONT, x - cont, y - cont, x + cont, y + cont)
  end

  poly_pad = lambda do |x, y|
    w.poly(layout, cell, x - pad, y - pad, x + pad, y + pad)
    contact.call(x, y)
  end

  # TG island, straps not yet drawn
  place = lambda do |left, nets|
    x_gate = left + gate
    offset = Whittle::Devices::GATE_X + half
    Whittle::Devices.place(layout, cell, "nmos", x_gate - offset, n_bottom, wn)
    Whittle::Devices.place(layout, cell, "pmos", x_gate - offset, p_bottom, wp)
    w.poly(layout, cell, x_gate - half, strip_n[0], x_gate + half, n_bottom)
    w.poly(layout, cell, x_gate - half, p_top, x_gate + half, strip_p[1])

    columns = [left + column, left + island - column]
    straps  = columns.map do |x|
      contact.call(x, n_contact)
      contact.call(x, p_contact)
      RBA::Box.new(x - cont, strap[0], x + cont, strap[1])
    end
    { left: left, right: left + island, gate: x_gate, columns: columns, straps: straps, nets: nets }
  end

  # Select crossing right of a TG
  cross = lambda do |tg, line_contact|
    x_rise = tg[:right] + climb
    x_fall = x_rise + step
    x_over = x_fall + step

    w.poly(layout, cell, x_rise - half, strip_n[0], x_rise + half, low)
    poly_pad.call(x_rise, low)
    poly_pad.call(x_over, low)
    w.poly(layout, cell, x_over - half, low, x_over + half, strip_p[1])
    w.poly(layout, cell, x_fall - half, strip_n[0], x_fall + half, strip_p[1])
    bridge = RBA::Box.new(x_rise - cont, low - 130, x_over + cont, low + 130)

    x_line = nil
    if line_contact
      x_line = x_over + landing
      poly_pad.call(x_line, (hop[0] + hop[1]) / 2)
    end
    right = line_contact ? x_line + pad + clear + half - gate : x_over + climb

    { rise: x_rise, fall: x_fall, over: x_over, bridge: bridge, line: x_line, next: right }
  end

  hop_between = lambda do |a, b|
    w.metal1(layout, cell, a[:columns][1] - cont, hop[0], b[:columns][0] + cont, hop[1])
  end

  # Gate strips of a run
  strips = lambda do |bottom, top|
    w.poly(layout, cell, bottom[0] - half, strip_n[0], bottom[1] + half, strip_n[1])
    w.poly(layout, cell, top[0] - half, strip_p[0], top[1] + half, strip_p[1])
  end

  # -------------------------------------------------------------------------
  # Level 1
  # -------------------------------------------------------------------------

  # Three runs, S0_N, S0 and S0_N on the NMOS gates. m1 and m3 hop over
  # the crossings between their two level 1 columns, and m0 and m2 join
  # theirs on the PMOS buses.
  i1 = place.call(edge, %w[A0 m0])
  i2 = place.call(i1[:right] + space, %w[A2 m1])
  c1 = cross.call(i2, false)
  i3 = place.call(c1[:next], %w[m1 A3])
  i4 = place.call(i3[:right] + space, %w[m0 A1])
  i5 = place.call(i4[:right] + space, %w[A5 m2])
  i6 = place.call(i5[:right] + space, %w[A7 m3])
  c2 = cross.call(i6, true)
  i7 = place.call(c2[:next], %w[m3 A6])
  i8 = place.call(i7[:right] + space, %w[A4 m2])

  strips.call([i1[:gate], c1[:rise]], [i1[:gate], c1[:fall]])
  strips.call([c1[:fall], c2[:rise]], [c1[:over], c2[:fall]])
  strips.call([c2[:fall], i8[:gate]], [c2[:over], i8[:gate]])

  # -------------------------------------------------------------------------
  # Level 2
  # -------------------------------------------------------------------------

  k1 = place.call(i8[:right] + space, %w[m1 q0])
  k2 = place.call(k1[:right] + space, %w[m3 q1])
  c3 = cross.call(k2, true)
  k3 = place.call(c3[:next], %w[q1 m2])
  k4 = place.call(k3[:right] + space, %w[q0 m0])

  strips.call([k1[:gate], c3[:rise]], [k1[:gate], c3[:fall]])
  strips.call([c3[:fall], k4[:gate]], [c3[:over], k4[:gate]])

  # -------------------------------------------------------------------------
  # Tri-state pair
  # -------------------------------------------------------------------------

  # The q1 line turns up to the in1 reach one poly space past the last
  # PMOS gate and the in0 reach pad
  x_turn = k4[:gate] + 2 * half + clear
  x_pair = x_turn - stages::END_GATE + stages::REACH + pad + clear + half
  pair   = stages.tri_pair(layout, cell, x_pair, size[:tri_wn], size[:tri_wp], reach: true)

  # -------------------------------------------------------------------------
  # Row
  # -------------------------------------------------------------------------

  # The right Y link reaches 65 nm past the Activ end and keeps 90 nm
  # from the side
  used  = pair[:x_end] + 65 + 90
  width = (used + Whittle::Row::SITE - 1) / Whittle::Row::SITE * Whittle::Row::SITE
  Whittle::Row.draw(layout, cell, width)

  # -------------------------------------------------------------------------
  # Internal nodes
  # -------------------------------------------------------------------------

  # Straps
  tgs = [i1, i2, i3, i4, i5, i6, i7, i8, k1, k2, k3, k4]
  tgs.each do |tg|
    tg[:nets].each_with_index do |net, side|
      next if net.start_with?("A")

      box = tg[:straps][side]
      w.metal1(layout, cell, box.left, box.bottom, box.right, box.top)
    end
  end

  # Hops
  [[i2, i3], [i6, i7], [k2, k3]].each { |a, b| hop_between.call(a, b) }

  # Bus with its column taps
  bus = lambda do |spec, columns|
    columns.each do |x|
      if spec == bus_n
        w.metal1(layout, cell, x - cont, bus_n[0], x + cont, strap[0])
      else
        w.metal1(layout, cell, x - cont, strap[1], x + cont, spec[1])
      end
    end
    w.metal1(layout, cell, columns.min - cont, spec[0], columns.max + cont, spec[1])
  end

  # m0 on the upper PMOS bus, which it leaves and enters where the lower
  # one is free
  bus.call(bus_top, [i1[:columns][1], i4[:columns][0], k4[:columns][1]])

  # m2 on the lower PMOS bus
  bus.call(bus_p, [i5[:columns][1], i8[:columns][1], k3[:columns][1]])

  # m1 on the NMOS bus
  bus.call(bus_n, [i3[:columns][0], k1[:columns][0]])

  # q0 from the NMOS bus to the in0 reach
  x_in0 = pair[:reach][:in0].center.x
  bus.call(bus_n, [k1[:columns][1], k4[:columns][0]])
  w.metal1(layout, cell, k4[:columns][0] - cont, bus_n[0], x_in0 + cont, bus_n[1])
  w.metal1(layout, cell, x_in0 - cont, bus_n[0], x_in0 + cont, low + 130)

  # m3 from the line
  x_land = k2[:left] - 10
  y_land = (line[0] + line[1]) / 2
  poly_pad.call(x_land, y_land)
  w.metal1(layout, cell, x_land - cont, y_land - cont - w::M1_END, k2[:columns][0] + cont, y_land + cont + w::M1_END)
  w.poly(layout, cell, c2[:line], line[0], x_land, line[1])

  # q1 along the line to the in1 reach
  in1 = pair[:reach][:in1]
  w.poly(layout, cell, c3[:line], line[0], x_turn + half, line[1])
  w.poly(layout, cell, x_turn - half, line[0], x_turn + half, in1.top)
  w.poly(layout, cell, x_turn - half, in1.bottom, in1.right, in1.top)

  # -------------------------------------------------------------------------
  # Pins
  # -------------------------------------------------------------------------

  # Data pads sit on their straps in the channel. Where two data columns
  # face each other across a gap, the left pad drops and the right one
  # rises, one Metal1 space apart.
  data = {}
  tgs.each do |tg|
    tg[:nets].each_with_index do |net, side|
      data[net] = [tg, side] if net.start_with?("A")
    end
  end
  pad_size = 500
  lows     = %w[A1 A6]
  highs    = %w[A5 A4]
  data.keys.sort.each do |net|
    tg, side = data[net]
    x = tg[:columns][side]
    y = if lows.include?(net)
          [1000, 1420]
        elsif highs.include?(net)
          [1420 + clear, 2020]
        else
          [(n_top + p_bottom - pad_size) / 2, (n_top + p_bottom + pad_size) / 2]
        end
    box = RBA::Box.new(x - pad_size / 2, y[0], x + pad_size / 2, y[1])
    Whittle::Pins.draw(layout, cell, net, box, tg[:straps][side])
  end

  # S1_N has no bridge, so it takes a pad on its falling poly between the
  # NMOS bus and the bridge
  y_s1n = bus_n[1] + clear + 110
  poly_pad.call(c3[:fall], y_s1n)
  s1_n = RBA::Box.new(c3[:fall] - 300, y_s1n - 110, c3[:fall] + 300, y_s1n + 110)

  s2_n, s2 = pair[:enables]
  Whittle::Pins.draw(layout, cell, "S0_N", c1[:bridge])
  Whittle::Pins.draw(layout, cell, "S0", c2[:bridge])
  Whittle::Pins.draw(layout, cell, "S1", c3[:bridge])
  Whittle::Pins.draw(layout, cell, "S1_N", s1_n)
  Whittle::Pins.draw(layout, cell, "S2_N", s2_n)
  Whittle::Pins.draw(layout, cell, "S2", s2)
  Whittle::Pins.draw(layout, cell, "Y", *pair[:y])
end
