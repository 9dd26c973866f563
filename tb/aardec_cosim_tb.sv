// Co-simulation top for the march and read benches
`timescale 1ns / 1ps

module aardec_cosim_tb (
  input  logic        clk,
  input  logic        reset,
  output logic [0:7]  g,
  output logic        pdcr,
  output logic        wle,
  output logic        preb,
  output logic        sae,
  output logic        we,
  output logic [0:15] din
);

  parameter BENCH = "march";

  logic [7:0]  address;
  logic [7:0]  gray;
  logic [15:0] data;
  logic        write;
  logic        start;
  logic        pair0_change;

  aardec_march_driver #(.PROGRAM(BENCH)) driver (
    .clk, .reset, .start, .address, .write, .din(data)
  );

  aardec_gray #(.WIDTH(8)) gray_register (
    .clk, .reset, .load(start), .binary(address), .gray, .pair0_change
  );

  aardec_seq sequencer (
    .clk, .reset, .write, .pair0_change, .start, .pdcr, .wle, .preb, .sae, .we
  );

  // Map bit by bit. d_cosim hands out the leftmost bit of a port first, so the
  // ascending ranges above keep G0 and DIN0 first in the bench's vector.
  always_comb begin
    for (int i = 0; i < 8; i++)
      g[i] = gray[i];
    for (int i = 0; i < 16; i++)
      din[i] = data[i];
  end

endmodule
