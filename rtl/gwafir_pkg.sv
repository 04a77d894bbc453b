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

endpackage
