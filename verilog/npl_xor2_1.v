// npl_xor2_1: behavioural model, path delays from naplait_typ_1p20V_25C
`timescale 1ns/1ps

module npl_xor2_1 (
  input A,
  input B,
  output X
);

  assign X = (A ^ B);

  specify
    (A => X) = (0.158, 0.128);
    (B => X) = (0.150, 0.124);
  endspecify

endmodule
