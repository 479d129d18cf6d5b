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
    (A0 => X) = (0.096, 0.109);
    (A1 => X) = (0.100, 0.105);
    (S => X) = (0.148, 0.135);
  endspecify

endmodule
