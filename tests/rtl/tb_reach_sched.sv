// Unit bench of reach_sched (Icarus): the reach probe's schedule on a walker written here (cd one
// code a word towards the target while cd_req is up). Known answers: the open run's ends from its
// centre and width (an odd and an even run), the order lo, then hi, then home, the four groups in
// order at each end with SLOT words of each window, and ABORT with cd home when the probe's words
// end first.
`timescale 1ns/1ps
module tb_reach_sched;
  import gwafir_pkg::*;          // the reach probe's commands, PR_*
  localparam int SLOT = 40;
  logic       clk = 1'b0, rst_n = 1'b1, clear = 1'b0, probe = 1'b0;
  logic [2:0] tscale = '0;
  logic [4:0] centre = 5'd15, cd = 5'd15;
  logic [5:0] width = 6'd15;
  logic       cd_req;
  logic [4:0] cd_tgt;
  logic [2:0] pcmd;
  logic [1:0] pgrp;
  reach_sched #(.SLOT(SLOT)) dut (.*);

  // the walker, and a record of the schedule: the code at each group's RAIL, the groups in order,
  // the words of each window
  int rail_cd [8], rail_grp [8], cnta [8], cntb [8], nrail, ncmp, nabort, nstart;
  task automatic word();
    #5 clk = 1'b1;
    #1 if (cd_req && cd_tgt > cd) cd = cd + 5'd1;
       else if (cd_req && cd_tgt < cd) cd = cd - 5'd1;
    #4 clk = 1'b0;
    case (pcmd)
      PR_START: nstart++;
      PR_RAIL:  begin if (nrail < 8) begin rail_cd[nrail] = cd; rail_grp[nrail] = pgrp; end nrail++; end
      PR_CNTA:  if (nrail >= 1 && nrail <= 8) cnta[nrail - 1]++;
      PR_CNTB:  if (nrail >= 1 && nrail <= 8) cntb[nrail - 1]++;
      PR_CMP:   ncmp++;
      PR_ABORT: nabort++;
      default: ;
    endcase
  endtask
  task automatic clear_record();
    nrail = 0; ncmp = 0; nabort = 0; nstart = 0;
    for (int k = 0; k < 8; k++) begin rail_cd[k] = -1; rail_grp[k] = -1; cnta[k] = 0; cntb[k] = 0; end
  endtask

  int words, ok_order;
  initial begin
    #1 rst_n = 1'b0; #1 rst_n = 1'b1;
    // an odd run: centre 15, width 15 -> codes 8..22
    clear_record();
    probe = 1'b1;
    words = 0;
    while (words < 12000 && !(nrail == 8 && ncmp == 8 && cd == 15 && !cd_req)) begin word(); words++; end
    ok_order = 1;
    for (int k = 0; k < 8; k++)
      if (rail_cd[k] != (k < 4 ? 8 : 22) || rail_grp[k] != k % 4 || cnta[k] != SLOT || cntb[k] != SLOT) ok_order = 0;
    if (ok_order && nstart == 1 && nabort == 0 && cd == 15)
      $display("ok sched_odd_run (8 then 22, groups 0..3 at each, %0d words a window, home 15 after %0d words)", SLOT, words);
    else $display("FAIL sched_odd_run: ends %0d %0d, groups %0d %0d %0d %0d, windows %0d/%0d, start %0d abort %0d, cd %0d",
                  rail_cd[0], rail_cd[4], rail_grp[0], rail_grp[1], rail_grp[2], rail_grp[3], cnta[0], cntb[0],
                  nstart, nabort, cd);
    probe = 1'b0; repeat (4) word();

    // an even run: centre 11 (its lower middle), width 12 -> codes 6..17
    centre = 5'd11; width = 6'd12; cd = 5'd11;
    clear_record();
    probe = 1'b1;
    words = 0;
    while (words < 12000 && !(nrail == 8 && ncmp == 8 && cd == 11 && !cd_req)) begin word(); words++; end
    if (rail_cd[0] == 6 && rail_cd[4] == 17 && cd == 11) $display("ok sched_even_run (6 then 17, home 11)");
    else $display("FAIL sched_even_run: ends %0d and %0d, cd %0d (6, 17, 11 expected)", rail_cd[0], rail_cd[4], cd);
    probe = 1'b0; repeat (4) word();

    // the probe's words end inside the third group at the first end: ABORT once, cd walks home
    centre = 5'd15; width = 6'd15; cd = 5'd15;
    clear_record();
    probe = 1'b1;
    words = 0;
    while (nrail < 3 && words < 12000) begin word(); words++; end   // a schedule that stalls fails below
    repeat (10) word();
    probe = 1'b0;
    repeat (40) word();
    if (nabort == 1 && ncmp == 2 && cd == 15 && !cd_req) $display("ok sched_abort (ABORT once, home 15)");
    else $display("FAIL sched_abort: abort %0d, cmp %0d, cd %0d, req %0d (1, 2, 15, 0 expected)", nabort, ncmp, cd, cd_req);

    // clear (RESET, manual) idles the schedule: the next probe starts afresh
    clear_record();
    probe = 1'b1;
    words = 0;
    while (nrail < 1 && words < 12000) begin word(); words++; end
    clear = 1'b1; word(); clear = 1'b0; probe = 1'b0; repeat (4) word();
    clear_record(); cd = 5'd15;
    probe = 1'b1; repeat (40) word();
    if (nstart == 1 && nrail == 1 && rail_cd[0] == 8) $display("ok sched_clear (starts again after clear)");
    else $display("FAIL sched_clear: start %0d rail %0d at cd %0d (1, 1, 8 expected)", nstart, nrail, rail_cd[0]);
    $finish;
  end
endmodule
