// Unit bench of the clock search (Icarus): cd_window on hand-made masks (a run touching code 0,
// one touching 31, two runs in both orders, equal runs, runs that would join only by wrapping,
// no failure at all, nothing passing), and dsearch's sweep on a 4-lane bundle: cd never moves
// more than one code a word, the window of the locked lanes, a dead lane left out and flagged; the
// load search; the FEXT trim search (ft: the least tail count over the lanes counted, in both
// orders, a tie to the lower ft, an unlocked lane left out, ft moving one code a word).
`timescale 1ns/1ps
module tb_search;
  logic clk = 1'b0, rst_n = 1'b1;
  always #5 clk = ~clk;

  // ---- cd_window
  logic        start = 1'b0, busy, done, no_eye, keep = 1'b0;
  logic [31:0] mask = '0;
  logic [4:0]  cur = '0;
  logic [4:0]  centre;
  logic [5:0]  width;
  cd_window u_w (.clk(clk), .rst_n(rst_n), .start(start), .mask(mask), .keep(keep), .cur(cur), .busy(busy), .done(done),
                 .centre(centre), .width(width), .no_eye(no_eye));

  function automatic logic [31:0] run(input int a, input int b);   // codes a..b pass
    logic [31:0] m;
    m = '0;
    for (int k = a; k <= b; k++) m[k] = 1'b1;
    return m;
  endfunction

  task automatic win(input string name, input logic [31:0] m, input int e_centre,
                     input int e_width, input bit e_no_eye);
    @(negedge clk) begin mask = m; start = 1'b1; end
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    if (no_eye == e_no_eye && (e_no_eye || (centre == e_centre && width == e_width)))
      $display("ok %s (centre %0d, width %0d, no_eye %0d)", name, centre, width, no_eye);
    else
      $display("FAIL %s: centre %0d width %0d no_eye %0d (expected %0d %0d %0d)", name, centre,
               width, no_eye, e_centre, e_width, e_no_eye);
  endtask

  // FINAL's re-centre: keep the run that holds cur unless another is wider by two codes or more
  task automatic wink(input string name, input logic [31:0] m, input int c, input int e_centre,
                      input int e_width);
    keep = 1'b1; cur = 5'(c);
    win(name, m, e_centre, e_width, 1'b0);
    keep = 1'b0; cur = '0;
  endtask

  // ---- dsearch, 4 lanes
  localparam int NL = 4;
  logic [NL-1:0]   bad;
  logic [NL*4-1:0] miss;
  logic            sweep_start = 1'b0, sweep_keep = 1'b0, ld_start = 1'b0, manual = 1'b0, ld_load = 1'b0;
  logic [4:0]      cd_man = 5'd16, cd;
  logic [NL*4-1:0] ld;
  logic            sweep_done, s_no_eye, ld_done, ld_adapt;
  logic [NL-1:0]   excl;
  logic [4:0]      wc;
  logic [5:0]      ww;
  logic signed [2:0] t_off;
  logic [1:0]      ft_man = 2'd2, ft;
  logic            ft_start = 1'b0, ft_done, ft_adapt;
  logic [NL-1:0]   locked = '1;
  dsearch #(.NL(NL)) u_s (.clk(clk), .rst_n(rst_n), .tscale(3'd0), .bad(bad), .miss(miss),
    .sweep_start(sweep_start), .sweep_keep(sweep_keep), .ld_start(ld_start), .manual(manual), .cd_man(cd_man),
    .cd_req(1'b0), .cd_req_tgt(5'd0),
    .ld_load(ld_load), .ld_in('0), .cd(cd), .ld(ld), .sweep_done(sweep_done), .no_eye(s_no_eye),
    .excl(excl), .win_centre(wc), .win_width(ww), .ld_done(ld_done), .ld_adapt(ld_adapt),
    .ft_man(ft_man), .ft_start(ft_start), .locked(locked), .ft(ft), .ft_done(ft_done),
    .ft_adapt(ft_adapt), .t_off(t_off));

  // lanes' eyes over cd (pass codes lo..hi); lane 3 dead unless alive3
  int lo [NL] = '{6, 9, 4, 0};
  int hi [NL] = '{24, 21, 20, 31};
  bit alive3 = 1'b0;
  bit two_eyes = 1'b0;     // every lane: the eye twice, cd 4..13 and 18..27 (the range spans 2 UI)
  always @*
    for (int i = 0; i < NL; i++)
      if (two_eyes) bad[i] = !((int'(cd) >= 4 && int'(cd) <= 13) || (int'(cd) >= 18 && int'(cd) <= 27));
      else bad[i] = (i == 3) ? !alive3 : !(int'(cd) >= lo[i] && int'(cd) <= hi[i]);

  // FEXT trim search's tail counts: lane i counts ftc[i][ft] a word while the threshold is moved
  bit ft_mode = 1'b0;
  int ftc [NL][4];
  // load search's tail counts
  bit ld_mode = 1'b0;
  function automatic int absd(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction
  always @* begin
    int l1, l2;
    miss = '0;
    if (ft_mode && t_off != 0)
      for (int i = 0; i < NL; i++) miss[4*i +: 4] = 4'(ftc[i][ft]);
    if (ld_mode && t_off != 0) begin
      miss[3:0]   = 4'(absd(int'(ld[3:0]), 5) > 8 ? 8 : absd(int'(ld[3:0]), 5));
      l1 = int'(ld[7:4]);
      miss[7:4]   = 4'((l1 >= 9 && l1 <= 12) ? 0 : (l1 < 9 ? 9 - l1 : l1 - 12));
      l2 = int'(ld[11:8]);
      miss[11:8]  = 4'((l2 == 2 || l2 == 13) ? 0 : 3);
      miss[15:12] = 4'(15 - int'(ld[15:12]) > 8 ? 8 : 15 - int'(ld[15:12]));
    end
  end

  // ft monitor: the largest change between words
  logic [1:0] ft_prev;
  int ft_max_step = 0;
  always @(posedge clk) begin
    int d;
    d = int'(ft) - int'(ft_prev);
    if (d < 0) d = -d;
    if (rst_n && d > ft_max_step) ft_max_step = d;
    ft_prev <= ft;
  end
  task automatic ft_search(input string name, input int e_ft);
    int seen_adapt;
    ft_max_step = 0; seen_adapt = 0;
    @(negedge clk) ft_start = 1'b1;
    @(negedge clk) ft_start = 1'b0;
    while (!ft_done) begin @(negedge clk); if (ft_adapt) seen_adapt++; end
    @(negedge clk);
    if (int'(ft) == e_ft && ft_max_step <= 1 && seen_adapt == 4 * 6144 && t_off == 3'sd0 && !ft_adapt)
      $display("ok %s (ft %0d, largest step %0d)", name, ft, ft_max_step);
    else $display("FAIL %s: ft %0d (%0d expected), largest step %0d, %0d adapt words (%0d), t_off %0d",
                  name, ft, e_ft, ft_max_step, seen_adapt, 4 * 6144, t_off);
  endtask

  // cd monitor: the largest change between words
  logic [4:0] cd_prev;
  int max_step = 0, steps = 0;
  always @(posedge clk) begin
    int d;
    d = int'(cd) - int'(cd_prev);
    if (d < 0) d = -d;
    if (rst_n && d > max_step) max_step = d;
    if (d != 0) steps++;
    cd_prev <= cd;
  end

  task automatic sweep(input string name, input int e_centre, input bit e_no_eye,
                       input logic [NL-1:0] e_excl);
    max_step = 0;
    @(negedge clk) sweep_start = 1'b1;
    @(negedge clk) sweep_start = 1'b0;
    wait (sweep_done);
    @(negedge clk);
    if (s_no_eye == e_no_eye && excl == e_excl && (e_no_eye || cd == e_centre) && max_step <= 1)
      $display("ok %s (cd %0d, excl %b, largest step %0d)", name, cd, excl, max_step);
    else
      $display("FAIL %s: cd %0d no_eye %0d excl %b largest step %0d (expected %0d %0d %b, <= 1)",
               name, cd, s_no_eye, excl, max_step, e_centre, e_no_eye, e_excl);
  endtask

  initial begin
    cd_prev = 5'd16;
    ft_prev = 2'd2;
    #1 rst_n = 1'b0; #1 rst_n = 1'b1;
    win("run_at_code_0",   run(0, 9),                      4, 10, 1'b0);
    win("run_at_code_31",  run(22, 31),                   26, 10, 1'b0);
    win("wider_run_second", run(2, 5) | run(12, 20),       16,  9, 1'b0);
    win("wider_run_first",  run(2, 10) | run(20, 23),       6,  9, 1'b0);
    win("equal_runs_lower", run(2, 5) | run(10, 13),        3,  4, 1'b0);
    win("no_wrap",          run(0, 3) | run(27, 31),       29,  5, 1'b0);
    win("no_wrap_equal",    run(0, 3) | run(28, 31),        1,  4, 1'b0);
    win("one_code",         run(17, 17),                  17,  1, 1'b0);
    win("no_failure",       32'hffff_ffff,                  0,  0, 1'b1);
    win("nothing_passes",   32'h0000_0000,                  0,  0, 1'b1);
    // keep (FINAL's re-centre), the ss_hot case: equal runs 6..17 and 19..30, cd at 25 keeps the
    // upper, at 10 the lower; wider by one keeps, by two or more moves, in both orders; cd on a
    // closed code, or keep off: the widest (lower on a tie)
    wink("keep_equal_upper",  run(6, 17) | run(19, 30), 25, 24, 12);
    wink("keep_equal_lower",  run(6, 17) | run(19, 30), 10, 11, 12);
    wink("keep_one_wider",    run(5, 17) | run(19, 30), 25, 24, 12);
    wink("keep_one_wider_up", run(6, 17) | run(19, 31), 10, 11, 12);
    wink("keep_two_wider",    run(4, 17) | run(19, 30), 25, 10, 14);
    wink("keep_two_wider_up", run(7, 16) | run(19, 30), 10, 24, 12);
    wink("keep_on_closed",    run(6, 17) | run(20, 30), 19, 11, 12);
    win("keep_off_equal",     run(6, 17) | run(19, 30),     11, 12, 1'b0);
    wink("keep_holds_edge",   run(6, 17) | run(19, 30), 30, 24, 12);

    // lanes 0..2 pass 6..24, 9..21 and 4..20: AND 9..20, centre 14; lane 3 dead: left out
    sweep("sweep_dead_lane_out", 14, 1'b0, 4'b1000);
    // every lane alive, lane 3 passing everywhere: same window, nothing left out
    alive3 = 1'b1;
    sweep("sweep_all_lanes", 14, 1'b0, 4'b0000);
    // lanes 0 and 1 disjoint: no eye, cd back to mid-range
    lo[1] = 25; hi[1] = 31;
    sweep("sweep_disjoint_no_eye", 16, 1'b1, 4'b0000);
    // manual: a write far away is walked one code a word
    max_step = 0; steps = 0;
    @(negedge clk) begin manual = 1'b1; cd_man = 5'd0; end
    repeat (40) @(negedge clk);
    if (cd == 0 && max_step <= 1 && steps == 16) $display("ok manual_cd_walks (16 steps of one code)");
    else $display("FAIL manual_cd_walks: cd %0d, largest step %0d, %0d steps", cd, max_step, steps);
    manual = 1'b0;
    // the eye twice (4..13, 18..27): the first sweep's rule takes the lower (centre 8); FINAL's
    // (sweep_keep) from cd 22 keeps the upper eye (centre 22), from cd 8 the lower
    two_eyes = 1'b1;
    sweep("sweep_two_eyes_lower", 8, 1'b0, 4'b0000);
    @(negedge clk) begin manual = 1'b1; cd_man = 5'd22; end
    repeat (20) @(negedge clk);
    manual = 1'b0;
    sweep_keep = 1'b1;
    sweep("sweep_keep_upper_eye", 22, 1'b0, 4'b0000);
    @(negedge clk) begin manual = 1'b1; cd_man = 5'd8; end
    repeat (20) @(negedge clk);
    manual = 1'b0;
    sweep("sweep_keep_lower_eye", 8, 1'b0, 4'b0000);
    sweep_keep = 1'b0; two_eyes = 1'b0;

    // load search: each lane's tail count a word is |ld - its best code| (lane 1: flat 9..12,
    // lane 2: two equal single minima, lane 3: the minimum at the last code)
    ld_mode = 1'b1;
    @(negedge clk) ld_start = 1'b1;
    @(negedge clk) ld_start = 1'b0;
    wait (ld_done);
    @(negedge clk); @(negedge clk);
    if (ld == {4'd15, 4'd2, 4'd10, 4'd5} && t_off == 3'd0 && !ld_adapt)
      $display("ok load_search (lanes 5, 10, 2, 15)");
    else $display("FAIL load_search: ld %h (f2a5 expected), t_off %0d", ld, t_off);
    ld_mode = 1'b0;

    // FEXT trim search: the ft of the least tail count summed over the locked lanes kept in the
    // last sweep; lane 3 unlocked, its counts (least at ft 0) left out
    ft_mode = 1'b1;
    if (ft == 2'd2) $display("ok ft_reset (2)");
    else $display("FAIL ft_reset: ft %0d (2 expected)", ft);
    locked = 4'b0111;
    ftc = '{'{3, 1, 2, 3}, '{2, 0, 1, 2}, '{4, 2, 2, 4}, '{0, 8, 8, 8}};   // sums 9 3 5 9: ft 1
    ft_search("ft_search_least_1", 1);
    ftc = '{'{3, 2, 1, 0}, '{2, 2, 0, 1}, '{4, 2, 2, 2}, '{0, 8, 8, 8}};   // sums 9 6 3 3: ft 2 (tie 2, 3)
    ft_search("ft_search_tie_lower", 2);
    ftc = '{'{3, 2, 1, 0}, '{2, 2, 1, 0}, '{4, 2, 2, 2}, '{0, 8, 8, 8}};   // sums 9 6 4 2: ft 3
    ft_search("ft_search_least_3", 3);
    locked = 4'b1111;                                                      // lane 3 counted: ft 0
    ftc = '{'{1, 1, 1, 1}, '{1, 1, 1, 1}, '{1, 1, 1, 1}, '{0, 8, 8, 8}};
    ft_search("ft_search_counts_locked", 0);
    ft_mode = 1'b0;
    // manual: ft walks to its manual code one code a word
    ft_max_step = 0;
    @(negedge clk) begin manual = 1'b1; ft_man = 2'd3; end
    repeat (6) @(negedge clk);
    if (ft == 2'd3 && ft_max_step <= 1) $display("ok manual_ft_walks");
    else $display("FAIL manual_ft_walks: ft %0d, largest step %0d", ft, ft_max_step);
    manual = 1'b0;
    $finish;
  end
endmodule
