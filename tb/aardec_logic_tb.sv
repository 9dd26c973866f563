// Self-checking access logic testbench
`timescale 1ns / 1ps

module aardec_logic_tb;

  localparam real PERIOD = 5.0;
  localparam real DRIVE_DELAY = 1.0;
  localparam int  DEPTH = 512;
  localparam int  RUNS = 38;
  localparam int  SHOWN = 40;

  typedef enum int {CONSECUTIVE, RANDOM, REPEATED, MIXED} pattern_t;

  logic       clk = 1'b0;
  logic       reset = 1'b0;
  logic [7:0] address = '0;
  logic       write = 1'b0;
  logic       start;
  logic [7:0] gray;
  logic       pdcr;
  logic       wle;
  logic       preb;
  logic       sae;
  logic       we;

  // Access program of the current run
  logic [7:0] program_address [DEPTH];
  logic       program_write [DEPTH];

  // Reference timeline, counted from reset release
  int  rises;
  int  falls;
  int  access;
  real last_rise;
  real last_fall;

  // Results
  int unsigned seed = 32'h2545_f491;
  int          checks = 0;
  int          failures = 0;
  int          accesses = 0;
  int          pair0_accesses = 0;
  int          steady_accesses = 0;
  int          consecutive_steps = 0;
  logic [7:0]  previous_gray;
  int          previous_access;

  // Reset edges sit clear of the clock edges and of the sampling points
  real offsets [4] = '{0.5, 2.0, 3.0, 4.5};

  aardec_logic dut (
    .clk, .reset, .address, .write, .start, .gray, .pdcr, .wle, .preb, .sae, .we
  );

  always #(PERIOD / 2) clk = ~clk;

  // Draw from a fixed-seed xorshift so that every simulator sees the same program
  function automatic int unsigned draw();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // Convert binary to Gray one bit at a time
  function automatic logic [7:0] to_gray(logic [7:0] binary);
    logic [7:0] code;
    code[7] = binary[7];
    for (int i = 0; i < 7; i++)
      code[i] = binary[i] ^ binary[i + 1];
    return code;
  endfunction

  // Gray code the model expects on G during an access
  function automatic logic [7:0] gray_of(int index);
    return (index < 0) ? 8'h00 : to_gray(program_address[index]);
  endfunction

  // Tell whether an access moves pair 0 against the one before it
  function automatic logic moves_pair0(int index);
    logic [7:0] current;
    logic [7:0] earlier;
    current = gray_of(index);
    earlier = gray_of(index - 1);
    return current[1:0] != earlier[1:0];
  endfunction

  function automatic int count_ones(logic [7:0] value);
    int ones = 0;
    for (int i = 0; i < 8; i++)
      ones += value[i];
    return ones;
  endfunction

  // Fill the program with one address pattern and mixed writes
  // A quiet start sets the low three bits alike, so the first access leaves G0 and G1 at reset.
  task automatic fill_program(pattern_t pattern, logic quiet_start);
    logic [7:0] next;
    next = 8'(draw());
    if (quiet_start)
      next[2:0] = {3{next[2]}};
    for (int i = 0; i < DEPTH; i++) begin
      if (i > 0)
        case (pattern)
          CONSECUTIVE: next = next + 8'd1;
          RANDOM:      next = 8'(draw());
          REPEATED:    next = (i % 4 == 0) ? 8'(draw()) : next;
          MIXED: begin
            case (draw() % 4)
              0, 1:    next = next + 8'd1;
              2:       next = next;
              default: next = 8'(draw());
            endcase
          end
        endcase
      program_address[i] = next;
      program_write[i]   = draw() % 3 == 0;
    end
  endtask

  // Step the reference timeline
  always @(posedge clk or posedge reset) begin
    if (reset) begin
      rises  = 0;
      access = -1;
    end else begin
      rises++;
      if (rises >= 2 && (rises - 2) % 4 == 0)
        access++;
      last_rise = $realtime;
    end
  end

  always @(negedge clk or posedge reset) begin
    if (reset)
      falls = 0;
    else begin
      falls++;
      last_fall = $realtime;
    end
  end

  // Present the next access a clock-to-output delay after the rising edge
  always @(posedge clk) begin
    #(DRIVE_DELAY);
    address = program_address[access + 1];
    write   = program_write[access + 1];
  end

  task automatic report_failure(string what, logic [7:0] got, logic [7:0] expected, int width);
    string shown_got;
    string shown_expected;
    failures++;
    shown_got      = $sformatf("%b", got);
    shown_expected = $sformatf("%b", expected);
    if (failures <= SHOWN)
      $display("FAIL %0.3f ns access %0d phase %0d %s: got %s, expected %s", $realtime, access, phase(),
               what, shown_got.substr(8 - width, 7), shown_expected.substr(8 - width, 7));
    else if (failures == SHOWN + 1)
      $display("further failures are counted but not shown");
  endtask

  task automatic check(string what, logic [7:0] got, logic [7:0] expected, int width = 1);
    checks++;
    if (got !== expected)
      report_failure(what, got, expected, width);
  endtask

  function automatic int phase();
    return (access < 0) ? 3 : (rises - 2) % 4;
  endfunction

  // Compare every output with the access table once in each half phase
  always @(clk) begin
    logic       first_half;
    logic       expected_pdcr;
    int         present;
    #(PERIOD / 4);
    first_half = clk;
    present = phase();
    if (reset) begin
      check("G in reset", gray, 8'h00, 8);
      check("PREB in reset", preb, 1'b0);
      check("PDCR in reset", pdcr, 1'b0);
      check("WLE in reset", wle, 1'b0);
      check("SAE in reset", sae, 1'b0);
      check("WE in reset", we, 1'b0);
      check("start in reset", start, 1'b0);
    end else begin
      // PDCR spans mid-phase 3 to mid-phase 1 when the next access moves pair 0
      if (access < 0)
        expected_pdcr = (falls > 0) && moves_pair0(0);
      else
        case (present)
          0:       expected_pdcr = moves_pair0(access);
          1:       expected_pdcr = first_half && moves_pair0(access);
          2:       expected_pdcr = 1'b0;
          default: expected_pdcr = !first_half && moves_pair0(access + 1);
        endcase
      check("G", gray, gray_of(access), 8);
      check("PDCR", pdcr, expected_pdcr);
      check("PREB", preb, access >= 0 && present >= 2);
      check("WLE", wle, access >= 0 && present == 2);
      check("SAE", sae, access >= 0 && present == 3);
      check("WE", we, access >= 0 && present == 2 && program_write[access]);
      check("start", start, present == 3 && rises > 0);

      // Step exactly one bit of G on a consecutive address
      if (access >= 0 && present == 0 && first_half) begin
        accesses++;
        if (moves_pair0(access))
          pair0_accesses++;
        else
          steady_accesses++;
        if (previous_access == access - 1 && access > 0
            && program_address[access] == program_address[access - 1] + 8'd1) begin
          consecutive_steps++;
          check("bits changed on a consecutive step", 8'(count_ones(gray ^ previous_gray)), 8'd1, 4);
        end
        previous_gray   = gray;
        previous_access = access;
      end
    end
  end

  // Let the rising-edge outputs move only at a rising edge, and PDCR only at a falling one
  always @(gray, preb, wle, sae, we, start) begin
    if (!reset && $realtime != last_rise) begin
      checks++;
      report_failure("PREB WLE SAE WE start moved between rising edges", {preb, wle, sae, we, start}, 8'h00, 5);
    end
  end

  always @(pdcr) begin
    if (!reset && $realtime != last_fall) begin
      checks++;
      report_failure("PDCR moved between falling edges", pdcr, 1'b0, 1);
    end
  end

  // Run every pattern and assert reset in each phase of an access, early, either side of mid-phase and late
  initial begin
    pattern_t pattern;
    int       length;
    int       reset_phase;
    real      reset_offset;
    real      release_offset;

    previous_access = -2;
    #0.5 reset = 1'b1;
    for (int run = 0; run <= RUNS; run++) begin
      pattern        = pattern_t'((run + run / 4) % 4);
      length         = (run == 0) ? 270 : (run == 1) ? 400 : 3 + draw() % 60;
      reset_phase    = run % 4;
      reset_offset   = offsets[(run / 4) % 4];
      release_offset = offsets[(run * 3 + 1) % 4];

      // Load the run while reset holds the sequencer
      fill_program(pattern, run % 2);
      repeat (2 + run % 3) @(posedge clk);
      #(release_offset) reset = 1'b0;
      $display("run %0d: %s addresses from %0d, %0d accesses, reset released %0.1f ns after a rising edge",
               run, pattern.name(), program_address[0], length, release_offset);

      // Let the last run finish, and interrupt every other one in its last access or before its first
      if (run == RUNS) begin
        repeat (4 * length + 2) @(posedge clk);
      end else if (run == RUNS - 1) begin
        @(posedge clk);
        #(reset_offset) reset = 1'b1;
        $display("run %0d: reset asserted before the first access, %0.1f ns into the wait", run, reset_offset);
      end else begin
        repeat (2 + 4 * (length - 1) + reset_phase) @(posedge clk);
        #(reset_offset) reset = 1'b1;
        $display("run %0d: reset asserted %0.1f ns into phase %0d of access %0d",
                 run, reset_offset, reset_phase, length - 1);
      end
    end

    #(PERIOD);
    // Refuse a pass that rests on too few cases of either PDCR decision or of the one-bit rule
    if (accesses < 1500)
      $fatal(1, "only %0d accesses were checked", accesses);
    if (pair0_accesses < 500 || steady_accesses < 200 || consecutive_steps < 500)
      $fatal(1, "too few cases: %0d accesses that move pair 0, %0d that keep it, %0d consecutive steps",
             pair0_accesses, steady_accesses, consecutive_steps);
    $display("aardec_logic_tb: %0d accesses move pair 0, %0d keep it, %0d consecutive steps",
             pair0_accesses, steady_accesses, consecutive_steps);
    $display("aardec_logic_tb: %0d accesses, %0d checks, %0d failures", accesses, checks, failures);
    $finish;
  end

endmodule
