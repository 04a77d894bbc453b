// seq: the training sequencer of the bundle (architecture sect. 4). Each step has a time-out in
// clk125 words; the sum of them, about 231,000 words, stays inside the 262,144 allowed.
//   RESET       T_RESET words: codes at their start values (c = C_INIT, p = fl = fr = 0,
//               t = t_init, vr = vr_init, ld = LD_INIT, es = 0); the checkers acquire.
//   CLK_SWEEP   dsearch sweeps cd over 32 codes x 256 words and centres it; no eye -> FAIL.
//   LEVEL       c, dLev (t) and vr, with p: es alternates every ES_HALF words between the '1' test
//               (c, p and the mean of c that moves t) and the '0' test (vr), the first ES_BLANK
//               words of each half skipped while the error bits of the other test drain from the
//               demux. p adapts here too (at ld's mid-range code): with the post-cursor left in,
//               the '1' level splits by +/- h1 into levels a gap apart, the SS-LMS median wanders
//               across that gap and dLev, a ladder step of up to 1.9 cursor codes, cycles (DR21).
//               Ends, at the end of a '0' half, once LEVEL_MIN words have passed and every lane in
//               the window has t and vr at rest and neither pinned at a rail; at T_LEVEL it goes
//               on if no lane in the window is pinned (medians wander a code where the levels
//               leave gaps), else FAIL with time-out: the level or the offset is out of range.
//               In LOAD_SEARCH, once the blank has drained LEVEL's last steps, vr takes its mean
//               over the last mean window (vr_fix).
//   LOAD_SEARCH dsearch tries ld = 0..15 (16 x 6,144 words), c and p adapting in its windows.
//   FEXT        first the FEXT trim search (dsearch: ft = 0..3, the loops adapting at each, then
//               the '1' level's tails counted; T_FTS words at most, else FAIL with time-out), then
//               c, p, fl, fr adapt for T_FEXT words at the sampling phase the sweep chose and the
//               ft the search kept; dLev keeps following c, so that c stays in its band as p and
//               the FEXT taps move it.
//   FINAL       a second sweep on the trained codes re-centres cd (8,192 words) within the run of
//               open codes that holds the first sweep's cd, unless another run is wider by two
//               codes or more (sweep_keep; rtl/cd_window.sv), then c, p, fl, fr
//               and dLev adapt T_FINAL words at that final phase; then, every loop frozen, the
//               reach probe (T_PROBE words; rtl/reach_sched.sv walks cd to both ends of the open
//               run the sweep kept and back, rtl/reach_probe.sv counts each FEXT tap at its rail
//               and at code 0 at each end), and fext_reach is taken at its end.
//               FWIN + FWIN_END words before FINAL's end, fwin starts the lanes' final mean
//               window: at the probe's first word c and p take their means over it
//               (rtl/sslms.sv; with steps shortened by tscale to less than the window, no fwin).
//               The FEXT taps stay held (f_hold) for T_RELOCK words after the sweep: its walks
//               take the lanes through closed phases and their checkers re-lock a few words after
//               it, and a tap whose aggressor is unlocked and not held is zeroed (DR8), which
//               would throw away the FEXT step's training (a dead lane's taps are 0 throughout).
//   CHECK       codes frozen: T_CHECK consecutive words with no lane in the window unlocked or in
//               error; then DONE, or FAIL if a lane is unlocked; not within T_CHECK + CHECK_SLACK
//               -> time-out.
//   DONE, FAIL  rest there until a restart; FAIL keeps its cause (timeout, no_eye, unlocked).
// tscale divides every step's words by 2^tscale (not the sweeps' dwell), for tests only.
// hold keeps the sequencer in RESET; manual freezes it, every loop stopped, while the register
// block drives the codes.
module seq #(
  parameter int NL          = 16,
  parameter int T_RESET     = 64,
  parameter int T_SWEEP     = 32 * 256 + 128,   // the sweep and its walks
  parameter int T_LEVEL     = 32768,
  parameter int LEVEL_MIN   = 4096,
  parameter int T_LOAD      = 16 * 6144 + 64,
  parameter int T_FTS       = 4 * (6144 + 4 * 512 + 8) + 64,  // the FEXT trim search and its walks
  parameter int T_FEXT      = 16384,
  parameter int T_FINAL     = 16384,
  parameter int T_PROBE     = 9216,           // the reach probe's schedule, 8,870 words (reach_sched)
  parameter int T_CHECK     = 4096,
  parameter int CHECK_SLACK = 64,
  parameter int ES_HALF     = 32,
  parameter int ES_BLANK    = 8,
  parameter int T_RELOCK    = 64,             // FEXT taps held this long after FINAL's sweep
  parameter int C_INIT      = 13,
  parameter int FWIN        = 4096,           // FINAL's mean window (sslms FMEAN_LOG2), words
  parameter int FWIN_END    = 16              // words between the window's end and FINAL's end
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          restart,      // one cycle
  input  logic          hold,
  input  logic          manual,
  input  logic [2:0]    tscale,
  input  logic [NL-1:0] locked,
  input  logic [NL-1:0] bad,
  input  logic [NL-1:0] t_rest,
  input  logic [NL-1:0] vr_rest,
  input  logic [NL-1:0] pinned,       // a lane's t or vr loop held at a rail
  input  logic          reach,        // the bundle's count of biased FEXT taps (gwafir_ctrl)
  input  logic          sweep_done,
  input  logic          sweep_no_eye,
  input  logic [NL-1:0] excl,
  input  logic          ld_done,
  input  logic          ld_adapt,
  input  logic          ft_done,
  input  logic          ft_adapt,
  output logic          sweep_start,
  output logic          sweep_keep,   // with sweep_start: FINAL's re-centre keeps the eye it is in
  output logic          ld_start,
  output logic          ft_start,
  output logic          load,         // lanes take their start codes
  output logic [4:0]    c_init,
  output logic          en_c, en_p, en_f, en_t, en_vr,
  output logic          f_hold,       // FEXT taps frozen through a sweep
  output logic          probe,        // the reach probe's words (loops frozen)
  output logic          fwin,         // one word: FINAL's mean window starts (c, p)
  output logic          vr_fix,       // one word at LEVEL's end: vr takes its window mean
  output logic          es,
  output logic          clr,          // clears the lanes' error counters (CHECK)
  output logic [3:0]    state,
  output logic          done,
  output logic          fail,
  output logic          timeout,
  output logic          no_eye,
  output logic          fext_reach,
  output logic [NL-1:0] unlocked
);
  typedef enum logic [3:0] {RESET = 4'd0, CLK_SWEEP = 4'd1, LEVEL = 4'd2, LOAD_SEARCH = 4'd3,
                            FEXT = 4'd4, FINAL = 4'd5, CHECK = 4'd6, DONE = 4'd7,
                            FAIL = 4'd8} st_t;
  st_t         st_q;
  logic [16:0] cnt_q;               // words in this step
  logic [16:0] ok_q;                // CHECK: consecutive clean words
  logic [1:0]  sub_q;               // FINAL: 0 sweeping, 1 adapting, 2 the reach probe
  logic        es_q;
  logic [5:0]  ph_q;                // words into this es half
  logic        swst_q, ldst_q, ftst_q, clr_q, vfix_q;
  logic        fsub_q;              // FEXT: 0 the trim search, 1 adapting at the kept ft
  logic        to_q, ne_q, fr_q;
  logic [NL-1:0] unl_q;
  logic        done_q, fail_q;     // the state's flags, a word after it, from registers

  function automatic logic [16:0] sc(input logic [16:0] n, input logic [2:0] s);
    logic [16:0] v;
    v = n >> s;
    return (v < 17'd16) ? 17'd16 : v;
  endfunction

  // each step's last word (and CHECK's), from tscale, in registers: no shifter in the counting
  logic [16:0] t_reset, t_level, level_min, t_fext, t_final, t_probe, t_check, t_check_to;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t_reset <= 17'(T_RESET - 1); t_level <= 17'(T_LEVEL - 1); level_min <= 17'(LEVEL_MIN);
      t_fext <= 17'(T_FEXT - 1); t_final <= 17'(T_FINAL - 1); t_probe <= 17'(T_PROBE - 1);
      t_check <= 17'(T_CHECK - 1);
      t_check_to <= 17'(T_CHECK + CHECK_SLACK - 1);
    end else begin
      t_reset    <= sc(17'(T_RESET), tscale) - 17'd1;
      t_level    <= sc(17'(T_LEVEL), tscale) - 17'd1;
      level_min  <= sc(17'(LEVEL_MIN), tscale);
      t_fext     <= sc(17'(T_FEXT), tscale) - 17'd1;
      t_final    <= sc(17'(T_FINAL), tscale) - 17'd1;
      t_probe    <= sc(17'(T_PROBE), tscale) - 17'd1;
      t_check    <= sc(17'(T_CHECK), tscale) - 17'd1;
      t_check_to <= sc(17'(T_CHECK), tscale) + 17'(CHECK_SLACK) - 17'd1;
    end

  logic settled, clean, blank, half_end;
  assign settled  = &((t_rest & vr_rest & ~pinned) | excl);
  assign clean    = ~|(bad & ~excl);
  assign blank    = (cnt_q < 17'(ES_BLANK));
  assign half_end = (ph_q == 6'(ES_HALF - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q <= RESET; cnt_q <= '0; ok_q <= '0; sub_q <= 2'd0; es_q <= 1'b0; ph_q <= '0;
      swst_q <= 1'b0; ldst_q <= 1'b0; ftst_q <= 1'b0; fsub_q <= 1'b0; clr_q <= 1'b0; vfix_q <= 1'b0;
      to_q <= 1'b0; ne_q <= 1'b0; fr_q <= 1'b0; unl_q <= '1;
      done_q <= 1'b0; fail_q <= 1'b0;
    end else if (restart) begin
      st_q <= RESET; cnt_q <= '0; ok_q <= '0; sub_q <= 2'd0; es_q <= 1'b0; ph_q <= '0;
      swst_q <= 1'b0; ldst_q <= 1'b0; ftst_q <= 1'b0; fsub_q <= 1'b0; clr_q <= 1'b0; vfix_q <= 1'b0;
      to_q <= 1'b0; ne_q <= 1'b0; fr_q <= 1'b0; unl_q <= '1;
      done_q <= 1'b0; fail_q <= 1'b0;
    end else if (!manual) begin
      done_q <= (st_q == DONE);
      fail_q <= (st_q == FAIL);
      swst_q <= 1'b0;
      ldst_q <= 1'b0;
      ftst_q <= 1'b0;
      clr_q  <= 1'b0;
      vfix_q <= 1'b0;
      if (st_q != FAIL) unl_q <= ~locked;      // FAIL keeps the lanes that caused it
      cnt_q <= cnt_q + 17'd1;
      case (st_q)
        RESET: begin
          es_q <= 1'b0;
          if (hold) cnt_q <= '0;
          else if (cnt_q >= t_reset) begin
            st_q <= CLK_SWEEP; cnt_q <= '0; swst_q <= 1'b1;
          end
        end
        CLK_SWEEP: begin
          if (sweep_done) begin
            cnt_q <= '0; ph_q <= '0; es_q <= 1'b0;
            if (sweep_no_eye) begin ne_q <= 1'b1; st_q <= FAIL; end
            else st_q <= LEVEL;
          end else if (cnt_q >= 17'(T_SWEEP)) begin
            to_q <= 1'b1; st_q <= FAIL;
          end
        end
        LEVEL: begin
          ph_q <= half_end ? '0 : ph_q + 6'd1;
          if (half_end) es_q <= ~es_q;
          if (half_end && es_q && settled && cnt_q >= level_min) begin
            st_q <= LOAD_SEARCH; cnt_q <= '0; es_q <= 1'b0;
          end else if (cnt_q >= t_level) begin
            // out of time: wandering loops go on to the load search; a pinned one cannot train
            cnt_q <= '0; es_q <= 1'b0;
            if (|(pinned & ~excl)) begin to_q <= 1'b1; st_q <= FAIL; end
            else st_q <= LOAD_SEARCH;
          end
        end
        LOAD_SEARCH: begin
          // after the blank the '0' test's last steps have drained: vr takes its window mean
          if (cnt_q == 17'(ES_BLANK)) begin ldst_q <= 1'b1; vfix_q <= 1'b1; end
          if (ld_done) begin
            st_q <= FEXT; cnt_q <= '0; fsub_q <= 1'b0; ftst_q <= 1'b1;
          end else if (cnt_q >= 17'(T_LOAD)) begin
            to_q <= 1'b1; st_q <= FAIL;
          end
        end
        FEXT: begin
          if (!fsub_q) begin
            if (ft_done) begin
              fsub_q <= 1'b1; cnt_q <= '0;
            end else if (cnt_q >= 17'(T_FTS)) begin
              to_q <= 1'b1; st_q <= FAIL;
            end
          end else if (cnt_q >= t_fext) begin
            st_q <= FINAL; cnt_q <= '0; sub_q <= 2'd0; swst_q <= 1'b1;
          end
        end
        FINAL: begin
          if (sub_q == 2'd0) begin
            if (sweep_done) begin
              cnt_q <= '0;
              if (sweep_no_eye) begin ne_q <= 1'b1; st_q <= FAIL; end
              else sub_q <= 2'd1;
            end else if (cnt_q >= 17'(T_SWEEP)) begin
              to_q <= 1'b1; st_q <= FAIL;
            end
          end else if (sub_q == 2'd1) begin
            if (cnt_q >= t_final) begin cnt_q <= '0; sub_q <= 2'd2; end
          end else if (cnt_q >= t_probe) begin
            fr_q <= reach;
            st_q <= CHECK; cnt_q <= '0; ok_q <= '0; clr_q <= 1'b1;
          end
        end
        CHECK: begin
          ok_q <= clean ? ok_q + 17'd1 : 17'd0;
          if (clean && ok_q >= t_check) begin
            if (locked == '1) st_q <= DONE;
            else              st_q <= FAIL;
          end else if (cnt_q >= t_check_to) begin
            to_q <= 1'b1; st_q <= FAIL;
          end
        end
        DONE: cnt_q <= cnt_q;
        FAIL: cnt_q <= cnt_q;
        default: st_q <= FAIL;
      endcase
    end

  // loop enables, from the step's registers; registered once more, as they fan out to every
  // lane (a word later than the step's counters: the blanks cover it)
  logic run, e_c, e_p, e_f, e_t, e_vr;
  assign run = !manual && !restart;
  always_comb begin
    e_c = 1'b0; e_p = 1'b0; e_f = 1'b0; e_t = 1'b0; e_vr = 1'b0;
    if (run) case (st_q)
      LEVEL: begin
        e_c  = !es_q && (ph_q >= 6'(ES_BLANK));
        e_p  = e_c;
        e_t  = e_c;
        e_vr =  es_q && (ph_q >= 6'(ES_BLANK));
      end
      LOAD_SEARCH: begin e_c = ld_adapt; e_p = ld_adapt; end
      FEXT:  begin
        e_c = fsub_q ? !blank : ft_adapt;
        e_p = e_c; e_f = e_c; e_t = e_c;
      end
      FINAL: begin e_c = (sub_q == 2'd1) && !blank; e_p = e_c; e_f = e_c; e_t = e_c; end
      default: ;
    endcase
  end

  logic en_c_q, en_p_q, en_f_q, en_t_q, en_vr_q, f_hold_q, load_q, probe_q, fwin_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_c_q <= 1'b0; en_p_q <= 1'b0; en_f_q <= 1'b0; en_t_q <= 1'b0; en_vr_q <= 1'b0;
      f_hold_q <= 1'b0; load_q <= 1'b0; probe_q <= 1'b0; fwin_q <= 1'b0;
    end else begin
      en_c_q <= e_c; en_p_q <= e_p; en_f_q <= e_f; en_t_q <= e_t; en_vr_q <= e_vr;
      f_hold_q <= (st_q == CLK_SWEEP) ||
                  (st_q == FINAL && (sub_q == 2'd0 || (sub_q == 2'd1 && cnt_q < 17'(T_RELOCK))));
      probe_q  <= run && (st_q == FINAL) && (sub_q == 2'd2);
      fwin_q   <= run && (st_q == FINAL) && (sub_q == 2'd1) && (t_final >= 17'(FWIN + FWIN_END)) &&
                  (cnt_q == t_final - 17'(FWIN + FWIN_END));
      load_q   <= (st_q == RESET) && !manual && !restart;
    end
  assign en_c = en_c_q;  assign en_p = en_p_q;  assign en_f = en_f_q;
  assign en_t = en_t_q;  assign en_vr = en_vr_q;
  assign f_hold = f_hold_q;
  assign probe  = probe_q;
  assign fwin   = fwin_q;

  assign sweep_start = swst_q;
  assign sweep_keep  = (st_q == FINAL);
  assign ld_start    = ldst_q;
  assign ft_start    = ftst_q;
  assign load        = load_q;
  assign c_init      = 5'(C_INIT);
  assign es          = es_q;
  assign clr         = clr_q;
  assign vr_fix      = vfix_q;
  assign state       = st_q;
  assign done        = done_q;
  assign fail        = fail_q;
  assign timeout     = to_q;
  assign no_eye      = ne_q;
  assign fext_reach  = fr_q;
  assign unlocked    = unl_q;
endmodule
