// Binary to thermometer decoder for the unit-cell DACs.
module therm #(
  parameter int WIDTH = 7
) (
  input  logic [WIDTH-1:0]      code,
  output logic [2**WIDTH-2:0]   units  // unit k is on when k < code
);

  always_comb
    for (int k = 0; k < 2**WIDTH - 1; k++)
      units[k] = (k < code);

endmodule
