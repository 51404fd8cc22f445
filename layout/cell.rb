# encoding: utf-8
# ---------------------------------------------------------------------------
# cell.rb
# Registry of cell generators and their width parameters
# ---------------------------------------------------------------------------

module Whittle

  module Cells
    @generators = {}

    # Register a generator. Defaults are widths in nm, and any of them can
    # be overridden when the cell is built for the study.
    def self.define(name, defaults = {}, &draw)
      @generators[name] = { defaults: defaults, draw: draw }
    end

    def self.known
      @generators.keys
    end

    def self.build(layout, name, overrides = {})
      entry = @generators[name]
      raise "unknown cell #{name}: its source does not define it" if entry.nil?

      unknown = overrides.keys - entry[:defaults].keys
      unless unknown.empty?
        raise "cell #{name}: unknown parameters #{unknown.join(', ')}; it takes #{entry[:defaults].keys.join(', ')}"
      end

      sizes = entry[:defaults].merge(overrides)
      cell  = layout.create_cell(name)
      entry[:draw].call(layout, cell, sizes)
      cell
    end
  end

end
