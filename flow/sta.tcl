set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(ENCODER_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib

set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
read_spef $results/6_final.spef

check_setup -verbose

# one line each, read by run.sh
foreach corner {slow fast} {
    foreach {check flag} {setup -max hold -min} {
        report_checks -path_delay [string range $flag 1 end] -corner $corner -digits 3 -fields {slew cap}
        puts "slack $corner $check [format %.4f [sta::worst_slack $flag -corner $corner]]"
    }
}
