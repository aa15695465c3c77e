# WORST PATHS OF EACH CORNER
# The flow's own report names only the worst corner, so each corner's worst path of every group
# is written to a report of its own.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $filename w]
close $stream

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set stream [open $filename a]
        puts $stream "\n=========================================================================="
        puts $stream "finish report_checks -path_delay $delay -corner $corner"
        puts $stream "--------------------------------------------------------------------------"
        close $stream
        report_checks -path_delay $delay -corner $corner -digits 3 -format full_clock_expanded >> $filename
    }
}
