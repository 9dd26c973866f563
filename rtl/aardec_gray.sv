// Gray address register
`timescale 1ns / 1ps

module aardec_gray #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             load,
  input  logic [WIDTH-1:0] binary,
  output logic [WIDTH-1:0] gray,
  output logic             pair0_change
);

  logic [WIDTH-1:0] gray_next;

  // Convert ahead of the register so that G leaves a flip-flop
  assign gray_next = binary ^ (binary >> 1);

  // Flag a next address that moves G0 or G1
  assign pair0_change = (gray_next[1:0] != gray[1:0]);

  // Register the address
  always_ff @(posedge clk or posedge reset) begin
    if (reset)
      gray <= '0;
    else if (load)
      gray <= gray_next;
  end

endmodule
