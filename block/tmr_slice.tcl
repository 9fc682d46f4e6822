# tmr_slice place and route

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "tmr_slice.tcl: environment variable $name is not set"
  }
  return $::env($name)
}

proc step {text} {
  puts "tmr_slice: $text"
}

set tech_lef [required TECH_LEF]
set site_lef [required SITE_LEF]
set cell_lefs [required CELL_LEFS]
set netlist [required NETLIST]
set fillers [required FILLERS]
set odb [required BLOCK_ODB]
set def [required BLOCK_DEF]
set drc_report [required BLOCK_DRC_REPORT]
set grid [required BLOCK_GRID]
if {[llength $grid] != 4} {
  error "tmr_slice.tcl: BLOCK_GRID must hold the horizontal pitch, vertical pitch, vertical offset and rail width, not '$grid'"
}
lassign $grid horizontal_pitch vertical_pitch vertical_offset rail_width

set utilization 45
set seed 42
set start [clock seconds]

# read the views
step "reading LEF and netlist"
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
  if {[file normalize $lef] ne [file normalize $site_lef]} {
    read_lef $lef
  }
}
read_verilog $netlist
link_design tmr_slice

# make the rows
# OpenROAD snaps the core's lower edge to a whole row height, so the margin
# above and below the rows is one row. The side margins are whole sites, so
# the cells' pin grid falls on the Metal2 and Metal4 tracks.
step "making the floorplan"
set block [ord::get_db_block]
set site NULL
foreach lib [[ord::get_db] getLibs] {
  if {[$lib findSite dv_site] ne "NULL"} {
    set site [$lib findSite dv_site]
  }
}
if {$site eq "NULL"} {
  error "tmr_slice.tcl: no LEF declares the site dv_site"
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core_area [expr {$area / $utilization * 100.0}]
set rows [expr {max(1, int(ceil(sqrt($core_area) / $row_height)))}]
set sites [expr {int(ceil($core_area / ($rows * $row_height) / $site_width))}]

# a row holds the widest cell with room to spare
set widest 0.0
foreach inst [$block getInsts] {
  set widest [expr {max($widest, [ord::dbu_to_microns [[$inst getMaster] getWidth]])}]
}
set least [expr {int(ceil(1.25 * $widest / $site_width))}]
if {$sites < $least} {
  set sites $least
  set rows [expr {max(1, int(ceil($core_area / ($sites * $site_width) / $row_height)))}]
}
set side [expr {4 * $site_width}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
step "$rows rows of $sites sites for [format %.1f $area] um2 of cells"
initialize_floorplan -site dv_site \
  -die_area [list 0 0 [expr {$core_width + 2 * $side}] [expr {$core_height + 2 * $row_height}]] \
  -core_area [list $side $row_height [expr {$side + $core_width}] [expr {$row_height + $core_height}]]

# make the tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $vertical_offset -x_pitch $vertical_pitch -y_offset 0.0 -y_pitch $horizontal_pitch
}

# place the I/O pins
step "placing I/O pins"
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# build the power grid
step "building the power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch 10.08 -offset 2.4 -spacing 1.44
add_pdn_stripe -grid core -layer Metal5 -width 0.84 -pitch 10.08 -offset 2.52 -spacing 1.68 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# place the cells
step "placing"
global_placement -density [expr {$utilization / 100.0 + 0.1}]
detailed_placement -disallow_one_site_gaps
check_placement -verbose
step "filling with $fillers"
filler_placement $fillers
check_placement -verbose

# check that every filler cell was placed
# The netlist writer counts a filler cell as a used row cell, so a filler
# that finds no gap must stop the flow.
foreach filler $fillers {
  set count 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $filler} {
      incr count
    }
  }
  if {$count == 0} {
    error "tmr_slice.tcl: the filler $filler was placed nowhere"
  }
  step "placed $count of $filler"
}

# route
step "routing"
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -output_drc $drc_report -or_seed $seed

# check the routing
set violations [drt::detailed_route_num_drvs]
if {$violations != 0} {
  error "tmr_slice.tcl: detailed routing left $violations DRC violations, listed in $drc_report"
}
set open {}
foreach net [$block getNets] {
  if {[$net getSigType] eq "SIGNAL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1
      && [$net getWire] eq "NULL"} {
    lappend open [$net getName]
  }
}
if {[llength $open] > 0} {
  error "tmr_slice.tcl: nets without wires: $open"
}

# report and write
set die [$block getDieArea]
set width [ord::dbu_to_microns [expr {[$die xMax] - [$die xMin]}]]
set height [ord::dbu_to_microns [expr {[$die yMax] - [$die yMin]}]]
step "die $width um by $height um, [llength [$block getInsts]] instances with fill, no DRC violation"
write_db $odb
write_def $def
step "wrote $odb and $def in [expr {[clock seconds] - $start}] s"
