// regs: the controller's register port (clk125). The port's inputs are registered first, so the
// block's own logic sees no path from outside: a write (reg_we with reg_addr and reg_wdata at a
// clock edge) takes effect at the next edge; reg_rdata holds the register addressed two edges
// before (address registered, then the read data).
//
// Register map (16-bit registers, 8-bit address; reserved bits read 0, writes to read-only
// registers and unused addresses are ignored, unused addresses read 0):
//   0x00 CTRL      RW  [0] restart: writing 1 restarts training from RESET (reads 0)
//                      [1] hold: the sequencer waits in RESET while set (reset 0: training starts
//                          by itself after reset)
//                      [2] manual: the codes below are driven from the override registers and the
//                          sequencer and every loop stop; setting it copies the live codes into the
//                          overrides first, so nothing moves until written
//                      [6:4] tscale: every step's time-out and length divided by 2^tscale, the
//                          clock sweep's dwell excepted (tests only; reset 0)
//   0x01 INIT      RW  [4:0] t at the start of training (reset 16, mid-scale)
//                      [11:8] vr at the start of training (reset 8, the untrimmed divider)
//   0x02 STATUS    R   [3:0] state (0 RESET, 1 CLK_SWEEP, 2 LEVEL, 3 LOAD_SEARCH, 4 FEXT, 5 FINAL,
//                      6 CHECK, 7 DONE, 8 FAIL), [4] done, [5] fail, [6] timeout, [7] no_eye,
//                      [8] fext_reach, [10:9] ft, [15:11] cd
//   0x03 UNLOCKED  R   [NL-1:0] lanes whose checker is not locked (frozen in FAIL)
//   0x04 WINDOW    R   last clock sweep: [4:0] centre, [10:5] width in codes
//   0x05 CD_MAN    RW  [4:0] cd in manual mode (cd walks there one code a word; reset 16)
//                      [9:8] ft in manual mode (ft walks there one code a word; reset 2); setting
//                      CTRL.manual copies the live cd and ft here
//   0x06 EXCL      R   [NL-1:0] lanes left out of the last clock sweep (no passing code)
//   0x07 REACH_L   R   [NL-1:0] lanes whose left FEXT tap the last reach probe found beyond reach
//   0x08 REACH_R   R   [NL-1:0] the same for the right taps (fext_reach: 4 or more of both, at FINAL's end)
//   0x09 REACH_UND R   [NL-1:0] lanes with a tap that had a window of the last reach probe not
//                      filled (its aggressor unlocked in it, or its slot or the probe's words
//                      ended first): that end passed nothing for it
//   0x40 + 4i      RW  lane i codes: [4:0] c, [9:5] p (sign-magnitude, bit 4 = sign); reads
//                      [15] the lane's lock. A write sets the manual override.
//   0x41 + 4i      RW  lane i FEXT codes: [4:0] fl, [9:5] fr (the edge lanes' outer taps read 0)
//   0x42 + 4i      RW  lane i: [3:0] ld, [8:4] t, [12:9] vr, [13] es
//   0x43 + 4i      R   lane i: bit errors counted while locked since CHECK began (saturating)
// Reads of lane registers return the live codes (the outputs of gwafir_ctrl).
module regs #(parameter int NL = 16) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            we,
  input  logic [7:0]      addr,
  input  logic [15:0]     wdata,
  output logic [15:0]     rdata,
  // controls
  output logic            restart,
  output logic            hold,
  output logic            manual,
  output logic [2:0]      tscale,
  output logic [4:0]      t_init,
  output logic [3:0]      vr_init,
  output logic [4:0]      cd_man,
  output logic [1:0]      ft_man,
  output logic [NL*5-1:0] ov_c, ov_p, ov_fl, ov_fr, ov_t,
  output logic [NL*4-1:0] ov_ld, ov_vr,
  output logic [NL-1:0]   ov_es,
  // read-back
  input  logic [NL*5-1:0] c, p, fl, fr, t,
  input  logic [NL*4-1:0] ld, vr,
  input  logic [NL-1:0]   es,
  input  logic [NL-1:0]   locked,
  input  logic [NL*16-1:0] errcnt,
  input  logic [4:0]      cd,
  input  logic [1:0]      ft,
  input  logic [3:0]      state,
  input  logic            done, fail, timeout, no_eye, fext_reach,
  input  logic [NL-1:0]   unlocked,
  input  logic [NL-1:0]   excl,
  input  logic [4:0]      win_centre,
  input  logic [5:0]      win_width,
  input  logic [NL-1:0]   reach_l, reach_r, reach_und
);
  logic        restart_q, hold_q, manual_q;
  logic [2:0]  tscale_q;
  logic [4:0]  t_init_q, cd_man_q;
  logic [1:0]  ft_man_q;
  logic [3:0]  vr_init_q;
  logic [NL*5-1:0] oc_q, op_q, ofl_q, ofr_q, ot_q;
  logic [NL*4-1:0] old_q, ovr_q;
  logic [NL-1:0]   oes_q;
  logic [15:0] rdata_q;

  // the port, registered
  logic        we_q;
  logic [7:0]  addr_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] wdata_q;             // bits 15:14 are written by no register
  /* verilator lint_on UNUSEDSIGNAL */
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      we_q <= 1'b0; addr_q <= '0; wdata_q <= '0;
    end else begin
      we_q <= we; addr_q <= addr; wdata_q <= wdata;
    end

  logic        lane_a;
  logic [3:0]  lane_i;              // lane of a lane register (NL <= 16)
  logic [1:0]  lane_r;
  assign lane_a = (addr_q[7:6] == 2'b01);
  assign lane_i = addr_q[5:2];
  assign lane_r = addr_q[1:0];

  logic enter_manual;
  assign enter_manual = we_q && (addr_q == 8'h00) && wdata_q[2] && !manual_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart_q <= 1'b0; hold_q <= 1'b0; manual_q <= 1'b0; tscale_q <= '0;
      t_init_q <= 5'd16; vr_init_q <= 4'd8; cd_man_q <= 5'd16; ft_man_q <= 2'd2;
      oc_q <= '0; op_q <= '0; ofl_q <= '0; ofr_q <= '0; ot_q <= {NL{5'd16}};
      old_q <= '0; ovr_q <= {NL{4'd8}}; oes_q <= '0;
    end else begin
      restart_q <= we_q && (addr_q == 8'h00) && wdata_q[0];
      if (we_q && addr_q == 8'h00) begin
        hold_q <= wdata_q[1]; manual_q <= wdata_q[2]; tscale_q <= wdata_q[6:4];
      end
      if (we_q && addr_q == 8'h01) begin
        t_init_q <= wdata_q[4:0]; vr_init_q <= wdata_q[11:8];
      end
      if (we_q && addr_q == 8'h05) begin cd_man_q <= wdata_q[4:0]; ft_man_q <= wdata_q[9:8]; end
      if (enter_manual) begin
        oc_q <= c; op_q <= p; ofl_q <= fl; ofr_q <= fr; ot_q <= t;
        old_q <= ld; ovr_q <= vr; oes_q <= es; cd_man_q <= cd; ft_man_q <= ft;
      end else if (we_q && lane_a && int'(lane_i) < NL) begin
        case (lane_r)
          2'd0: begin oc_q[5*lane_i +: 5] <= wdata_q[4:0]; op_q[5*lane_i +: 5] <= wdata_q[9:5]; end
          2'd1: begin ofl_q[5*lane_i +: 5] <= wdata_q[4:0]; ofr_q[5*lane_i +: 5] <= wdata_q[9:5]; end
          2'd2: begin
            old_q[4*lane_i +: 4] <= wdata_q[3:0];
            ot_q[5*lane_i +: 5]  <= wdata_q[8:4];
            ovr_q[4*lane_i +: 4] <= wdata_q[12:9];
            oes_q[lane_i]        <= wdata_q[13];
          end
          default: ;
        endcase
      end
    end

  // read mux, registered
  logic [15:0] rd;
  always_comb begin
    rd = '0;
    if (lane_a) begin
      if (int'(lane_i) < NL) case (lane_r)
        2'd0: rd = {locked[lane_i], 5'd0, p[5*lane_i +: 5], c[5*lane_i +: 5]};
        2'd1: rd = {6'd0, fr[5*lane_i +: 5], fl[5*lane_i +: 5]};
        2'd2: rd = {2'd0, es[lane_i], vr[4*lane_i +: 4], t[5*lane_i +: 5], ld[4*lane_i +: 4]};
        default: rd = errcnt[16*lane_i +: 16];
      endcase
    end else case (addr_q)
      8'h00: rd = {9'd0, tscale_q, 1'b0, manual_q, hold_q, 1'b0};
      8'h01: rd = {4'd0, vr_init_q, 3'd0, t_init_q};
      8'h02: rd = {cd, ft, fext_reach, no_eye, timeout, fail, done, state};
      8'h03: rd = 16'(unlocked);
      8'h04: rd = {5'd0, win_width, win_centre};
      8'h05: rd = {6'd0, ft_man_q, 3'd0, cd_man_q};
      8'h06: rd = 16'(excl);
      8'h07: rd = 16'(reach_l);
      8'h08: rd = 16'(reach_r);
      8'h09: rd = 16'(reach_und);
      default: rd = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata_q <= '0;
    else        rdata_q <= rd;

  assign rdata   = rdata_q;
  assign restart = restart_q;
  assign hold    = hold_q;
  assign manual  = manual_q;
  assign tscale  = tscale_q;
  assign t_init  = t_init_q;
  assign vr_init = vr_init_q;
  assign cd_man  = cd_man_q;
  assign ft_man  = ft_man_q;
  assign ov_c = oc_q;  assign ov_p = op_q;  assign ov_fl = ofl_q; assign ov_fr = ofr_q;
  assign ov_t = ot_q;  assign ov_ld = old_q; assign ov_vr = ovr_q; assign ov_es = oes_q;
endmodule
