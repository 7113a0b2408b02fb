# ----------------------------------------------------------------------
# wakeup_plot.gp  waveforms of a wake-up run as a PNG
# ----------------------------------------------------------------------
#
# gnuplot -e "folder='RUN_FOLDER'" scripts/wakeup_plot.gp
# reads RUN_FOLDER/wakeup.txt and writes doc/wakeup_tt_915.png

if (!exists("folder")) folder = "."
if (!exists("output")) output = "doc/wakeup_tt_915.png"
data = folder . "/wakeup.txt"

set terminal pngcairo size 900,700 font ",10" noenhanced
set output output
set multiplot layout 3,1 title "saulock wake-up, tt, 1.8 V, 27 C, 915 MHz carrier (extracted core)"
set lmargin 10
set xrange [0:1.8]
set grid

# tank
set ylabel "tank (V)"
unset xlabel
plot data every 4 using ($1*1e6):10 with lines lw 0.5 lc rgb "#1f77b4" title "ind_p - ind_n", \
     data every 4 using ($1*1e6):($12/2) with lines lw 1 lc rgb "#d62728" title "window (scaled)"

# supply current
set ylabel "supply (mA)"
plot data every 4 using ($1*1e6):(-$8*1e3) with lines lw 0.5 lc rgb "#2ca02c" notitle

# clock against carrier near the end
set ylabel "V"
set xlabel "time (us)"
set xrange [1.780:1.800]
plot data using ($1*1e6):2 with lines lw 1 lc rgb "#1f77b4" title "clk_out", \
     data using ($1*1e6):($4*5+0.9) with lines lw 1 lc rgb "#ff7f0e" title "carrier x5, offset"
unset multiplot
