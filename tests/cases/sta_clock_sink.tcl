# ==========================================================================
#  sta_clock_sink.tcl -- OpenSTA facts on the fd_or8 clock pin
# ==========================================================================
# Every line printed starts with "fact", so the caller can treat any other
# line as a message of OpenSTA.

# inputs from the environment
foreach name {IVDO_KIT_LIBERTY IVDO_LIBERTY IVDO_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}

# design
read_liberty $env(IVDO_KIT_LIBERTY)
read_liberty $env(IVDO_LIBERTY)
read_verilog $env(IVDO_NETLIST)
link_design sta_flop_cell_flop

# propagated 4 ns clock
create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [all_clocks]

# clock typing

# get_property is_clock only reads the Liberty clock attribute of the pin,
# so it stays 0 on X even where the clock runs through the cell. The clock
# network that OpenSTA builds is read with sta::is_clock and the clocks
# property instead.
foreach name {dut/CLK dut/X launch/CLK capture/CLK} {
    set pin [get_pins $name]
    set clocks {}
    foreach clock [get_property $pin clocks] {
        lappend clocks [get_name $clock]
    }
    puts [list fact pin $name \
        is_clock          [get_property $pin is_clock] \
        is_register_clock [get_property $pin is_register_clock] \
        clock_network     [expr {[sta::is_clock $pin] ? 1 : 0}] \
        clocks            [lsort $clocks]]
}

# register clock pins
set clock_pins {}
foreach pin [all_registers -clock_pins] {
    lappend clock_pins [get_full_name $pin]
}
puts [list fact register_clock_pins [lsort $clock_pins]]

# paths through X, one for each delay and CLK edge
foreach delay {min max} {
    set ends [find_timing_paths -through [get_pins dut/X] -path_delay $delay]
    puts [list fact through $delay [llength $ends]]

    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_from [get_pins dut/CLK] \
            -through [get_pins dut/X] -to [get_pins capture/D] -path_delay $delay]
        foreach end $ends {
            set last [lindex [get_property $end points] end]
            puts [list fact path $delay $edge \
                start   [get_full_name [get_property $end startpoint]] \
                end     [get_full_name [get_property $end endpoint]] \
                clock   [get_name [get_property $end startpoint_clock]] \
                arrival [get_property $last arrival] \
                slack   [get_property $end slack]]
        }
    }
}
