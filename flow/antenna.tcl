# ============================================================================
# antenna.tcl    Antenna repair of the receive logic after global routing
# ============================================================================
# Repair with diodes only, and with a margin on the ratios: the detailed
# router does not keep the global router's layer jumps, and each violation
# it finds costs a second routing pass.
repair_antennas -diode_only -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
