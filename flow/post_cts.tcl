# The core ports count from the mean arrival of clk_core, which exists only
# once the tree is built, so the SDC is read again before timing repair.
# SDC_FILE is unset in this step, so its path comes in NORVANE_SDC.
set ::clock_tree_built 1
source $::env(NORVANE_SDC)

# The mean clock arrival in the top's session is that of its own few
# registers, while in the flat timing that judges the layout it is that of
# every register, nearly all of them a lane tree deeper inside the lanes. The
# top's session would therefore delay every die input into a lane by about a
# lane tree. The lane's own flow repairs those inputs against its own mean
# arrival, and the flat timing checks them, so the top leaves their hold alone.
#
# The lane's own budget leaves the top 400 ps from its reset_n port to each
# lane's pin (flow/lane/lane.sdc). The lane's model checks that pin against
# the lane's clocks, which credits it with about 75 ps of the lane's clock
# trees that the bound on the raw reset does not give. The flow left a slow
# wire to the far lanes on that credit, so the pins are held to 300 ps here.
if {$::env(DESIGN_NAME) eq "norvane_top"} {
    set_false_path -hold -from [get_ports {tx_data[*] far_request[*]}]

    set lane_resets {}
    foreach inst [get_cells *] {
        if {[get_property $inst ref_name] ne "lane"} continue
        lappend lane_resets [get_pins -of_objects $inst -filter "direction == input && name == reset_n"]
    }
    if {[llength $lane_resets] != 16} {
        error "post_cts.tcl: found [llength $lane_resets] lane reset_n pins, not 16"
    }
    set_max_delay 300 -ignore_clock_latency -from [get_ports reset_n] -to $lane_resets
}

# The delay buffers that the top still needs on its bus can outnumber the
# resizer's default allowance of a fifth of the top's few instances.
repair_timing_helper -max_buffer_percent 100
detailed_placement
