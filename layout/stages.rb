# encoding: utf-8
# ---------------------------------------------------------------------------
# stages.rb
# Tri-state inverter pair shared by the TRI cells
# ---------------------------------------------------------------------------

module Whittle

  module Stages

    # -------------------------------------------------------------------------
    # Tri-state pair floor plan, nm
    # -------------------------------------------------------------------------

    # Fingers of the stacked devices. Each finger of a data gate and its
    # enable gate is one stack, and a TRI of f fingers is f parallel stacks.
    FINGER_N    = 740
    FINGER_P    = 1120

    # Device rows, set by pSD.j and pSD.i against the template's pSD
    N_TOP       = 1220
    P_BOTTOM    = 2180

    # Gate pitches along the diffusion
    DATA_ENABLE = 395       # uncontacted node, poly pad clear of the next gate
    CONTACTED   = 510       # contact column between two gates
    MIDDLE      = 790       # output node where the data nets cross
    END_GATE    = 405       # Activ end to the first gate centre

    # Channel tracks, Metal1 centre lines of the poly contacts
    LOW         = N_TOP + 220
    HIGH        = P_BOTTOM - 220

    # Metal1 bands over the rows. The NMOS band carries in0 in the left
    # half and Y in the right half, the lower PMOS band in0 in the right
    # half, and the upper PMOS band Y across the whole pair.
    BAND_N      = [N_TOP - 250, N_TOP - 40]
    BAND_P      = [P_BOTTOM + 40, P_BOTTOM + 250]
    BUS_P       = [P_BOTTOM + 430, P_BOTTOM + 640]

    # Reach contact centre left of the first data gate, far enough for its
    # landing to keep the Metal1 space to the left Y link
    REACH       = 730

    # Fingers per stacked device. The pair is drawn with two, as the
    # library's drive 1 needs.
    def self.fingers(wn, wp)
      count = [(wn.to_f / FINGER_N).ceil, (wp.to_f / FINGER_P).ceil].max
      count += 1 if count.odd?
      if count != 2
        raise "tri_wn #{wn} and tri_wp #{wp} nm need #{count} fingers a device; the pair is drawn with 2"
      end
      finger_n = wn / count
      finger_p = wp / count
      if finger_n * count != wn || finger_p * count != wp || finger_n % 10 != 0 || finger_p % 10 != 0
        raise "tri_wn #{wn} and tri_wp #{wp} nm do not split into #{count} fingers on the 10 nm grid"
      end
      if finger_n < 700 || finger_p < 900
        raise "tri_wn #{wn} and tri_wp #{wp} nm give fingers under the 700 and 900 nm that the Metal1 bands need"
      end
      [count, finger_n, finger_p]
    end

    # Width of the pair from its left Activ edge to its right Activ edge
    def self.span
      2 * END_GATE + 4 * DATA_ENABLE + 2 * CONTACTED + MIDDLE
    end

    # -------------------------------------------------------------------------
    # Tri-state pair
    # -------------------------------------------------------------------------

    # Two tri-state inverters on one output from the Activ edge at x. The
    # left TRI takes in0 with the NMOS enable low, the right one in1. In the
    # left half the NMOS gates are in0 and the PMOS gates in1, and the other
    # way round in the right half, so that both enables run straight from
    # row to row. in0 crosses in poly at the middle and in1 in Metal1.
    #
    # With reach, both data inputs are also taken out to the left under the
    # left Y link in poly, in0 to a contact on the low track and in1 to a
    # bare poly end on the high track, for a cell that drives them from
    # outside the pair. The in0 landing alone is under the M1.d area, so
    # the cell joins it to the Metal1 that drives it.
    #
    # Returns the Metal1 boxes of each net, pads first.
    def self.tri_pair(layout, cell, x, wn, wp, reach: false)
      w    = Wiring
      half = Devices::GATE_W / 2
      cont = w::CONT / 2
      pad  = w::POLY_PAD / 2
      _, finger_n, finger_p = fingers(wn, wp)

      n_bottom = N_TOP - finger_n
      p_top    = P_BOTTOM + finger_p

      x0    = x + END_GATE
      x1    = x0 + DATA_ENABLE
      x2    = x1 + CONTACTED
      x3    = x2 + DATA_ENABLE
      x4    = x3 + MIDDLE
      x5    = x4 + DATA_ENABLE
      x6    = x5 + CONTACTED
      x7    = x6 + DATA_ENABLE
      x_end = x7 + END_GATE

      y_left   = x0 - 255
      y_middle = (x3 + x4) / 2
      y_right  = x7 + 255
      rail_l   = (x1 + x2) / 2
      rail_r   = (x5 + x6) / 2

      # -----------------------------------------------------------------------
      # Devices
      # -----------------------------------------------------------------------

      offset = Devices::GATE_X + half
      [x0, x1, x2, x3, x4, x5, x6, x7].each do |g|
        Devices.place(layout, cell, "nmos", g - offset, n_bottom, finger_n)
        Devices.place(layout, cell, "pmos", g - offset, P_BOTTOM, finger_p)
      end
      w.box(layout, cell, Layers::ACTIV, x, n_bottom, x_end, N_TOP)
      w.box(layout, cell, Layers::ACTIV, x, P_BOTTOM, x_end, p_top)

      contact = lambda do |xc, yc|
        w.box(layout, cell, Layers::CONT, xc - cont, yc - cont, xc + cont, yc + cont)
      end

      # -----------------------------------------------------------------------
      # Supply nodes
      # -----------------------------------------------------------------------

      # One contact each, at the rail side, so that the bands pass over
      [rail_l, rail_r].each do |xc|
        contact.call(xc, n_bottom + 150)
        w.metal1(layout, cell, xc - cont, 0, xc + cont, n_bottom + 280)
        contact.call(xc, p_top - 150)
        w.metal1(layout, cell, xc - cont, p_top - 280, xc + cont, Row::HEIGHT)
      end

      # -----------------------------------------------------------------------
      # Output nodes
      # -----------------------------------------------------------------------

      y_net = []
      bus_middle = (BUS_P[0] + BUS_P[1]) / 2
      [y_left, y_middle, y_right].each do |xc|
        contact.call(xc, n_bottom + 150)
        contact.call(xc, BAND_N[1] - 130)
        y_net << w.metal1(layout, cell, xc - cont, n_bottom + 20, xc + cont, BAND_N[1])
        contact.call(xc, bus_middle)
      end

      # -----------------------------------------------------------------------
      # Enables
      # -----------------------------------------------------------------------

      # Each pair of enable gates runs straight from row to row, with one
      # poly pad between the two, on the free track of its half
      enable_pads = [[x1, x2, rail_l, LOW], [x5, x6, rail_r, HIGH]].map do |e0, e1, xc, yc|
        w.poly(layout, cell, e0 - half, N_TOP, e0 + half, P_BOTTOM)
        w.poly(layout, cell, e1 - half, N_TOP, e1 + half, P_BOTTOM)
        w.poly(layout, cell, e0 - half, yc - pad, e1 + half, yc + pad)
        contact.call(xc, yc)
        if yc == LOW
          w.metal1(layout, cell, xc - 215, LOW - cont, xc + 215, LOW - cont + 210)
        else
          w.metal1(layout, cell, xc - 215, HIGH + cont - 210, xc + 215, HIGH + cont)
        end
      end

      # -----------------------------------------------------------------------
      # Data gates
      # -----------------------------------------------------------------------

      [x0, x3, x4, x7].each do |g|
        [LOW, HIGH].each do |yc|
          w.poly(layout, cell, g - pad, yc - pad, g + pad, yc + pad)
          contact.call(g, yc)
        end
        w.poly(layout, cell, g - half, N_TOP, g + half, LOW)
        w.poly(layout, cell, g - half, HIGH, g + half, P_BOTTOM)
      end

      # in0 steps in poly from its low pad at x3 to its high pad at x4
      x_step = (x3 + x4) / 2
      w.poly(layout, cell, x3, LOW + pad - Devices::GATE_W, x_step + half, LOW + pad)
      w.poly(layout, cell, x_step - half, LOW + pad - Devices::GATE_W, x_step + half, HIGH - pad + Devices::GATE_W)
      w.poly(layout, cell, x_step - half, HIGH - pad, x4, HIGH - pad + Devices::GATE_W)

      # -----------------------------------------------------------------------
      # Data wiring
      # -----------------------------------------------------------------------

      # in0 drops from its low pads to the NMOS band, each drop turned away
      # from the output column beside it, and rises from its high pads to
      # the lower PMOS band
      in0 = [
        w.metal1(layout, cell, x0 + 15, BAND_N[0], x3 - 15, BAND_N[1]),
        w.metal1(layout, cell, x0 - 130, LOW - cont, x0 + 130, LOW + cont),
        w.metal1(layout, cell, x0 + 15, BAND_N[1], x0 + 175, LOW + cont),
        w.metal1(layout, cell, x3 - 130, LOW - cont, x3 + 130, LOW + cont),
        w.metal1(layout, cell, x3 - 175, BAND_N[1], x3 - 15, LOW + cont),
        w.metal1(layout, cell, x4 - cont, BAND_P[0], x7 + cont, BAND_P[1]),
        w.metal1(layout, cell, x4 - 130, HIGH - cont, x4 + 130, HIGH + cont),
        w.metal1(layout, cell, x4 - cont, HIGH - cont, x4 + cont, BAND_P[0]),
        w.metal1(layout, cell, x7 - 130, HIGH - cont, x7 + 130, HIGH + cont),
        w.metal1(layout, cell, x7 - cont, HIGH - cont, x7 + cont, BAND_P[0]),
      ]

      # in1 runs on the high track in the left half, crosses down over the
      # poly step and runs on the low track in the right half
      in1 = [
        w.metal1(layout, cell, x0 - 130, HIGH + cont - 210, x0 + 210, HIGH + cont),
        w.metal1(layout, cell, x0 - 130, HIGH - cont, x_step + cont, HIGH + cont),
        w.metal1(layout, cell, x_step - cont, LOW - cont, x_step + cont, HIGH + cont),
        w.metal1(layout, cell, x_step - cont, LOW - cont, x7 + 130, LOW + cont),
      ]

      # -----------------------------------------------------------------------
      # Reach
      # -----------------------------------------------------------------------

      reached = nil
      if reach
        x_reach = x0 - REACH
        w.poly(layout, cell, x_reach, LOW - half, x0 - pad, LOW + half)
        w.poly(layout, cell, x_reach - pad, LOW - pad, x_reach + pad, LOW + pad)
        contact.call(x_reach, LOW)
        w.poly(layout, cell, x_reach - half, HIGH - half, x0 - pad, HIGH + half)
        reached = {
          in0: w.metal1(layout, cell, x_reach - cont, LOW - 130, x_reach + cont, LOW + 130),
          in1: RBA::Box.new(x_reach - half, HIGH - half, x_reach + half, HIGH + half),
        }
      end

      # -----------------------------------------------------------------------
      # Output wiring
      # -----------------------------------------------------------------------

      # Links up both ends, clear of the data pads beside them
      y_net = [
        w.metal1(layout, cell, x0 - 470, BUS_P[0], x7 + 470, BUS_P[1]),
        w.metal1(layout, cell, y_middle - cont, BAND_N[0], x7 + 470, BAND_N[1]),
        w.metal1(layout, cell, x0 - 470, n_bottom + 20, x0 - 310, BUS_P[1]),
        w.metal1(layout, cell, x7 + 310, BAND_N[0], x7 + 470, BUS_P[1]),
      ] + y_net

      {
        x_end:   x_end,
        in0:     in0,
        in1:     in1,
        enables: enable_pads,
        y:       y_net,
        reach:   reached,
      }
    end
  end

end
