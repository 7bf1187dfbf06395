* ----------------------------------------------------------------------------
* reference_copy.spice    bench-side copy of the vbn unit
* ----------------------------------------------------------------------------

* The extraction renames the devices of tobra_bias, so the reference current
* is read from this copy of the vbn unit, which keeps its name. A buffer holds
* its gate and drain at vbn, so it carries the diode's own current and loads
* nothing. Include it after the blocks, which then keep their mismatch draws.
ecopy   copy    0       vbn     0       1
xmcopy  copy    copy    0       0       sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+       ad=4.64 as=4.64 pd=32.58 ps=32.58
