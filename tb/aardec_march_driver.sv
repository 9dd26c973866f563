// Access program driver
`timescale 1ns / 1ps

module aardec_march_driver #(
  parameter PROGRAM = "march"
) (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  output logic [7:0]  address,
  output logic        write,
  output logic [15:0] din
);

  localparam int ROWS = 16;
  localparam logic [7:0] FAR_ADDRESS = 8'd10;

  typedef struct packed {
    logic [7:0]  address;
    logic        write;
    logic        trailing;
    logic [15:0] word;
  } access_t;

  int unsigned step;
  int          trace;
  string       trace_name;
  access_t     next;

  // Form the checkerboard word of a physical row
  function automatic logic [15:0] checkerboard(logic [7:0] binary, logic inverse);
    logic [7:0] row;
    row = binary ^ (binary >> 1);
    return (row[0] ^ inverse) ? 16'hAAAA : 16'h5555;
  endfunction

  // March: write, read, write the inverse, read, then one trailing read
  function automatic access_t march_access(int unsigned index);
    access_t access;
    access.trailing = (index >= 4 * ROWS);
    access.address  = access.trailing ? 8'd0 : 8'(index % ROWS);
    access.write    = !access.trailing && ((index / ROWS) % 2 == 0);
    access.word     = checkerboard(access.address, access.trailing || index >= 2 * ROWS);
    return access;
  endfunction

  // Read: ones and zeros on the row at the far end of the wordline decode
  function automatic access_t read_access(int unsigned index);
    access_t access;
    access.trailing = (index >= 4);
    access.address  = FAR_ADDRESS;
    access.write    = !access.trailing && (index % 2 == 0);
    access.word     = (index < 2) ? 16'hFFFF : 16'h0000;
    return access;
  endfunction

  // Open the access trace in the working folder
  initial begin
    if (!$value$plusargs("trace=%s", trace_name))
      trace_name = {PROGRAM, "_trace.txt"};
    trace = $fopen(trace_name, "w");
    if (trace == 0)
      $fatal(1, "cannot open %s", trace_name);
  end

  // Present the next access from the start of the one before it, because the
  // sequencer takes its PDCR decision from this address at mid-phase 3
  assign next    = (PROGRAM == "read") ? read_access(step) : march_access(step);
  assign address = next.address;
  assign write   = next.write;

  // Load DIN with the access and log it. DIN carries the complement of the
  // expected word on reads, so a write driver left on would flip the cell.
  always @(posedge clk or posedge reset) begin
    if (reset) begin
      step <= 0;
      din  <= '0;
    end else if (start) begin
      din <= next.write ? next.word : ~next.word;
      $fdisplay(trace, "%0d %0.3f %s %0d %04h", step, $realtime,
                next.trailing ? "T" : (next.write ? "W" : "R"),
                next.address ^ (next.address >> 1), next.word);
      $fflush(trace);
      step <= step + 1;
    end
  end

endmodule
