* int1_settle_drawn  first integrator settling on the drawn core
* ----------------------------------------------------------------------------

* int1 comes from the sign-off netlist, extracted from the layout. The other
* cells of the bench are their schematics, and the stimulus and measures are
* those of int1_settle.sp.
.include ../build/schematic/int1_bench.spice
.include int1_settle.sp

.end
