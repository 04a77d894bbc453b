# The controller's SystemVerilog in compile order, one file a line, relative to rtl/: the package
# first, as the modules import it. Every tool reads this list: rtl/Makefile (lint, synthesis),
# model/Makefile (Verilator), benches/reset.sh and tests/rtl/run.sh (Icarus, Verilator).
gwafir_pkg.sv
gwafir_ctrl.sv
lane_ctrl.sv
demux8to16.sv
prbs7_gen.sv
prbs7_chk.sv
sslms.sv
cd_window.sv
dsearch.sv
seq.sv
regs.sv
reach_probe.sv
reach_sched.sv
