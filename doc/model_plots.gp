# ==============================================================================
#  model_plots.gp    datasheet plots from the model records
# ==============================================================================

if (!exists("records")) records = "build/model_records"
if (!exists("corner"))  corner  = "tt"
if (!exists("plots"))   plots   = "doc"
if (!exists("netlist")) netlist = "extracted core"

set terminal pngcairo size 720,420 font "sans,10" noenhanced
set grid
set key top right

# ------------------------------------------------------------------------------
#  Output spectrum at -6 dBFS
# ------------------------------------------------------------------------------
set output plots."/model_spectrum.png"
set title "Model output spectrum, -6 dBFS at 3076 Hz, ".corner.", ".netlist.", 65536-point Hann FFT"
set logscale x
set xrange [50:1.6e6]
set yrange [-160:0]
set xlabel "Frequency (Hz)"
set ylabel "Level (dBFS)"
set arrow 1 from 10e3, -160 to 10e3, 0 nohead dashtype 2
plot records."/spectrum_minus6.txt" using 1:2 with lines linewidth 1 notitle

if (exists("spectrum_only")) exit

# ------------------------------------------------------------------------------
#  SNDR against input amplitude
# ------------------------------------------------------------------------------
set output plots."/model_sndr.png"
set title "Model SNDR in 10 kHz against input amplitude, tone at 3076 Hz, ".corner.", ".netlist
unset logscale x
unset arrow 1
set xrange [-80:0]
set yrange [0:100]
set xlabel "Input amplitude (dBFS)"
set ylabel "SNDR (dB)"
plot records."/sndr_amplitude.txt" using 1:2 with linespoints pointtype 7 pointsize 0.6 notitle
