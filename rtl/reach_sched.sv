// reach_sched: the reach probe's schedule (rtl/reach_probe.sv has the rule and its reasons), run
// through the sequencer's probe words at FINAL's end, every loop frozen.
//   * cd walks (one code a word, dsearch's walker) to lo, the lower end of the open run of cd codes
//     that FINAL's sweep kept (cd_window: centre, width), then to hi, its upper end, and back to
//     the centre, where the sweep left it.
//   * At each end, after SETTLE words, the four groups of taps (lane parity x side) one after
//     another: RAIL (the group's taps to their rails), BLANK words, SLOT words counting window A,
//     ZERO (the taps to 0), BLANK words, SLOT words counting window B, CMP (the windows judged, the
//     taps back to their codes).
//   * If the probe words end first, ABORT puts every tap back and cd walks home.
// Words: 2 ends x 4 groups x (2 SLOT + 2 BLANK + 3) = 8,792 at SLOT = 544, BLANK = 4, the walks
// 2 (hi - lo) <= 62 and the settles 16: 8,870 of the sequencer's T_PROBE = 9,216, the rest for
// the walk home and the checkers' re-lock before CHECK. A window of 256 updates takes 255 words in
// the model (128 updates in 127 words); random data would give 8 x 1/8 x 1/2 = 0.5 a word, 512
// words. tscale shortens the slots by 2^tscale (tests only; the windows then stay unfilled).
module reach_sched #(
  parameter int SLOT   = 544,    // words of one count window
  parameter int BLANK  = 4,      // words after the taps move (slicer, demux, sslms's products)
  parameter int SETTLE = 8       // words at an end before the first group
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,      // the lanes take their start codes (RESET, manual): idle
  input  logic       probe,      // the sequencer's probe words
  input  logic [2:0] tscale,
  input  logic [4:0] centre,     // FINAL's sweep: the kept run's centre (its lower middle code)
  input  logic [5:0] width,      //   and its width
  input  logic [4:0] cd,         // the walker's code
  output logic       cd_req,     // cd_tgt drives the walker
  output logic [4:0] cd_tgt,
  output logic [2:0] pcmd,       // this word's command (gwafir_pkg PR_*), to every tap
  output logic [1:0] pgrp        // the group it addresses: {side, parity}
);
  import gwafir_pkg::*;
  typedef enum logic [2:0] {S_IDLE, S_WALK, S_SETTLE, S_GROUP, S_HOME, S_END} st_t;
  typedef enum logic [1:0] {G_SET, G_BLANK, G_COUNT, G_CMP} gs_t;
  st_t        st_q;
  gs_t        gs_q;
  logic       probe_q, edge_q, req_q;
  logic       win_q;            // the group's window: 0 A (taps at their rails), 1 B (at 0)
  logic [1:0] grp_q, gout_q;    // the group; the group of this word's command
  logic [9:0] cnt_q;
  logic [4:0] hi_q, home_q, tgt_q;
  logic [2:0] cmd_q;
  logic [9:0] slot_last;

  // the slot's last word at this tscale (at least 16 words)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slot_last <= 10'(SLOT - 1);
    else        slot_last <= (((10'(SLOT) >> tscale) < 10'd16) ? 10'd16 : (10'(SLOT) >> tscale)) - 10'd1;

  // the run's ends: the centre is its lower middle code, so lo = centre - (width - 1) / 2
  logic [5:0] wm1;
  logic [4:0] lo_d, hi_d;
  assign wm1  = (width == '0) ? 6'd0 : width - 6'd1;
  assign lo_d = centre - 5'(wm1 >> 1);
  assign hi_d = lo_d + 5'(wm1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q <= S_IDLE; gs_q <= G_SET; probe_q <= 1'b0; edge_q <= 1'b0; req_q <= 1'b0; win_q <= 1'b0;
      grp_q <= '0; gout_q <= '0; cnt_q <= '0; hi_q <= '0; home_q <= '0; tgt_q <= '0; cmd_q <= PR_NONE;
    end else begin
      probe_q <= probe;
      cmd_q   <= PR_NONE;
      gout_q  <= grp_q;
      if (clear) begin
        st_q <= S_IDLE; req_q <= 1'b0;
      end else if (st_q != S_IDLE && st_q != S_HOME && st_q != S_END && !probe) begin
        // the probe words ended first: every tap back, cd home
        cmd_q <= PR_ABORT;
        tgt_q <= home_q;
        st_q  <= S_HOME;
      end else begin
        case (st_q)
          S_IDLE: if (probe && !probe_q) begin
            cmd_q  <= PR_START;
            hi_q   <= hi_d; home_q <= cd; tgt_q <= lo_d;
            edge_q <= 1'b0; req_q <= 1'b1;
            st_q   <= S_WALK;
          end
          S_WALK: if (cd == tgt_q) begin
            cnt_q <= '0;
            st_q  <= S_SETTLE;
          end
          S_SETTLE: begin
            cnt_q <= cnt_q + 10'd1;
            if (cnt_q == 10'(SETTLE - 1)) begin
              grp_q <= '0; gs_q <= G_SET; win_q <= 1'b0;
              st_q  <= S_GROUP;
            end
          end
          S_GROUP: begin
            cnt_q <= cnt_q + 10'd1;
            case (gs_q)
              G_SET:   begin cmd_q <= win_q ? PR_ZERO : PR_RAIL; cnt_q <= '0; gs_q <= G_BLANK; end
              G_BLANK: if (cnt_q == 10'(BLANK - 1)) begin cnt_q <= '0; gs_q <= G_COUNT; end
              G_COUNT: begin
                cmd_q <= win_q ? PR_CNTB : PR_CNTA;
                if (cnt_q == slot_last) begin
                  win_q <= !win_q;
                  if (win_q) gs_q <= G_CMP;         // after B, the judgement
                  else       gs_q <= G_SET;         // after A, window B
                end
              end
              default: begin              // G_CMP
                cmd_q <= PR_CMP;
                gs_q  <= G_SET;
                if (grp_q != 2'd3) grp_q <= grp_q + 2'd1;
                else if (!edge_q) begin edge_q <= 1'b1; tgt_q <= hi_q; st_q <= S_WALK; end
                else begin tgt_q <= home_q; st_q <= S_HOME; end
              end
            endcase
          end
          S_HOME: if (cd == tgt_q) st_q <= S_END;
          S_END: begin
            req_q <= 1'b0;
            if (!probe) st_q <= S_IDLE;
          end
          default: st_q <= S_IDLE;
        endcase
      end
    end

  assign cd_req = req_q;
  assign cd_tgt = tgt_q;
  assign pcmd   = cmd_q;
  assign pgrp   = gout_q;
endmodule
