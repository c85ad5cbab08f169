# The kit's rule difftap.11 as sky130A.lydrc's FEOL section writes it: a p+ tap stands 0.13 um
# or more from n-well. signoff's KLayout deck (sky130A_mr.drc) does not hold this rule.
#   klayout -b -rd input=BLOCK.gds -rd report=BLOCK.lyrdb -r tests/difftap11.drc
# Prints each violation's edge pair (um) and their count; fails when there is one or more, or
# when the GDS holds no tap or no n-well (a wrong layer map would judge nothing).
raise "difftap11.drc: give -rd input=GDS" unless $input && File.file?($input)
raise "difftap11.drc: give -rd report=FILE" unless $report
source($input)
report("difftap.11", $report)
deep
threads(1)
tap = polygons(65, 44)
psdm = polygons(94, 20)
nwell = polygons(64, 20)
uhvi = polygons(75, 20)
bad = tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian)
bad.output("difftap.11", "difftap.11 : min. p+tap spacing to nwell : 0.13um")
dbu = source.layout.dbu
bad.data.each { |ep| puts "difftap.11: #{ep.to_dtype(dbu)} um" }
n = bad.data.count
puts "difftap.11: #{n} in #{File.basename($input)} (#{tap.data.count} tap, #{nwell.data.count} n-well polygons)"
raise "difftap.11: no tap or no n-well read from #{$input}" if tap.data.count == 0 || nwell.data.count == 0
raise "difftap.11: #{n} violation(s) in #{$input}" if n > 0
