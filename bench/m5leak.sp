* m5leak.sp
* ----------------------------------------------------------------------------
* m5leak.sp    off current of the output PMOS and its header
* ----------------------------------------------------------------------------

.param width = 768
.param length = 1.2
.param fingers = 32

vdd     vdd     0       {vdd}

* M5 alone, gate and source at vdd, drain at vss
vdrain  drain   0       0
xm5     drain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={width} l={length} nf={fingers}
+       ad={floor((fingers+1)/2)*width/fingers*0.29} as={floor((fingers+2)/2)*width/fingers*0.29}
+       pd={2*floor((fingers+1)/2)*(width/fingers+0.29)} ps={2*floor((fingers+2)/2)*(width/fingers+0.29)}

* M5 under its header, both gates at vdd, as in power-down
vstack  drain2  0       0
xmh     hsrc vdd vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.25 nf=20
+       ad=72.5 as=79.75 pd=505.8 ps=556.38
xm5s    drain2 vdd hsrc vdd sky130_fd_pr__pfet_01v8_lvt w={width} l={length} nf={fingers}
+       ad={floor((fingers+1)/2)*width/fingers*0.29} as={floor((fingers+2)/2)*width/fingers*0.29}
+       pd={2*floor((fingers+1)/2)*(width/fingers+0.29)} ps={2*floor((fingers+2)/2)*(width/fingers+0.29)}

.control
op
let m5_off_ua = abs(i(vdrain))*1e6
let stack_off_ua = abs(i(vstack))*1e6
echo "m5_off_ua = $&m5_off_ua"
echo "stack_off_ua = $&stack_off_ua"
.endc

.end
