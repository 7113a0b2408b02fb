# ----------------------------------------------------------------------
# datasheet_plots.gp  datasheet curves as PNGs
# ----------------------------------------------------------------------
#
# gnuplot -e "folder='doc/data'" scripts/datasheet_plots.gp
# reads the files of scripts/datasheet_data.tcl and writes three PNGs to doc/

if (!exists("folder")) folder = "doc/data"
if (!exists("output")) output = "doc"

frequency_data = folder . "/frequency_code.dat"
sweep_data = folder . "/sweep_error.dat"
lock_data = folder . "/lock_amplitude.dat"

# header lines, which name the runs
header(file, name) = system(sprintf("sed -n 's/^# %s: //p' '%s'", name, file))
frequency_run = header(frequency_data, "Run")
sweep_run = header(sweep_data, "Run")
lock_run = header(lock_data, "Run")
lock_run_peaks = header(lock_data, "Run peaks")
amplitude_run = header(lock_data, "Amplitude run")
amplitude_peaks = header(lock_data, "Amplitude run peaks")
if (strlen(frequency_run) == 0) { exit error "no Run line in " . frequency_data }
if (strlen(sweep_run) == 0) { exit error "no Run line in " . sweep_data }
if (strlen(lock_run) == 0 || strlen(lock_run_peaks) == 0) { exit error "no Run or Run peaks line in " . lock_data }
if (strlen(amplitude_run) == 0 || strlen(amplitude_peaks) == 0) { exit error "no Amplitude run lines in " . lock_data }

# corners
color(corner) = corner eq "tt" ? "#000000" : corner eq "ss" ? "#1f5fbf" : "#d62728"
shift(corner) = corner eq "tt" ? -3 : corner eq "ss" ? 0 : 3
marker(corner) = corner eq "tt" ? 7 : corner eq "ss" ? 5 : 9
is(column, text) = strcol(column) eq text

set terminal pngcairo size 640,400 font ",9" noenhanced
set datafile missing "-"
set grid lc rgb "#d0d0d0"
set key box opaque samplen 2 spacing 1.1

# ----------------------------------------------------------------------
# Frequency against code
# ----------------------------------------------------------------------

set output output . "/frequency_code.png"
set title sprintf("Free-running frequency against code\nextracted core, %s", frequency_run)
set xlabel "code"
set ylabel "free-running frequency (MHz)"
set xrange [-0.5:31.5]
set xtics 4
set yrange [760:1100]
set key top right
plot for [corner in "tt ss ff"] frequency_data using 2:(is(1, corner) ? $3 : NaN) \
         with lines lw 1.5 lc rgb color(corner) title corner . ", fitted table", \
     for [corner in "tt ss ff"] frequency_data using 2:(is(1, corner) && is(5, "fit") ? $4 : NaN) \
         with points pt 7 ps 0.8 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] frequency_data using 2:(is(1, corner) && is(5, "check") ? $4 : NaN) \
         with points pt 6 ps 1.2 lw 1.5 lc rgb color(corner) notitle, \
     keyentry with points pt 7 ps 0.8 lc rgb "#000000" title "measured, fit code", \
     keyentry with points pt 6 ps 1.2 lw 1.5 lc rgb "#000000" title "measured, check code", \
     902 with lines dt 2 lc rgb "#707070" title "band, 902 and 928 MHz", \
     928 with lines dt 2 lc rgb "#707070" notitle

# ----------------------------------------------------------------------
# Error at the calibrated code
# ----------------------------------------------------------------------

set output output . "/sweep_error.png"
set title sprintf("Free-running error at the calibrated code, every 500 kHz channel\nmodel, code tables of %s", sweep_run)
set xlabel "channel (MHz)"
set ylabel "f_free(code) / f_channel - 1 (%)"
set xrange [901.5:928.5]
set xtics 2
set yrange [-1.2:1.2]
set ytics 0.4
set key top right horizontal
stats sweep_data using (is(5, "failed") ? 1 : 0) name "failures" nooutput
plot for [corner in "tt ss ff"] sweep_data using 2:(is(1, corner) ? $4 : NaN) \
         with points pt marker(corner) ps 0.7 lc rgb color(corner) title corner, \
     sweep_data using 2:(is(5, "failed") ? $4 : NaN) with points pt 2 ps 1.5 lw 2 lc rgb "#ff7f0e" \
         title (failures_sum > 0 ? "failed" : ""), \
     0 with lines lc rgb "#707070" notitle

# ----------------------------------------------------------------------
# Holding range against carrier peak
# ----------------------------------------------------------------------

# A ladder that slipped at its first step gives the step below it, which
# was never held, so the point is drawn open with an arrow down. A
# ladder that held every step is drawn open with an arrow up.
stats lock_data using (is(8, "ceiling") ? 1 : 0) name "ceilings" nooutput
stats lock_data using (is(8, "floor") ? 1 : 0) name "floors" nooutput

set output output . "/lock_amplitude.png"
set title "Edge of the holding range against carrier peak\nextracted core at the code for 915 MHz"
set xlabel "carrier peak (mV), corners drawn 3 mV apart and lockrange 10 mV to the right"
set ylabel "edge from the centre (%)"
set xrange [80:220]
set xtics 20
set yrange [0:9]
set ytics 1
set key bottom right vertical
set label 1 sprintf("%s mV: %s\n%s mV: %s", lock_run_peaks, lock_run, amplitude_peaks, amplitude_run) \
    at graph 0.02, graph 0.94 left front font ",8"
model(corner) = is(1, corner) && is(2, "model")
lockrange(corner, side) = is(1, corner) && is(2, "lockrange") && is(3, side)
plot for [corner in "tt ss ff"] lock_data using ($4 + shift(corner)):(model(corner) ? $7 : NaN) \
         with lines lw 1.5 lc rgb color(corner) title corner . ", model testbench, above", \
     for [corner in "tt ss ff"] lock_data using ($4 + shift(corner)):(model(corner) && is(8, "edge") ? $7 : NaN) \
         with points pt 7 ps 0.9 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] lock_data using ($4 + shift(corner)):(model(corner) && !is(8, "edge") ? $7 : NaN) \
         with points pt 6 ps 1.1 lw 1.5 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] lock_data using ($4 + shift(corner)):(is(1, corner) && is(8, "ceiling") ? $7 : NaN):(0):(-0.7) \
         with vectors head filled size graph 0.012,25 lw 1.5 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] lock_data using ($4 + shift(corner)):(is(1, corner) && is(8, "floor") ? $7 : NaN):(0):(0.7) \
         with vectors head filled size graph 0.012,25 lw 1.5 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] lock_data using ($4 + 10 + shift(corner)):(lockrange(corner, "above") ? $7 : NaN) \
         with points pt 4 ps 1.1 lw 1.5 lc rgb color(corner) notitle, \
     for [corner in "tt ss ff"] lock_data using ($4 + 10 + shift(corner)):(lockrange(corner, "below") ? $7 : NaN) \
         with points pt 8 ps 1.1 lw 1.5 lc rgb color(corner) notitle, \
     keyentry with points pt 4 ps 1.1 lw 1.5 lc rgb "#000000" title "lockrange testbench, above", \
     keyentry with points pt 8 ps 1.1 lw 1.5 lc rgb "#000000" title "lockrange testbench, below", \
     keyentry with points pt 6 ps 1.1 lw 1.5 lc rgb "#000000" \
         title (ceilings_sum > 0 ? "at most (slipped at the first step)" : ""), \
     keyentry with points pt 6 ps 1.1 lw 1.5 lc rgb "#000000" \
         title (floors_sum > 0 ? "at least (held every step)" : "")
