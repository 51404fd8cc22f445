# encoding: utf-8
# ---------------------------------------------------------------------------
# build.rb
# Draws one cell and writes its GDS
# ---------------------------------------------------------------------------

require "fileutils"

here = File.dirname(File.expand_path(__FILE__))
%w[row devices wiring pins stages cell].each { |part| require File.join(here, part) }

def fail_build(message)
  $stderr.puts "layout: error: #{message}"
  exit 1
end

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

generator = defined?($cell) ? $cell.to_s : ""
name      = defined?($name) && !$name.to_s.empty? ? $name.to_s : generator
out       = defined?($out) ? $out.to_s : "build/gds"
source    = defined?($source) ? $source.to_s : "cells"
kit       = defined?($kit) ? $kit.to_s : "ihp-sg13g2"
fail_build("no cell given (-rd cell=NAME)") if generator.empty?

fail_build("cell name '#{name}' is not a GDS cell name") unless name =~ /\A[A-Za-z_][A-Za-z0-9_]*\z/

# A cell drawn under another name must not replace a library cell's GDS,
# so this check comes before the old GDS is removed
if name != generator && File.exist?(File.join(source, name, "#{name}.rb"))
  fail_build("cell name #{name} is a library cell of its own; draw #{generator} under another name")
end

# Values stay text here, because the generator declares which parameters
# are widths and which are counts
overrides = {}
if defined?($params) && !$params.to_s.empty?
  $params.to_s.split(",").each do |pair|
    key, value = pair.split("=", 2)
    fail_build("parameter '#{pair}' is not NAME=VALUE") if value.nil? || key.strip.empty?
    overrides[key.strip.to_sym] = value
  end
end

# A failed build must not leave an older GDS behind as if it were good
target = File.join(out, "#{name}.gds")
File.delete(target) if File.exist?(target)

# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

pdk_root = ENV["PDK_ROOT"].to_s
fail_build("PDK_ROOT is not set") if pdk_root.empty?
fail_build("PDK_ROOT #{pdk_root} is not a folder") unless File.directory?(pdk_root)
kit_tech = File.join(pdk_root, kit, "libs.tech", "klayout")
fail_build("kit #{kit} has no KLayout set-up under #{pdk_root}") unless File.directory?(kit_tech)
if RBA::Library.library_by_name(Whittle::Devices::LIBRARY).nil?
  fail_build("PCell library #{Whittle::Devices::LIBRARY} is not loaded; set KLAYOUT_PATH to #{kit_tech}")
end

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

path = File.join(source, generator, "#{generator}.rb")
fail_build("unknown cell #{generator}: no #{path}") unless File.exist?(path)

layout = RBA::Layout.new
layout.dbu = 0.001
layout.technology_name = "sg13g2"

begin
  load path
  cell = Whittle::Cells.build(layout, generator, overrides, name)
rescue StandardError => error
  fail_build(error.message)
end

[Whittle::Layers::ACTIV, Whittle::Layers::GATPOLY, Whittle::Layers::METAL1].each do |spec|
  if cell.bbox_per_layer(layout.layer(*spec)).empty?
    fail_build("cell #{name} has nothing on layer #{spec.join('/')}")
  end
end

# ---------------------------------------------------------------------------
# Pin access
# ---------------------------------------------------------------------------

begin
  problems = Whittle::Pins.check(layout, cell)
rescue StandardError => error
  fail_build("pin check of #{name} stopped: #{error.message}")
end
fail_build("cell #{name}: #{problems.join('; ')}") unless problems.empty?

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

FileUtils.mkdir_p(out)
partial = "#{target}.partial"
options = RBA::SaveLayoutOptions.new
options.format = "GDS2"
options.write_context_info = false
layout.write(partial, options)
File.rename(partial, target)
puts "layout: wrote #{target}"
