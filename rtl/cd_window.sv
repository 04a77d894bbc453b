// cd_window: the clock search's choice over one pass mask (bit k = code k passed), scanned one
// code a clk125 cycle after start (the mask shifted down, so no path holds a 32-way select), and
// the centre taken in one more cycle. The widest run of passing codes is taken; both ends of the cd
// range count as failures (a run may touch code 0 or code N-1 but never wraps: 1.3-1.8 UI of range
// would join runs a UI apart, DR4), and at least one real failing code is required, since a mask
// with none cannot place the eye in the range. Of two equally wide runs the lower is kept; the
// centre of an even run is its lower middle code.
module cd_window #(parameter int N = 32, parameter int CW = 5) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [N-1:0]  mask,
  output logic          busy,
  output logic          done,      // one cycle; centre, width and no_eye hold until the next start
  output logic [CW-1:0] centre,
  output logic [CW:0]   width,
  output logic          no_eye     // no passing code, or no real failure
);
  logic [N-1:0]  m_q;
  logic [CW-1:0] k_q, cs_q, bs_q, centre_q;
  logic [CW:0]   cl_q, bl_q;
  logic          busy_q, fin_q, done_q, fail_q, no_eye_q;

  logic [CW:0]   cl_d;
  logic [CW-1:0] cs_d;
  assign cl_d = cl_q + 1'b1;
  assign cs_d = (cl_q == '0) ? k_q : cs_q;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [CW:0]   blm1;              // bit 0 is dropped by the halving
  /* verilator lint_on UNUSEDSIGNAL */
  assign blm1 = bl_q - 1'b1;        // at most N - 1: its half fits CW bits

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m_q <= '0; k_q <= '0; cs_q <= '0; bs_q <= '0; cl_q <= '0; bl_q <= '0;
      busy_q <= 1'b0; fin_q <= 1'b0; done_q <= 1'b0; fail_q <= 1'b0; centre_q <= '0;
      no_eye_q <= 1'b0;
    end else begin
      done_q <= 1'b0;
      fin_q  <= 1'b0;
      if (start) begin
        m_q <= mask; k_q <= '0; cs_q <= '0; bs_q <= '0; cl_q <= '0; bl_q <= '0;
        fail_q <= 1'b0; busy_q <= 1'b1;
      end else if (busy_q) begin
        m_q <= m_q >> 1;
        if (m_q[0]) begin
          cl_q <= cl_d; cs_q <= cs_d;
          if (cl_d > bl_q) begin bl_q <= cl_d; bs_q <= cs_d; end
        end else begin
          cl_q <= '0; fail_q <= 1'b1;
        end
        if (k_q == CW'(N - 1)) begin busy_q <= 1'b0; fin_q <= 1'b1; end
        else k_q <= k_q + 1'b1;
      end else if (fin_q) begin
        done_q   <= 1'b1;
        no_eye_q <= (bl_q == '0) || !fail_q;
        centre_q <= bs_q + blm1[CW:1];
      end
    end

  assign busy   = busy_q || fin_q;
  assign done   = done_q;
  assign centre = centre_q;
  assign width  = bl_q;
  assign no_eye = no_eye_q;
endmodule
