// AARDEC access logic
`timescale 1ns / 1ps

module aardec_logic (
  input  logic       clk,
  input  logic       reset,
  input  logic [7:0] address,
  input  logic       write,
  output logic       start,
  output logic [7:0] gray,
  output logic       pdcr,
  output logic       wle,
  output logic       preb,
  output logic       sae,
  output logic       we
);

  logic pair0_change;

  aardec_gray #(.WIDTH(8)) gray_register (
    .clk, .reset, .load(start), .binary(address), .gray, .pair0_change
  );

  aardec_seq sequencer (
    .clk, .reset, .write, .pair0_change, .start, .pdcr, .wle, .preb, .sae, .we
  );

endmodule
