# encoding: utf-8
# ---------------------------------------------------------------------------
# case_misnamed.rb
# Generator registering a name other than its file's
# ---------------------------------------------------------------------------

Whittle::Cells.define("case_other_name") do |layout, cell, size|
  Whittle::Row.draw(layout, cell, 1440)
end
