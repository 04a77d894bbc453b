# training.gp: the victim lane's (lane 7) codes against the words from reset, as the model trained
# them around the Verilated gwafir_ctrl at the worst neighbour skew. The data file is the trace that
#   build/model/gwafir_model train --params P --codes-out F --trace RUN/training.dat
# writes (the `model` bench writes it in its run folder): columns word c p fl fr ld cd t vr es state.
#   gnuplot -e "datafile='RUN/training.dat'; runname='model, tt'; outfile='doc/training_tt.png'" doc/plots/training.gp
if (!exists("datafile")) {
    print "training.gp: set datafile (gnuplot -e \"datafile='.../training.dat'\")"
    exit status 1
}
if (!exists("outfile")) outfile = "doc/training_tt.png"
if (!exists("runname")) runname = "model"
set terminal pngcairo size 720,560 font ",10"
set output outfile
set multiplot layout 2,1 title sprintf("training of lane 7 (%s)", runname) noenhanced
set grid
set key outside right
set xlabel "125 MHz words from reset (thousands)"
set ylabel "tap code"
set yrange [-16:16]
plot datafile using ($1/1e3):2 with steps lw 2 title "c", \
     ''       using ($1/1e3):3 with steps lw 2 title "p", \
     ''       using ($1/1e3):4 with steps title "fl", \
     ''       using ($1/1e3):5 with steps title "fr"
set ylabel "code"
set yrange [-1:32]
plot datafile using ($1/1e3):7 with steps lw 2 title "cd", \
     ''       using ($1/1e3):8 with steps title "t", \
     ''       using ($1/1e3):9 with steps title "vr", \
     ''       using ($1/1e3):6 with steps title "ld", \
     ''       using ($1/1e3):($11*2) with steps dt 2 title "state x2"
unset multiplot
