# qtrim sign-off timing at one corner

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design qtrim
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report in ps, because net delays here are fractions of a ps and arrivals print with six decimals.
set_cmd_units -time ps
puts "timing: corner $::env(TIMING_CORNER) liberty [file tail $::env(TIMING_LIBERTY)]"

# split a path into launch, cell and net delay
proc path_parts {path_end} {
    set points [get_property $path_end points]
    set first [lindex $points 0]
    set pin [get_property $first pin]
    set launch 0.0
    if {![get_property $pin is_port]} {
        set launch [get_property $first arrival]
    }
    set cell 0.0
    set net 0.0
    set previous [get_property $first arrival]
    set pins [list $pin]
    foreach point [lrange $points 1 end] {
        set pin [get_property $point pin]
        set arrival [get_property $point arrival]
        set step [expr {$arrival - $previous}]
        if {[get_property $pin direction] eq "output" && ![get_property $pin is_port]} {
            set cell [expr {$cell + $step}]
        } else {
            set net [expr {$net + $step}]
        }
        set previous $arrival
        lappend pins $pin
    }
    return [list $pins $launch $cell $net]
}

# worst path to every endpoint, with the derate applied
set paths {}
foreach kind {max min} {
    set ends [find_timing_paths -path_delay $kind -group_path_count 100000 -endpoint_path_count 1]
    puts "timing: $kind endpoints [llength $ends]"
    foreach path_end $ends {
        set endpoint [get_full_name [get_property $path_end endpoint]]
        lassign [path_parts $path_end] pins launch cell net
        lappend paths [list $kind $endpoint [get_property $path_end slack] $pins $launch $cell $net]
    }
}

# the same paths again with no derate
unset_timing_derate
foreach path $paths {
    lassign $path kind endpoint slack pins launch cell net
    set through {}
    foreach pin [lrange $pins 0 end-1] {
        lappend through -through $pin
    }
    set found [find_timing_paths -path_delay $kind {*}$through -to [lindex $pins end]]
    if {[llength $found] != 1} {
        puts "timing: error no underated path to $endpoint"
        exit 1
    }
    lassign [path_parts [lindex $found 0]] same_pins plain_launch plain_cell plain_net
    if {$same_pins ne $pins} {
        puts "timing: error the underated path to $endpoint takes other pins"
        exit 1
    }
    puts [format "path %s %s slack %.4f launch %.4f %.4f cell %.4f %.4f net %.4f %.4f" \
        $kind $endpoint $slack $launch $plain_launch $cell $plain_cell $net $plain_net]
}
puts "timing: done"
