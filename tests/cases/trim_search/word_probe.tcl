# ==============================================================================
#  word_probe.tcl    runs the trim bench's search step in a scratch folder
# ==============================================================================

set root   [file normalize [file join [file dirname [info script]] .. .. ..]]
set bench  [file join $root benches trim_search.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    word_probe_[pid]]

# The step writes search.txt and the model's bit files into its working
# folder
file mkdir $folder
cd $folder
set status [catch {exec [info nameofexecutable] $bench word {*}$argv} output]
set kept [file exists search.txt]
set bit_files [llength [glob -nocomplain -directory model *.bits]]
cd $root
file delete -force $folder

if {$status} {
    puts stderr $output
    exit 1
}
puts "word = $output"
puts "search_kept = $kept"
puts "bit_files = $bit_files"
