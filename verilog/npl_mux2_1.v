// npl_mux2_1: behavioural model, path delays from naplait_typ_1p20V_25C
`timescale 1ns/1ps

module npl_mux2_1 (
  input A0,
  input A1,
  input S,
  output X
);

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 => X) = (0.097, 0.098);
    (A1 => X) = (0.101, 0.104);
    (S => X) = (0.145, 0.133);
  endspecify

endmodule
