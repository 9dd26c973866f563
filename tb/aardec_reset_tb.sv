// Reset test for unknown outputs
`timescale 1ns / 1ps

module aardec_reset_tb;

  localparam real PERIOD = 5.0;
  localparam real STEP = 0.25;
  localparam int  SHOWN = 20;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       reset = 1'b0;
  logic       sampling = 1'b0;
  logic [7:0] address = 'x;
  logic       write = 'x;
  logic       start;
  logic [7:0] gray;
  logic       pdcr;
  logic       wle;
  logic       preb;
  logic       sae;
  logic       we;

  int samples = 0;
  int failures = 0;
  int starts = 0;

  aardec_logic dut (
    .clk, .reset, .address, .write, .start, .gray, .pdcr, .wle, .preb, .sae, .we
  );

  always #(PERIOD / 2) if (running) clk = ~clk;

  // Step the address at every access start, as the fetch side would
  always @(posedge clk) begin
    if (start === 1'b1 && !reset) begin
      starts++;
      #1.0;
      address = address + 8'd1;
      write   = ~write;
    end
  end

  // Sample every output on a fine grid once reset has first been asserted
  always begin
    #(STEP);
    if (sampling) begin
      samples++;
      // Reduce with XOR, because Icarus 13 flags every concatenation as unknown in $isunknown
      if ((^{start, gray, pdcr, wle, preb, sae, we}) === 1'bx) begin
        failures++;
        if (failures <= SHOWN)
          $display("FAIL %0.3f ns reset %b: start %b G %b PDCR %b WLE %b PREB %b SAE %b WE %b",
                   $realtime, reset, start, gray, pdcr, wle, preb, sae, we);
      end
    end
  end

  // Wait at most two accesses for phase 3, or for a write, and count a miss as a failure
  task automatic find_phase(logic write_phase);
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(posedge clk);
      #0.1;
      if (write_phase ? we === 1'b1 : sae === 1'b1)
        return;
    end
    failures++;
    $display("FAIL %0.3f ns: no %s within two accesses", $realtime, write_phase ? "WE" : "SAE");
  endtask

  // Assert reset with unknown inputs and release it at a known offset from the clock
  task automatic pulse_reset(real hold, real release_offset, logic [7:0] first);
    address = 'x;
    write   = 'x;
    reset   = 1'b1;
    #(hold);
    @(posedge clk);
    #(release_offset - 0.25);
    address = first;
    write   = 1'b1;
    #0.25 reset = 1'b0;
  endtask

  initial begin
    // Assert reset before the clock runs, so that only the asynchronous path can clear the outputs
    #1.3 reset = 1'b1;
    #0.1 sampling = 1'b1;
    $display("reset asserted at %0.1f ns with the clock stopped and the inputs unknown", $realtime);
    #7.0 running = 1'b1;
    pulse_reset(12.0, 1.5, 8'd0);
    $display("reset released at %0.1f ns", $realtime);
    repeat (40) @(posedge clk);

    // Assert it again in the middle of phase 3, with PDCR high, and during a write
    for (int attempt = 0; attempt < 4; attempt++) begin
      find_phase(1'b0);
      #(2.9 + 0.5 * attempt);
      $display("reset asserted at %0.1f ns, PDCR %b", $realtime, pdcr);
      pulse_reset(3.0 * attempt, 0.5 + attempt, 8'(7 * attempt + 3));
      $display("reset released at %0.1f ns", $realtime);
      repeat (24) @(posedge clk);
    end
    find_phase(1'b1);
    #1.9;
    $display("reset asserted at %0.1f ns during a write", $realtime);
    pulse_reset(6.0, 3.0, 8'd255);
    $display("reset released at %0.1f ns", $realtime);
    repeat (40) @(posedge clk);

    if (starts < 40) begin
      failures++;
      $display("FAIL only %0d accesses started after reset, expected at least 40", starts);
    end
    $display("aardec_reset_tb: %0d samples, %0d accesses, %0d failures", samples, starts, failures);
    $finish;
  end

endmodule
