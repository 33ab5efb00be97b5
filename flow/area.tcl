# ---------------------------------------------------------------------------
# area.tcl      placed area and logic cell count
# ---------------------------------------------------------------------------

read_db $::env(STA_ODB)

# Taps, fillers and decaps are left out of the count
set cells 0
set area  0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [$master isFiller]} {
        continue
    }
    if {[string match "*decap*" [$master getName]] || [string match "*fill*" [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}
puts [format "logic cells %d" $cells]
puts [format "logic area %.2f" $area]
report_design_area
