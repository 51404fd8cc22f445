# encoding: utf-8
# ---------------------------------------------------------------------------
# case_zero_fingers.rb
# Generator asking the PCell for no fingers
# ---------------------------------------------------------------------------

# SG13_dev's nmos draws nothing for ng = 0, which is what a generator gets
# when its finger count rounds down to zero.
Whittle::Cells.define("case_zero_fingers", wn: 740) do |layout, cell, size|
  Whittle::Row.draw(layout, cell, 1440)
  Whittle::Devices.place(layout, cell, "nmos", 300, 480, size[:wn], 0)
end
