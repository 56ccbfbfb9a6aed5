#------------------------------------------------------------------------------
# timing.tcl  slack of the routed calibration logic at both corners
#------------------------------------------------------------------------------

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# committed constraints with the derate, on extracted wiring
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/7_timing.rpt
file delete $report
tee -file $report {report_worst_slack -max -digits 4}
tee -file $report -append {report_worst_slack -min -digits 4}

# worst paths, for reading
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        tee -quiet -file $::env(REPORTS_DIR)/7_timing_paths.rpt -append \
            "report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 3"
    }
}
