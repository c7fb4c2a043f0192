# Power and cell area of the routed esparl_ctrl at the typical corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)

# Clocks at their rates in lock: REFCLK at 50 MHz, DIVCLK at 100 MHz. The SDC's DIVCLK bound
# is the fastest rate of the band search, not its running rate.
create_clock -name refclk -period 20.0 [get_ports refclk]
create_clock -name divclk -period 10.0 [get_ports divclk]
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "corner $::env(CORNER_NAME) liberty [file rootname [file tail $::env(CORNER_LIB)]]"
report_power -digits 6

# cell area without taps, fill and decaps
set block [ord::get_db_block]
set dbu [[[$block getDb] getTech] getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [$master isFiller]} {
        continue
    }
    if {[regexp {__(decap|fill|tapvpwrvgnd)} [$master getName]]} {
        continue
    }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    incr cells
}
puts [format "logic cells %d" $cells]
puts [format "logic area %.3f um2" $area]
report_design_area
