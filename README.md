# AARDEC

AARDEC is the row path and column read-out of a 256-word by 16-bit SRAM instruction buffer on IHP
SG13G2 at 1.2 V, built from sg13_lv MOS on one supply. Instruction fetch is almost always sequential,
so the address is Gray-coded and the low address pair is decoded by an area-efficient
charge-recycling predecoder. On each step the old and the new predecoder line float, share their
charge on a common node, and are then driven to their rails, so the rising line starts from about half
of VDD. The three upper pairs use plain 2-to-4 predecoders. The circuit is hand-written SPICE, and you
simulate a 16x16 slice that holds the 16 rows selected by the two low pairs, with every predecoder line
and bitline carrying the load it has in the full array.

## Block diagram

```
 co-simulated logic (Icarus): march driver -> aardec_gray -> aardec_seq, clocked at 200 MHz
        | G[7:0] PDCR WLE PREB SAE WE DIN[15:0], every output from a flip-flop
        v   dac bridges, then transistor buffers on their own supply source
 aardec_slice
   G[1:0], PDCR -> aardec_crpd  (recycling 2-to-4)    -> P0[3:0] -+
   G[3:2]       -> aardec_pd    (2-to-4)              -> P1[3:0] -+-> 16 x aardec_rowdec -> WL[15:0]
   G[5:4]       -> aardec_pd    (2-to-4)              -> P2[3:0] -+   (NAND4 and inverter)
   G[7:6], WLE  -> aardec_pd_en (2-to-4 with enable)  -> P3[3:0] -+
   every predecoder line also drives aardec_pdl_load (its other row decoders and wire)
   WL[15:0] -> aardec_array (16 x 16 aardec_cell), every bitline pair also drives aardec_bl_load
   BL, BLB[15:0] -> 16 x aardec_column (precharge, sense amplifier, output latch, write driver)
   PREB, SAE, WE -> aardec_ctrl (buffers)                                 DOUT[15:0] out
```

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated
wire loads), in ngspice with the kit's models, one thread per run. "CI" in the run column is the
CI run of 2026-12-23, `bash .ci/run` in a clean clone, whose `signoff run signoff/aardec.toml`
ended in SIGNOFF OPEN. Records in `doc/runs/` name their own commands.

| row | limit | corners | figure | run | state |
|---|---|---|---|---|---|
| pattern_tt | 0 bit errors | tt | 0 of 512 bits, DOUT 599 mV from VDD/2 at worst | march, CI | met |
| pattern | 0 bit errors | all five | 0 of 512 bits at every corner | march, CI | met on the schematic; the extracted predecoder is pending |
| energy_ratio | at most 0.80 | all five | 0.767 tt, 0.778 ss, 0.783 ff, 0.769 sf, 0.777 fs | predecoder, CI | met on the schematic |
| share_level | 0.40 to 0.60 VDD, 12 samples | all five | 0.503 to 0.549 VDD over 60 samples | predecoder with mismatch, CI | met on the schematic |
| bl_diff | at least 100 mV | ss at -40 and 105 C | 980 mV at -40 C, 943 mV at 105 C | read, CI | met |
| read_snm | mean minus 3 sigma at least 80 mV, 30 samples | all five | 220 tt, 225 ss, 182 ff, 235 sf, 154 fs (mV) | snm with mismatch, CI | met |
| slice_power | at most 450 uW | tt | 231 uW | march, CI | met |
| model_error | at most 10 % | all five | none | the model is not built | pending |
| logic_failures, flow rows | 0 failures, no violation, no negative slack | tt | none | the logic bench and flow are not built | pending |
| read_bits (own row) | 0 bit errors | tt | 0 of 32 bits | read, CI | met |
| energy_ratio_random (stretch) | at most 0.85 | all five | 0.783 tt, 0.796 ss, 0.800 ff, 0.785 sf, 0.794 fs | predecoder_random, CI | met |
| slice_leakage (stretch) | at most 200 nW | ff, 105 C | 4042 nW, with 9976 nW more lost into the other 240 rows | leakage, CI | missed |

The march writes and reads a checkerboard and its inverse along a Gray-coded consecutive address
march over the 16 rows, with the logic in co-simulation. DOUT is strobed at the end of phase 2 of
the following access, and DIN carries the complement of the expected word during reads, so a dead
output latch or a write on a read shows as bit errors. DOUT stays at least 539 mV from VDD/2 at
every strobe.

At tt the recycling predecoder's line supply takes 73 fJ per step against the peer's 161 fJ, its
control 35 fJ and its PDCR driver 16 fJ (`doc/runs/predecoder_corners.txt`). The plan's targets
before layout (0.72 at tt and 0.77 elsewhere) are missed by 0.05 and 0.01, and `doc/failures.rst`
records the attempts. The slice leakage at ff and 105 C is 20 times the stretch row. The cells are
built from sg13_lv, the kit's low-voltage core MOS, which comes with one threshold only.

Two planted circuit faults are caught by CI. Removing the recycling driver's interlock
(`tests/faults/no_interlock.patch`) fails `energy_ratio`, and taking DOUT straight from the sense
amplifier (`tests/faults/dout_unlatched.patch`) fails `read_bits`. A third slip, the share switch
driven straight from the share request (`tests/faults/share_request_switch.patch`), leaves the
ratio below its limit and is listed in `signoff/pending`.

Open items, all listed in `signoff/pending`: the drawn and extracted predecoder, the energy model,
the logic bench and OpenROAD flow, the layout and logic faults, the share-request fault above and
the leakage stretch row.

## Running it

You need ngspice 45 with KLU and the OSDI models of the kit, Icarus Verilog 13, Python 3 with NumPy
and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off tool this project is
judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending`.

The main job is the checkerboard march of the whole slice at the typical corner:

```
make march
```

The tests, the whole sign-off on every configuration in `signoff/` and the list of open items run with:

```
make check
```

`bash .ci/run` installs what CI needs and runs `make check` in a fresh clone.

Longer records are make targets outside CI, and their results are kept in `doc/runs/`:
`make share-sweep` (share switch sizing at ss and sf), `make predecoder-corners` (energy split at the
five corners) and `make snm-fs-300` (300 mismatch samples of the read SNM at fs).

## Run times

CPU time of one run of each bench, one thread, on an 8-core machine (2026-12-23). The march
times come from `doc/runs/march_timing.txt`, the read time from the CI run, and the others from
`signoff sim signoff/aardec.toml BENCH --corner tt -j 1` (leakage at ff) and the records in
`doc/runs/`:

| bench | run | CPU time per run | runs in CI |
|---|---|---|---|
| march | one corner, 1307 ns of the whole slice | 27 to 30 min | 5 |
| read | one corner and temperature, 107 ns of the whole slice | 2.2 to 2.4 min | 3 |
| predecoder | one corner or sample, 9 Gray steps | 132 s | 65 (5 corners and 12 samples at each) |
| predecoder_random | one corner | 17 s | 5 |
| snm | one sample | 0.5 s | 150 (30 samples at each corner) |
| leakage | ff, 500 ns idle | 46 s | 1 |
| column | one corner, design bench outside CI | 93 to 128 s | 0 |
| sense_offset | one sample, design bench outside CI | 17 s | 0 |
| share, ctrl | design benches outside CI | not timed | 0 |

The planted faults rerun the predecoder bench at five corners (two faults) and the read bench at
tt in patched copies. The CI run took 27 min of wall time on 8 cores, most of it the five marches
side by side.

## Documents

- `doc/design_review.rst` holds the findings of the plan review, their fixes and the runs that cover them.
- `doc/failures.rst` keeps every design failure met so far, with its cause and fix.
- `doc/runs/` keeps the records of runs outside CI.
