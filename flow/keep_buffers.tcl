# ----------------------------------------------------------------------------
# keep_buffers.tcl    control buffers kept as the RTL places them
# ----------------------------------------------------------------------------

# Each control output must be driven by its own kit buf_2 and nothing else.
# The buffer and the port's net are marked dont_touch before the first
# repair, so no step resizes, removes or buffers past them.
set block [ord::get_db_block]
foreach port {bias_en pre out_en light_en ready} {
    set bterm [$block findBTerm $port]
    if {$bterm eq "NULL"} {
        utl::error FLW 1 "no port $port"
    }
    set net     [$bterm getNet]
    set drivers {}
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers [$iterm getInst]
        }
    }
    if {[llength $drivers] != 1} {
        utl::error FLW 2 "port $port has [llength $drivers] drivers"
    }
    set buffer [lindex $drivers 0]
    set master [[$buffer getMaster] getName]
    if {$master ne "sky130_fd_sc_hd__buf_2"} {
        utl::error FLW 3 "port $port is driven by $master, not sky130_fd_sc_hd__buf_2"
    }
    $buffer setDoNotTouch 1
    $net setDoNotTouch 1
    puts "kept [$buffer getName] ($master) on $port"
}
