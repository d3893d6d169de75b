# ----------------------------------------------------------------------------
# rules.drc    own check of latch-up and wide-line spacing
# ----------------------------------------------------------------------------
#
# usage: klayout -b -r layout/rules.drc -rd input=GDS [-rd report=FILE]
#                [-rd topcell=NAME] [-rd layers=FILE]
#
# Prints one line a violation and closes with "N violations in CELL". Exits 1
# on a violation and 2 when the check cannot run. Layer numbers are read from
# the kit's layers_def.drc unless -rd layers names another file.
#
# The kit's KLayout deck checks the same rules under the same names (LU.b,
# M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR), but drops all of them
# with --precheck_drc and TM2.bR, a recommended rule there, also with
# --no_recommended. Its LU.b flags an N+ shape only when no part of it comes
# near a tie, and it takes any P+ Activ in PWell as a tie, contacted or not.
# Its spacing checks run shielded and miss the gap between two wide lines.

# Failures
def stop(message)
  $stderr.puts "rules: #{message}"
  exit 2
end

# Rules
latchup_reach = 20.0

spacing_rules = [
  # rule     layer            wider than  run above  space
  ["M1.e",   "metal1_drw",    0.30,       1.0,       0.22],
  ["M1.f",   "metal1_drw",    10.0,       10.0,      0.60],
  ["M2.e",   "metal2_drw",    0.39,       1.0,       0.24],
  ["M2.f",   "metal2_drw",    10.0,       10.0,      0.60],
  ["M3.e",   "metal3_drw",    0.39,       1.0,       0.24],
  ["M3.f",   "metal3_drw",    10.0,       10.0,      0.60],
  ["M4.e",   "metal4_drw",    0.39,       1.0,       0.24],
  ["M4.f",   "metal4_drw",    10.0,       10.0,      0.60],
  ["M5.e",   "metal5_drw",    0.39,       1.0,       0.24],
  ["M5.f",   "metal5_drw",    10.0,       10.0,      0.60],
  ["TM2.bR", "topmetal2_drw", 5.0,        50.0,      5.0]
]

latchup_layers = %w[activ_drw psd_drw nsd_block nwell_drw pwell_block cont_drw]

# Stale report
File.delete($report) if $report && File.file?($report)

# Layer map
map_path = $layers
if !map_path || map_path.empty?
  stop("PDK_ROOT is not set and no -rd layers=FILE is given") unless ENV["PDK_ROOT"]
  map_path = File.join(ENV["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
end
stop("layer map #{map_path} does not exist") unless File.file?(map_path)

needed = (latchup_layers + spacing_rules.map { |rule| rule[1] }).uniq

layer_map = {}
File.readlines(map_path).each do |line|
  next unless line =~ /^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)/
  name, numbers = $1, [$2.to_i, $3.to_i]
  if needed.include?(name) && layer_map.key?(name) && layer_map[name] != numbers
    stop("layer map #{map_path} gives #{name} as #{layer_map[name].join('/')} and #{numbers.join('/')}")
  end
  layer_map[name] = numbers
end

missing = needed.reject { |name| layer_map.key?(name) }
stop("layer map #{map_path} lacks #{missing.join(', ')}") unless missing.empty?

# Layout and top cell
input_path = $input
stop("no layout given, use -rd input=GDS") if !input_path || input_path.empty?
stop("#{input_path}: no such file") unless File.file?(input_path)

# KLayout also reads DXF, CIF and other text formats, so a garbled file could
# be taken as an empty layout. The stream must open as GDS or OASIS.
magic = File.binread(input_path, 13) || ""
gds_header = magic.bytesize >= 4 && magic.unpack("C4") == [0, 6, 0, 2]
unless gds_header || magic.start_with?("%SEMI-OASIS")
  stop("#{input_path}: not a GDS or OASIS stream")
end

layout = RBA::Layout.new
begin
  layout.read(input_path)
rescue => error
  stop("#{input_path}: cannot be read (#{error.message.lines.first.to_s.strip})")
end

if $topcell && !$topcell.empty?
  top = layout.cell($topcell)
  stop("#{input_path}: no cell #{$topcell}") unless top
else
  tops = layout.top_cells
  stop("#{input_path}: no cell") if tops.empty?
  stop("#{input_path}: #{tops.size} top cells, use -rd topcell=NAME") if tops.size > 1
  top = tops.first
end

source(top)
flat
unit = dbu
drawn = ->(name) { input(*layer_map[name]) }
violations = []

# LU.b

# As in the kit, N+ and ties count only in PWell, which is everything outside
# NWell and PWell:block. Activ under nSD:block is no N+.
activ = drawn["activ_drw"]
psd   = drawn["psd_drw"]
outside_pwell = drawn["nwell_drw"] + drawn["pwell_block"]

nplus = activ - psd - drawn["nsd_block"] - outside_pwell
ties  = ((activ & psd) - outside_pwell).overlapping(drawn["cont_drw"])

# The disc is a polygon inscribed in the 20 um circle, so the reach falls
# short by at most 3 nm and a borderline N+ edge is flagged rather than passed.
sides  = 256
radius = latchup_reach / unit
disc = RBA::Polygon.new((0...sides).map do |index|
  angle = 2 * Math::PI * index / sides
  RBA::Point.new((radius * Math.cos(angle)).to_i, (radius * Math.sin(angle)).to_i)
end)

reach = ties.data.merged.minkowski_sum(disc)
(nplus.data - reach).merged.each do |piece|
  center = piece.bbox.center
  violations << ["LU.b", center.x * unit, center.y * unit,
                 format("N+ %.3f um2 beyond %g um of a substrate tie", piece.area * unit * unit, latchup_reach)]
end

# Wide-line spacing

# The wide part of a line has its edges on the line's own metal edges, and in
# the default shielded mode those hide the gap between two wide lines. The
# separation is therefore measured transparent.
spacing_rules.each do |rule, name, width, run, space|
  metal = drawn[name]
  wide = metal.sized(-width / 2).sized(width / 2)
  pairs = metal.sep(wide, space.um, projection_limits(run.um + 1.dbu, nil), transparent).data
  next if pairs.is_empty?

  # A gap between two wide lines is found from both sides, so the pair
  # rectangles are merged into one marker per gap.
  pairs.polygons.merged.each do |marker|
    box = marker.bbox
    nearest = pairs.each.select { |pair| pair.bbox.touches?(box) }.map(&:distance).min
    center = box.center
    violations << [rule, center.x * unit, center.y * unit,
                   format("space %.3f um, %g um needed beside a line wider than %g um", nearest * unit, space, width)]
  end
end

# Report
lines = violations.sort_by { |rule, x, y| [rule, x, y] }.map do |rule, x, y, text|
  format("%-7s at %10.3f %10.3f   %s", rule, x, y, text)
end
count = violations.size
lines << "#{count} #{count == 1 ? 'violation' : 'violations'} in #{top.name}"
puts lines

if $report && !$report.empty?
  begin
    File.write($report, lines.join("\n") + "\n")
  rescue SystemCallError => error
    stop("cannot write #{$report} (#{error.message})")
  end
end

exit(count > 0 ? 1 : 0)
