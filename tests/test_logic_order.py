# Sequencer order tests in Icarus

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/aardec_cosim_tb.sv", "tb/aardec_march_driver.sv", "rtl/aardec_gray.sv", "rtl/aardec_seq.sv"]

HARNESS = """
`timescale 1ns / 1ps
module harness;
  logic clk = 0;
  logic reset = 0;
  logic [0:7] g;
  logic pdcr, wle, preb, sae, we;
  logic [0:15] din;
  real release_ns;

  aardec_cosim_tb #(.BENCH("TOP")) dut (.*);

  always #2.5 clk = ~clk;

  initial begin
    if (!$value$plusargs("release=%f", release_ns))
      $fatal(1, "no release time");
    #0.5 reset = 1;
    #(release_ns - 0.5) reset = 0;
    #1400 $finish;
  end

  always @(g, pdcr, wle, preb, sae, we, din, reset)
    $strobe("%0.3f %b %b %b %b %b %b %b %b", $realtime, reset, g, pdcr, wle, preb, sae, we, din);
endmodule
"""


PROGRAM_HARNESS = """
`timescale 1ns / 1ps
module harness;
  localparam int LENGTH = COUNT;
  logic clk = 0;
  logic reset = 0;
  logic [8*LENGTH-1:0] addresses = {ADDRESSES};
  logic [7:0] address;
  logic [7:0] gray;
  logic [0:7] g;
  logic start, pair0_change, pdcr, wle, preb, sae, we;
  int step;
  real release_ns;

  aardec_gray #(.WIDTH(8)) gray_register (
    .clk, .reset, .load(start), .binary(address), .gray, .pair0_change
  );

  aardec_seq sequencer (
    .clk, .reset, .write(1'b0), .pair0_change, .start, .pdcr, .wle, .preb, .sae, .we
  );

  assign address = addresses[8 * (step < LENGTH ? step : LENGTH - 1) +: 8];

  always @(posedge clk or posedge reset)
    if (reset)
      step <= 0;
    else if (start)
      step <= step + 1;

  always_comb
    for (int i = 0; i < 8; i++)
      g[i] = gray[i];

  always #2.5 clk = ~clk;

  initial begin
    if (!$value$plusargs("release=%f", release_ns))
      $fatal(1, "no release time");
    #0.5 reset = 1;
    #(release_ns - 0.5) reset = 0;
    #400 $finish;
  end

  always @(g, pdcr, wle, preb, sae, we, reset)
    $strobe("%0.3f %b %b %b %b %b %b %b %b", $realtime, reset, g, pdcr, wle, preb, sae, we, 16'h0);
endmodule
"""

# Binary addresses from reset: Gray 0100 leaves pair 0 alone, 0100 again changes
# nothing, 0110 moves pair 0, 0010 moves pair 1 only, then 0010, 0000, 0001 and 0011
PROGRAM = [7, 7, 4, 3, 3, 0, 1, 2]


def simulate(tmp_path, top, release_ns, program=None):
    harness = tmp_path / "harness.sv"
    if program is None:
        harness.write_text(HARNESS.replace("TOP", top))
        sources = [str(ROOT / name) for name in SOURCES]
    else:
        addresses = ", ".join(f"8'd{address}" for address in reversed(program))
        harness.write_text(PROGRAM_HARNESS.replace("COUNT", str(len(program)))
                           .replace("ADDRESSES", addresses))
        sources = [str(ROOT / name) for name in SOURCES if name.startswith("rtl/")]
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "harness", "-o", str(binary), str(harness)] + sources,
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+release={release_ns}"], cwd=tmp_path,
                            check=True, capture_output=True, text=True)
    events = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 9:
            continue
        time, reset, g, pdcr, wle, preb, sae, we, din = fields
        events.append(dict(time=float(time), reset=reset, g=g, pdcr=pdcr, wle=wle, preb=preb,
                           sae=sae, we=we, din=din))
    assert events, result.stdout
    return events


def edges(events, name, start_ns, level=None):
    """Times after start_ns at which a signal changes, optionally only to one level."""
    found = []
    previous = None
    for event in events:
        if previous is not None and event[name] != previous and event["time"] >= start_ns:
            if level is None or event[name] == level:
                found.append(event["time"])
        previous = event[name]
    return found


@pytest.mark.parametrize("top", ["march", "read"])
@pytest.mark.parametrize("release_ns", [10.0, 11.25, 12.5, 13.0, 14.9, 15.0, 16.25, 17.4])
def test_pdcr_rises_before_first_address_change(tmp_path, top, release_ns):
    print(f"{top}: reset released at {release_ns} ns")
    events = simulate(tmp_path, top, release_ns)
    rises = edges(events, "pdcr", release_ns, "1")
    changes = edges(events, "g", release_ns)
    assert rises and changes
    print(f"first PDCR rise {rises[0]} ns, first address change {changes[0]} ns")
    assert rises[0] < changes[0]


@pytest.mark.parametrize("top", ["march", "read"])
def test_reset_holds_outputs_known_and_idle(tmp_path, top):
    print(f"{top}: outputs during and after reset")
    events = simulate(tmp_path, top, 12.0)
    for event in events:
        if event["time"] >= 0.5:
            assert not any(level in event[name] for name in event if name != "time" for level in "xz")
        if 0.5 <= event["time"] < 12.0:
            assert event["preb"] == event["pdcr"] == event["wle"] == event["sae"] == event["we"] == "0"


def access_starts(events, release_ns=12.0):
    """Access starts, placed 10 ns ahead of every wordline enable."""
    return [time - 10.0 for time in edges(events, "wle", release_ns, "1")]


def level(events, name, at_ns):
    """Level of a signal at a time, from the last event at or before it."""
    current = None
    for event in events:
        if event["time"] > at_ns:
            break
        current = event[name]
    return current


def check_pdcr_rule(events, starts):
    """Require PDCR high from mid-phase 3 to mid-phase 1 exactly when an access moves pair 0."""
    moves = []
    for access, start in enumerate(starts):
        before = level(events, "g", start - 0.1)
        after = level(events, "g", start + 0.1)
        changed = before[:2] != after[:2]
        expected = "1" if changed else "0"
        for at in (start - 2.4, start, start + 7.4):
            assert level(events, "pdcr", at) == expected, f"access {access} at {start} ns"
        if access > 0:
            assert level(events, "pdcr", start - 2.6) == "0", f"access {access} at {start} ns"
        assert level(events, "pdcr", start + 7.6) == "0", f"access {access} at {start} ns"
        moves.append(changed)

    # Count the rises too, so that no pulse hides between the sampled points
    rises = [time for time in edges(events, "pdcr", 0.0, "1") if time < starts[-1] + 10.0]
    assert len(rises) == sum(moves)
    return moves


def test_march_phases(tmp_path):
    print("march: phase order of every access")
    events = simulate(tmp_path, "march", 12.0)
    starts = access_starts(events)
    assert len(starts) >= 65
    preb_falls = edges(events, "preb", 12.0, "0")
    sae_rises = edges(events, "sae", 12.0, "1")
    we_rises = edges(events, "we", 12.0, "1")
    for access, start in enumerate(starts[:65]):
        assert access == 0 or start in preb_falls
        assert start + 15.0 in sae_rises
        assert (start + 10.0 in we_rises) == (access < 64 and (access // 16) % 2 == 0)


def test_march_pdcr_only_before_pair0_changes(tmp_path):
    print("march: PDCR pulses before the 48 steps that move pair 0 and skips the other 17 accesses")
    events = simulate(tmp_path, "march", 12.0)
    starts = access_starts(events)[:65]
    moves = check_pdcr_rule(events, starts)

    # Gray 0 after reset moves nothing, and Gray 0010 to 0110 moves pair 1 alone
    assert level(events, "g", starts[0] + 0.1) == "00000000"
    assert level(events, "g", starts[3] + 0.1)[:4] == "0100"
    assert level(events, "g", starts[4] + 0.1)[:4] == "0110"
    assert not moves[0] and not moves[4]
    assert sum(moves) == 48


def test_read_pdcr_only_on_the_first_access(tmp_path):
    print("read: PDCR pulses before the step to the far row and never on its repeats")
    events = simulate(tmp_path, "read", 12.0)
    starts = access_starts(events)[:8]
    moves = check_pdcr_rule(events, starts)
    assert moves == [True] + [False] * 7


@pytest.mark.parametrize("release_ns", [11.0, 13.0, 14.9, 16.25])
def test_start_that_leaves_pair0_alone(tmp_path, release_ns):
    print(f"program from Gray 0100, reset released at {release_ns} ns")
    events = simulate(tmp_path, "program", release_ns, PROGRAM)
    starts = access_starts(events, release_ns)
    assert len(starts) >= len(PROGRAM) + 4

    # Leave phase 3 at the second rising clock edge after reset, with PDCR still low
    rising = [2.5 + 5.0 * k for k in range(100) if 2.5 + 5.0 * k > release_ns]
    print(f"first access at {starts[0]} ns, second rising edge at {rising[1]} ns")
    assert starts[0] == rising[1]
    assert not any(event["pdcr"] == "1" for event in events if event["time"] <= starts[0])

    moves = check_pdcr_rule(events, starts)
    assert moves[:8] == [False, False, True, False, False, True, True, True]
    assert not any(moves[8:])


def test_march_address_steps_one_bit(tmp_path):
    print("march: every address change moves exactly one bit at an access start")
    events = simulate(tmp_path, "march", 12.0)
    starts = set(access_starts(events))
    previous = None
    changes = 0
    for event in events:
        if previous is not None and event["g"] != previous:
            assert event["time"] in starts
            assert sum(a != b for a, b in zip(event["g"], previous)) == 1
            assert event["g"][4:] == "0000"
            changes += 1
        previous = event["g"]
    assert changes >= 63


def test_read_din_is_complement_on_reads(tmp_path):
    print("read: DIN carries the complement of the expected word on reads")
    events = simulate(tmp_path, "read", 12.0)
    words = []
    for start in access_starts(events)[:4]:
        state = [event for event in events if event["time"] <= start + 1.0][-1]
        words.append(state["din"])
    assert words == ["1" * 16, "0" * 16, "0" * 16, "1" * 16]
