# encoding: utf-8
# ---------------------------------------------------------------------------
# cell.rb
# Registry of cell generators and their parameters
# ---------------------------------------------------------------------------

module Whittle

  module Cells
    @generators = {}

    # A whole-number parameter, such as a finger count, with its range
    Count = Struct.new(:default, :range)

    def self.count(default, range)
      Count.new(default, range)
    end

    # Register a generator. A plain default is a width in nm, given in um
    # when the cell is built for the study. A default made by Cells.count
    # is a count, given as a whole number within its range.
    def self.define(name, defaults = {}, &draw)
      @generators[name] = { defaults: defaults, draw: draw }
    end

    def self.known
      @generators.keys
    end

    # Draw the generator's cell under its own name or under cell_name.
    # Overrides are the texts given on the command line.
    def self.build(layout, name, overrides = {}, cell_name = name)
      entry = @generators[name]
      raise "unknown cell #{name}: its source does not define it" if entry.nil?

      unknown = overrides.keys - entry[:defaults].keys
      unless unknown.empty?
        raise "cell #{name}: unknown parameters #{unknown.join(', ')}; it takes #{entry[:defaults].keys.join(', ')}"
      end

      sizes = entry[:defaults].to_h do |key, default|
        given = overrides[key]
        if default.is_a?(Count)
          [key, given.nil? ? default.default : whole(key, given, default.range)]
        else
          [key, given.nil? ? default : nanometres(key, given)]
        end
      end

      cell = layout.create_cell(cell_name)
      entry[:draw].call(layout, cell, sizes)
      cell
    end

    # -------------------------------------------------------------------------
    # Parameter values
    # -------------------------------------------------------------------------

    def self.nanometres(key, text)
      unless text.to_s =~ /\A\d+(\.\d+)?\z/
        raise "parameter '#{key}=#{text}' is not NAME=WIDTH_UM"
      end
      (text.to_f * 1000).round
    end

    def self.whole(key, text, range)
      value = text.to_s =~ /\A\d+\z/ ? text.to_i : nil
      unless value && range.cover?(value)
        raise "parameter '#{key}=#{text}' is not a count from #{range.min} to #{range.max}"
      end
      value
    end
  end

end
