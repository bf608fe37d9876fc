read_db $::env(CHOPSEQ_ODB)
read_liberty $::env(CHOPSEQ_LIBERTY)

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# every cell but the fillers, as report_design_area counts them
set area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set core [$block getCoreArea]

set antennas [check_antennas -report_file $::env(CHOPSEQ_REPORTS)/antenna.rpt]

puts "design_area_um2 = [format %.1f [expr {double($area) / $micron / $micron}]]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
puts "flip_flops = [llength [all_registers -cells]]"
puts "antenna_violations = $antennas"
