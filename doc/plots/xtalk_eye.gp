# xtalk_eye.gp: the victim lane's summing-node eyes at the worst neighbour skew, from the model:
# neighbours quiet, switching with the FEXT taps at 0, switching with the trained taps. The data
# file is what
#   build/model/gwafir_model train --params P --codes-out F --eyes RUN/xtalk_eye.dat
# writes (the `model` bench writes it in its run folder): three data sets (index 0, 1, 2), one
# block a bit, columns time about the eye's centre (ps) and the summing node (mV, differential).
#   gnuplot -e "datafile='RUN/xtalk_eye.dat'; runname='model, tt'; outfile='doc/xtalk_eye_tt.png'" doc/plots/xtalk_eye.gp
if (!exists("datafile")) {
    print "xtalk_eye.gp: set datafile (gnuplot -e \"datafile='.../xtalk_eye.dat'\")"
    exit status 1
}
if (!exists("outfile")) outfile = "doc/xtalk_eye_tt.png"
if (!exists("runname")) runname = "model"
# one vertical scale for the three, from the data
stats datafile index 0:2 using 2 nooutput
ylo = 10 * floor(STATS_min / 10) - 10
yhi = 10 * ceil(STATS_max / 10) + 10
set terminal pngcairo size 960,340 font ",10"
set output outfile
set multiplot layout 1,3 title sprintf("victim's eye at the worst skew, 127 PRBS7 bits (%s)", runname) noenhanced
set grid
unset key
set xlabel "ps about the eye's centre"
set ylabel "mV"
set xrange [-500:500]
set yrange [ylo:yhi]
set title "neighbours quiet"
plot datafile index 0 using 1:2 with lines lc rgb "#1f4e9a"
set title "switching, FEXT taps 0"
plot datafile index 1 using 1:2 with lines lc rgb "#9a1f1f"
set title "switching, trained FEXT taps"
plot datafile index 2 using 1:2 with lines lc rgb "#1f7a3a"
unset multiplot
