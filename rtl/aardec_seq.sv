// Four-phase access sequencer
`timescale 1ns / 1ps

module aardec_seq (
  input  logic clk,
  input  logic reset,
  input  logic write,
  input  logic pair0_change,
  output logic start,
  output logic pdcr,
  output logic wle,
  output logic preb,
  output logic sae,
  output logic we
);

  typedef enum logic [1:0] {
    PHASE0 = 2'b00,
    PHASE1 = 2'b01,
    PHASE2 = 2'b11,
    PHASE3 = 2'b10
  } phase_t;

  phase_t phase;
  phase_t phase_next;
  logic   armed;
  logic   running;
  logic   running_next;
  logic   write_access;

  // Leave phase 3 from the second rising edge after reset on. The start waits for
  // no PDCR rise, because a first address that leaves pair 0 alone raises none.
  assign start = (phase == PHASE3) && armed;
  assign running_next = running || start;

  // Step the Gray phase counter
  always_comb begin
    case (phase)
      PHASE0:  phase_next = PHASE1;
      PHASE1:  phase_next = PHASE2;
      PHASE2:  phase_next = PHASE3;
      default: phase_next = phase_t'(start ? PHASE0 : PHASE3);
    endcase
  end

  // Register the phase and the rising-edge outputs
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase        <= PHASE3;
      armed        <= 1'b0;
      running      <= 1'b0;
      write_access <= 1'b0;
      preb         <= 1'b0;
      wle          <= 1'b0;
      sae          <= 1'b0;
      we           <= 1'b0;
    end else begin
      phase   <= phase_next;
      armed   <= 1'b1;
      running <= running_next;
      if (start)
        write_access <= write;
      preb <= running_next && (phase_next == PHASE2 || phase_next == PHASE3);
      wle  <= running_next && (phase_next == PHASE2);
      sae  <= running_next && (phase_next == PHASE3);
      we   <= running_next && (phase_next == PHASE2) && write_access;
    end
  end

  // Decide PDCR at mid-phase 3 and hold the decision until mid-phase 1. The next
  // address is valid half a phase ahead of the address register's edge, and PDCR
  // rises only when that address moves pair 0.
  always_ff @(negedge clk or posedge reset) begin
    if (reset)
      pdcr <= 1'b0;
    else if (phase == PHASE3)
      pdcr <= pair0_change;
    else if (phase != PHASE0)
      pdcr <= 1'b0;
  end

endmodule
