# ONE CORNER
foreach name {DECIMATOR_ODB DECIMATOR_LIB DECIMATOR_RULES DECIMATOR_SDC DECIMATOR_SPEF CORNER_NAME} {
    set $name $::env($name)
}
read_liberty $DECIMATOR_LIB
read_db $DECIMATOR_ODB

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $DECIMATOR_RULES
write_spef $DECIMATOR_SPEF

# CONSTRAINTS
# The SPEF is read after the SDC, because a load set later is timed wrongly until it is read again.
set ::clock_tree_built 1
read_sdc $DECIMATOR_SDC
read_spef $DECIMATOR_SPEF

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# An unconstrained design reports an infinite slack, so a figure beyond a period is refused.
foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -$side]
    if {abs($slack) > 20.0} {
        error "no $check path at the $CORNER_NAME corner (slack $slack)"
    }
    puts "${check}_slack_${CORNER_NAME}_ns = [format %.3f $slack]"
}
