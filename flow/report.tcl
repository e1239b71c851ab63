define_corners slow fast typical
foreach {corner libraries} [list slow $::env(SLOW_LIB) fast $::env(FAST_LIB) typical $::env(TYPICAL_LIB)] {
    foreach library $libraries {
        read_liberty -corner $corner $library
    }
}
read_db $::env(FINAL_ODB)

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)

# worst path of each group at each corner
set report [open $::env(SLACK_REPORT) w]
close $report
foreach corner {slow fast} {
    foreach side {max min} {
        set report [open $::env(SLACK_REPORT) a]
        puts $report "== corner $corner $side"
        close $report
        report_checks -corner $corner -path_delay $side -digits 4 -format full_clock_expanded >> $::env(SLACK_REPORT)
    }
}

# power
# an estimate: tt_025C_1v80, the timer's default input activity of 0.1, clk_logic at 100 MHz
report_power -corner typical > $::env(POWER_REPORT)
