// Unit bench of prbs7_chk (Icarus): lock and unlock on PRBS7, zeros, ones, one flipped bit,
// the inverted PRBS7 and a slip. Prints "ok NAME" or "FAIL NAME: why" a case.
`timescale 1ns/1ps
module tb_prbs7_chk;
  logic        clk = 1'b0, rst_n = 1'b1;
  logic [15:0] x = '0;
  logic        locked, bad;
  logic [4:0]  nerr;
  logic [15:0] exp_w;
  logic        gen_load;
  logic [6:0]  seed;
  prbs7_gen gen (.clk(clk), .rst_n(rst_n), .load(gen_load), .seed(seed), .nxt(exp_w));
  prbs7_chk dut (.clk(clk), .rst_n(rst_n), .x(x), .exp_w(exp_w), .gen_load(gen_load), .seed(seed),
                 .locked(locked), .nerr(nerr), .bad(bad));

  logic [6:0] lfsr;                 // lfsr[0] newest bit, lfsr[6] = b[n-7]
  task automatic prbs_word(output logic [15:0] v);
    for (int k = 0; k < 16; k++) begin
      v[k] = lfsr[6] ^ lfsr[5];     // b[n] = b[n-6] ^ b[n-7]
      lfsr = {lfsr[5:0], v[k]};
    end
  endtask

  int errsum, first_lock;
  task automatic step(input logic [15:0] v);
    x = v;
    #5 clk = 1'b1; #5 clk = 1'b0;
    errsum += nerr;
  endtask
  task automatic restart();
    #1 rst_n = 1'b0; #1 rst_n = 1'b1; errsum = 0;
  endtask

  int n_lock;
  logic [15:0] v;
  initial begin
    // PRBS7: locks after 8 error-free words with its weight; no error counted after
    restart(); lfsr = 7'h01; first_lock = -1;
    for (int i = 0; i < 40; i++) begin
      prbs_word(v); step(v);
      if (locked && first_lock < 0) first_lock = i;
    end
    if (locked && first_lock >= 7 && first_lock <= 10 && errsum == 0)
      $display("ok prbs7_locks (word %0d, 0 errors)", first_lock);
    else $display("FAIL prbs7_locks: locked=%0d at word %0d, %0d errors", locked, first_lock, errsum);

    // one flipped bit while locked: one error counted, still locked
    errsum = 0;
    prbs_word(v); v[5] = ~v[5]; step(v);
    for (int i = 0; i < 20; i++) begin prbs_word(v); step(v); end
    if (locked && errsum == 1) $display("ok flipped_bit_one_error");
    else $display("FAIL flipped_bit_one_error: locked=%0d errors=%0d (1 expected)", locked, errsum);

    // a slip (bits from another phase): lock is lost
    begin
      logic [6:0] keep;
      keep = lfsr; lfsr = 7'h33;
      for (int i = 0; i < 3; i++) begin prbs_word(v); step(v); end
      lfsr = keep;
    end
    if (!locked) $display("ok slip_unlocks");
    else $display("FAIL slip_unlocks: still locked after 3 words of another phase");

    // 127 zeros and more (16 words = 256 bits) never lock (DR24)
    restart(); n_lock = 0;
    for (int i = 0; i < 16; i++) begin step(16'h0000); n_lock += locked; end
    if (n_lock == 0) $display("ok zeros_no_lock");
    else $display("FAIL zeros_no_lock: locked in %0d words", n_lock);

    // zeros after a lock: lock lost? a locked checker compares with its generator: zeros are errors
    restart(); lfsr = 7'h11;
    for (int i = 0; i < 12; i++) begin prbs_word(v); step(v); end
    for (int i = 0; i < 4; i++) step(16'h0000);
    if (!locked) $display("ok zeros_after_lock_unlock");
    else $display("FAIL zeros_after_lock_unlock: still locked");

    // ones never lock (each bit mispredicted)
    restart(); n_lock = 0;
    for (int i = 0; i < 16; i++) begin step(16'hffff); n_lock += locked; end
    if (n_lock == 0) $display("ok ones_no_lock");
    else $display("FAIL ones_no_lock: locked in %0d words", n_lock);

    // the inverted PRBS7 does not satisfy the recurrence: no lock
    restart(); lfsr = 7'h01; n_lock = 0;
    for (int i = 0; i < 32; i++) begin prbs_word(v); step(~v); n_lock += locked; end
    if (n_lock == 0) $display("ok inverted_no_lock");
    else $display("FAIL inverted_no_lock: locked in %0d words", n_lock);

    // a bit flipped every 5 words before lock delays it: the window restarts (no lock while the
    // errors come more often than the 8-word window)
    restart(); lfsr = 7'h01; n_lock = 0;
    for (int i = 0; i < 30; i++) begin
      prbs_word(v); if (i % 5 == 4) v[9] = ~v[9]; step(v); n_lock += locked;
    end
    if (n_lock == 0) $display("ok errors_block_lock");
    else $display("FAIL errors_block_lock: locked in %0d words", n_lock);
    $finish;
  end
endmodule
