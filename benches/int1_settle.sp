* int1_settle  first integrator settling and summing-node dip
* ----------------------------------------------------------------------------

.include ../spice/adder.spice
.include ../spice/wire_loads.spice
.include stimulus.spice
.include int1_load.spice

* ---------------------------------------------------------------- parameters
.param period      = 312.5n
.param clock_delay = 20n

* reltol, vntol and chgtol are tightened tenfold from their defaults, at
* which the settling error read half its converged value. abstol is raised
* instead, because at ss_cold its default held Newton on picoampere currents
* for five times the CPU. Design note 2.7 gives the runs.
.option klu reltol=1e-4 abstol=1e-10 vntol=1e-7 chgtol=1e-15

.include int1_settle_body.spice

.end
