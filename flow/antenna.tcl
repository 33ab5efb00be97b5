# ---------------------------------------------------------------------------
# antenna.tcl      antenna check of the routed decimator
# ---------------------------------------------------------------------------

read_db $::env(STA_ODB)
check_antennas
