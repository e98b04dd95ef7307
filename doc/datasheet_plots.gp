# ==============================================================================
#  datasheet_plots.gp    wake-up and trim plots of the datasheet
# ==============================================================================

if (!exists("wake")) wake = "build/plots/wake_waves.dat"
if (!exists("trim")) trim = "build/plots/trim_offsets.txt"

set terminal pngcairo size 720,480 font "sans,10" noenhanced
set grid

# ------------------------------------------------------------------------------
#  Wake-up
# ------------------------------------------------------------------------------
# Columns of wake_waves.dat: time, EN, DVALID, V1P, V1N, V2P, V2N
set output "doc/wake.png"
set multiplot layout 2,1 title "Wake-up on transistors, tt, extracted first integrator, zero input"
set lmargin 10
set xrange [0:20]
unset xlabel
set ylabel "V"
set yrange [-0.1:2.0]
set key top left horizontal
plot wake using ($1*1e6):2 with lines linewidth 2 title "EN", \
     wake using ($1*1e6):3 with lines linewidth 2 title "DVALID"
set xlabel "Time (us)"
set autoscale y
plot wake using ($1*1e6):($4-$5) with lines title "v1 (V1P - V1N)", \
     wake using ($1*1e6):($6-$7) with lines title "v2 (V2P - V2N)"
unset multiplot

# ------------------------------------------------------------------------------
#  Offset against trim code
# ------------------------------------------------------------------------------
# Columns of the trim sweep: sign, magnitude, input-referred offset (mV)
set output "doc/trim.png"
set title "Input-referred offset against trim code, tt, extracted first integrator, no mismatch"
set xrange [-32:32]
set autoscale y
set xlabel "Trim code (TRIM[5] the sign, TRIM[4:0] the magnitude)"
set ylabel "Offset (mV)"
unset key
plot trim using ($1 == 1 ? -$2 : $2):3 every ::1 smooth unique with lines notitle, \
     trim using ($1 == 1 ? -$2 : $2):3 every ::1 with points pointtype 7 pointsize 0.5 notitle
