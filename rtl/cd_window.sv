// cd_window: the clock search's choice over one pass mask (bit k = code k passed), scanned one
// code a clk125 cycle after start (the mask shifted down, so no path holds a 32-way select), and
// the centre taken in one more cycle. The widest run of passing codes is taken; both ends of the cd
// range count as failures (a run may touch code 0 or code N-1 but never wraps: 1.3-1.8 UI of range
// would join runs a UI apart, DR4), and at least one real failing code is required, since a mask
// with none cannot place the eye in the range. Of two equally wide runs the lower is kept; the
// centre of an even run is its lower middle code.
// keep (FINAL's re-centre): the run that holds the present code cur is kept unless another run is
// wider by KEEP_MARGIN codes or more. The cd range spans 1.6-2.4 UI and holds the eye twice: two
// runs a UI apart are equally wide to within a code, and which one is the widest is settled by edge
// codes whose margin is under 1 mV (doc/training_spread.md); a jump of a UI there makes every loop
// re-adapt from another place. A run a UI away that is wider by two codes or more is a real eye
// gained (two codes, ~2 x 20 ps), not a tie.
module cd_window #(parameter int N = 32, parameter int CW = 5, parameter int KEEP_MARGIN = 2) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [N-1:0]  mask,
  input  logic          keep,      // with start: keep the run that holds cur (see above)
  input  logic [CW-1:0] cur,
  output logic          busy,
  output logic          done,      // one cycle; centre, width and no_eye hold until the next start
  output logic [CW-1:0] centre,
  output logic [CW:0]   width,
  output logic          no_eye     // no passing code, or no real failure
);
  logic [N-1:0]  m_q;
  logic [CW-1:0] k_q, cs_q, bs_q, centre_q;
  logic [CW:0]   cl_q, bl_q, wid_q;
  logic          busy_q, fin_q, done_q, fail_q, no_eye_q;
  logic          keep_q, hin_q;     // keep; the present run holds cur
  logic [CW-1:0] cur_q, hs_q;       // the run that holds cur: start, length
  logic [CW:0]   hl_q;

  logic [CW:0]   cl_d;
  logic [CW-1:0] cs_d;
  assign cl_d = cl_q + 1'b1;
  assign cs_d = (cl_q == '0) ? k_q : cs_q;
  logic          hin_d;
  assign hin_d = hin_q || (k_q == cur_q);

  // the run taken: the held one unless the widest is KEEP_MARGIN codes wider (or keep is off)
  logic          take_h;
  logic [CW-1:0] ts;
  logic [CW:0]   tl;
  assign take_h = keep_q && (hl_q != '0) && ({1'b0, bl_q} < {1'b0, hl_q} + (CW+2)'(KEEP_MARGIN));
  assign ts     = take_h ? hs_q : bs_q;
  assign tl     = take_h ? hl_q : bl_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [CW:0]   tlm1;              // bit 0 is dropped by the halving
  /* verilator lint_on UNUSEDSIGNAL */
  assign tlm1 = tl - 1'b1;          // at most N - 1: its half fits CW bits

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m_q <= '0; k_q <= '0; cs_q <= '0; bs_q <= '0; cl_q <= '0; bl_q <= '0;
      busy_q <= 1'b0; fin_q <= 1'b0; done_q <= 1'b0; fail_q <= 1'b0; centre_q <= '0;
      no_eye_q <= 1'b0; keep_q <= 1'b0; hin_q <= 1'b0; cur_q <= '0; hs_q <= '0; hl_q <= '0;
      wid_q <= '0;
    end else begin
      done_q <= 1'b0;
      fin_q  <= 1'b0;
      if (start) begin
        m_q <= mask; k_q <= '0; cs_q <= '0; bs_q <= '0; cl_q <= '0; bl_q <= '0;
        fail_q <= 1'b0; busy_q <= 1'b1;
        keep_q <= keep; cur_q <= cur; hin_q <= 1'b0; hs_q <= '0; hl_q <= '0;
      end else if (busy_q) begin
        m_q <= m_q >> 1;
        if (m_q[0]) begin
          cl_q <= cl_d; cs_q <= cs_d;
          if (cl_d > bl_q) begin bl_q <= cl_d; bs_q <= cs_d; end
          hin_q <= hin_d;
          if (hin_d) begin hl_q <= cl_d; hs_q <= cs_d; end
        end else begin
          cl_q <= '0; fail_q <= 1'b1; hin_q <= 1'b0;
        end
        if (k_q == CW'(N - 1)) begin busy_q <= 1'b0; fin_q <= 1'b1; end
        else k_q <= k_q + 1'b1;
      end else if (fin_q) begin
        done_q   <= 1'b1;
        no_eye_q <= (bl_q == '0) || !fail_q;
        centre_q <= ts + tlm1[CW:1];
        wid_q    <= tl;
      end
    end

  assign busy   = busy_q || fin_q;
  assign done   = done_q;
  assign centre = centre_q;
  assign width  = wid_q;
  assign no_eye = no_eye_q;
endmodule
