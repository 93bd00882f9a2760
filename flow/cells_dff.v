module $_DFF_PN0_ (input D, input C, input R, output Q);
  sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (
      .D      (D),
      .CLK    (C),
      .RESET_B(R),
      .Q      (Q)
  );
endmodule

// The kit has no flop that sets on reset. This one stores the inverse and drives the net from
// Q_N, so a port that resets to 1 is still driven straight from its flop.
module $_DFF_PN1_ (input D, input C, input R, output Q);
  wire inverse;

  \$_NOT_ invert (
      .A(D),
      .Y(inverse)
  );

  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (
      .D      (inverse),
      .CLK    (C),
      .RESET_B(R),
      .Q_N    (Q)
  );
endmodule

module $_DLATCH_NN0_ (input E, input D, input R, output Q);
  sg13g2_dllrq_1 _TECHMAP_REPLACE_ (
      .D      (D),
      .GATE_N (E),
      .RESET_B(R),
      .Q      (Q)
  );
endmodule
