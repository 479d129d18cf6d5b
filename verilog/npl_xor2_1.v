// npl_xor2_1: behavioural model, path delays from naplait_typ_1p20V_25C
`timescale 1ns/1ps

module npl_xor2_1 (
  input A,
  input B,
  output X
);

  assign X = (A ^ B);

  specify
    (A => X) = (0.104, 0.104);
    (B => X) = (0.105, 0.099);
  endspecify

endmodule
