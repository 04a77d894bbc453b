// gwafir_pkg: definitions shared by the controller's modules. Compiled before them (rtl/files.f
// lists the logic in compile order, this package first).
package gwafir_pkg;

  // pop8: the count of ones in a byte, as an adder tree (pairs, then fours, then the byte). Used
  // by the loops' sign-product counts (sslms) and the reach flag's tap count (gwafir_ctrl).
  function automatic logic [3:0] pop8(input logic [7:0] v);
    logic [1:0] a0, a1, a2, a3;
    logic [2:0] b0, b1;
    a0 = {1'b0, v[0]} + {1'b0, v[1]};  a1 = {1'b0, v[2]} + {1'b0, v[3]};
    a2 = {1'b0, v[4]} + {1'b0, v[5]};  a3 = {1'b0, v[6]} + {1'b0, v[7]};
    b0 = {1'b0, a0} + {1'b0, a1};      b1 = {1'b0, a2} + {1'b0, a3};
    return {1'b0, b0} + {1'b0, b1};
  endfunction

  // The reach probe's word commands, from rtl/reach_sched.sv to every FEXT tap's
  // rtl/reach_probe.sv, with the group they address (pgrp: bit 0 the lane's parity, 1 = odd; bit 1
  // the side, 0 = left, 1 = right). START and ABORT address every tap.
  localparam logic [2:0] PR_NONE  = 3'd0,   // nothing this word
                         PR_START = 3'd1,   // every tap keeps its code, clears its result
                         PR_RAIL  = 3'd2,   // the group's taps to their rails
                         PR_CNTA  = 3'd3,   // count window A (at the rail)
                         PR_ZERO  = 3'd4,   // the group's taps to 0
                         PR_CNTB  = 3'd5,   // count window B (at 0)
                         PR_CMP   = 3'd6,   // judge the two windows, the taps back to their codes
                         PR_ABORT = 3'd7;   // the probe ends early: every tap back to its code

endpackage
