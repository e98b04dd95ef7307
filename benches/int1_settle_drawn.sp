* int1_settle_drawn  first integrator settling on the drawn core
* ----------------------------------------------------------------------------

* int1 comes from the sign-off netlist, extracted from the layout. The other
* cells of the bench are their schematics.
.include ../build/schematic/int1_bench.spice
.include ../spice/adder.spice
.include ../spice/wire_loads.spice
.include stimulus.spice
.include int1_load.spice

* ---------------------------------------------------------------- parameters
.param period      = 312.5n
.param clock_delay = 20n

* The tolerances of int1_settle.sp (design note 2.7)
.option klu reltol=1e-4 abstol=1e-10 vntol=1e-7 chgtol=1e-15

.include int1_settle_body.spice

.end
