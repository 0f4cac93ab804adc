# routed design at one Liberty corner, with the flow's own extraction and a 5% derate
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Only the tree's dummy loads (clkload*) should be left unannotated.
report_parasitic_annotation -report_unannotated
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
# An unconstrained design reports an infinite slack, which must not pass as a figure.
foreach {side path} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $path]]
    if {abs($slack) > 1e6} { error "no constrained $side path" }
    puts "${side}_slack_ns = [format %.3f $slack]"
}
