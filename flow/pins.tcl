# ----------------------------------------------------------------------------
# pins.tcl    sequencer signal pins on met3 at the side edges
# ----------------------------------------------------------------------------

# Controls leave on the right edge toward the analog blocks, and the macro's
# own signals on the left edge. Each y lies on a met3 track (0.34 + 0.68 k).
set die_width 60.0
set pin_size  {1.00 0.30}

foreach {port y} {bias_en 15.30  pre 24.82  out_en 34.34  light_en 43.86} {
    place_pin -pin_name $port -layer met3 -location [list $die_width $y] \
              -pin_size $pin_size -force_to_die_boundary
}

foreach {port y} {clk 15.30  en 24.82  light 34.34  ready 43.86} {
    place_pin -pin_name $port -layer met3 -location [list 0.0 $y] \
              -pin_size $pin_size -force_to_die_boundary
}
