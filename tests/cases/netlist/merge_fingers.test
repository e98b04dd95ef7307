# Fingers A-B of width 1 merge with the turned one into three, the wider
# device stays alone, the two dummies merge, and the other elements are
# kept, sorted and named again
close [file tempfile output_path]
run merge scripts/merge_fingers.tcl fingers.spice $output_path
equal {$merge(fingers)} 6
equal {$merge(devices)} 3

set channel [open $output_path r]
set text [read $channel]
close $channel
file delete $output_path
equal [regexp {XM1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 as=0.3 pd=2 ps=3 w=1 l=0.15 mult=3 m=3} $text] 1
equal [regexp {XM2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 as=0.4 pd=2 ps=4 w=2 l=0.15 mult=1 m=1} $text] 1
equal [regexp {XM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0 as=3 pd=0 ps=5 w=1 l=0.15 mult=2 m=2} $text] 1
equal [regexp {XC2 A B sky130_fd_pr__cap_mim_m3_1 l=2 w=2} $text] 1
equal [regexp {C1 A G 1.5e-15} $text] 1
equal [regexp {X[0-5] } $text] 0

fails {already merged \(mult\)} scripts/merge_fingers.tcl merged.spice $output_path
fails {cannot read}             scripts/merge_fingers.tcl missing.spice $output_path
fails {usage}                   scripts/merge_fingers.tcl fingers.spice
