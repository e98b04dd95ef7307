# ==============================================================================
#  extract.tcl    flat capacitance extraction of the drawn first integrator
# ==============================================================================

crashbackups stop
drc off
set out [file normalize build/layout]

gds read $out/int1.gds
load int1
cellname rename int1 int1_drawn
flatten int1
load int1
select top cell
cd $out

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o int1_extracted.spice
quit -noprompt
