# Reads TECH_LEF, ARRAY_LEF and ARRAY from the environment and writes
# place_macro_top.v into the working folder
set margin 10
set name $::env(ARRAY)

# LIBRARY AND TOP
read_lef $::env(TECH_LEF)
read_lef $::env(ARRAY_LEF)
set template [open [file join [file dirname [info script]] place_macro.v]]
set verilog [string map [list array_macro $name] [read $template]]
close $template
set top [open place_macro_top.v w]
puts -nonewline $top $verilog
close $top
read_verilog place_macro_top.v
link_design place_macro_top

set master [[ord::get_db] findMaster $name]
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]

# FLOORPLAN
set die_x [expr {$width + 2 * $margin}]
set die_y [expr {$height + 2 * $margin}]
set inset [expr {$margin / 2}]
initialize_floorplan -site unithd -die_area [list 0 0 $die_x $die_y] \
    -core_area [list $inset $inset [expr {$die_x - $inset}] [expr {$die_y - $inset}]]
# The macro placer puts the pins on the routing tracks, so it needs them
make_tracks

# PLACEMENT
place_macro -macro_name u_array -location [list $margin $margin]
check_placement -verbose

set inst [[ord::get_db_block] findInst u_array]
set box [$inst getBBox]
puts [format "die %.3f BY %.3f um" $die_x $die_y]
puts [format "macro %s size %.3f BY %.3f um" $name $width $height]
puts [format "placed u_array at %.3f %.3f um, %s, %s" \
          [ord::dbu_to_microns [$box xMin]] [ord::dbu_to_microns [$box yMin]] \
          [$inst getOrient] [$inst getPlacementStatus]]
puts [format "placed box %.3f BY %.3f um" \
          [ord::dbu_to_microns [$box getDX]] [ord::dbu_to_microns [$box getDY]]]
