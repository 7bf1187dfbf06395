* ----------------------------------------------------------------------------
* reference_copy.spice    bench-side copy of the vbn unit
* ----------------------------------------------------------------------------

* The extraction renames the devices of tobra_bias, so the reference current
* is read from this copy of the vbn unit, which keeps its name. A buffer holds
* its gate and drain at vbn, so it carries the diode's own current and loads
* nothing. Include it after the blocks, which then keep their mismatch draws.
ecopy   copy    0       vbn     0       1
xmcopy  copy    copy    0       0       sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
