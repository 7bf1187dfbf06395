# ----------------------------------------------------------------------------
# pins.tcl    sequencer signal pins on met3 at one side edge
# ----------------------------------------------------------------------------

# Every signal pin sits on the right edge, which faces the macro's routing
# channel beside the core. Each y lies on a met3 track (0.34 + 0.68 k), and
# the outputs toward the analog blocks are kept apart from clk.
set die_width 60.0
set pin_size  {1.00 0.30}

foreach {port y} {
    clk      8.50
    en       14.62
    light    20.74
    ready    26.86
    bias_en  32.98
    pre      39.10
    out_en   45.22
    light_en 51.34
} {
    place_pin -pin_name $port -layer met3 -location [list $die_width $y] \
              -pin_size $pin_size -force_to_die_boundary
}
