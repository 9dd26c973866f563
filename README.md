# AARDEC

AARDEC is the row path and column read-out of a 256-word by 16-bit SRAM instruction buffer on IHP
SG13G2 at 1.2 V, built from sg13_lv MOS on one supply. Instruction fetch is almost always sequential,
so the address is Gray-coded and the low address pair is decoded by an area-efficient
charge-recycling predecoder. On each step the old and the new predecoder line float, share their
charge on a common node, and are then driven to their rails, so the rising line starts from about half
of VDD. The three upper pairs use plain 2-to-4 predecoders. The circuit is hand-written SPICE, the
three predecoders are also drawn on the kit's PCells and extracted, and you
simulate a 16x16 slice that holds the 16 rows selected by the two low pairs, with every predecoder line
and bitline carrying the load it has in the full array.

## Block diagram

```
 co-simulated logic (Icarus): march driver -> aardec_logic (aardec_gray, aardec_seq), clocked at 200 MHz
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

CI runs three configurations side by side. `signoff/aardec.toml` runs the whole slice, the
predecoder benches and the model with the three predecoders as extracted from their drawings and
every other block as schematic (hand-written SPICE with junction areas and estimated wire loads).
The sign-off's own table labels these rows "on the schematic" for that reason.
`signoff/aardec_crpd.toml` checks the drawn recycling predecoder: DRC, LVS, its LEF abstract and the
energy row against the drawn peer, both extracted. `signoff/aardec_pd.toml` checks the two drawn
conventional predecoders: DRC, LVS, their LEF abstracts and one delay row on each block alone.
Every run uses ngspice with the kit's models, one thread per run. S1 and S2 in the run column are
the runs listed below the table. "CI" is the CI run of 2026-12-24 at commit 5f7c453 (`bash .ci/run`
in a clean clone). Since that commit the circuits, benches and configurations have changed in
comments only, and the layout scripts share more helpers while writing the same GDS (an XOR of each
block against the earlier drawing is empty). Records in `doc/runs/` name their own commands.

| row | limit | corners | figure | source | run | state |
|---|---|---|---|---|---|---|
| pattern_tt | 0 bit errors | tt | 0 of 512 bits, DOUT 599 mV from VDD/2 at worst | extracted predecoders in the slice | march, CI | met |
| pattern | 0 bit errors | all five | 0 of 512 bits at every corner | extracted predecoders in the slice | march, CI | met |
| energy_ratio | at most 0.80 | all five | 0.715 tt, 0.726 ss, 0.729 ff, 0.720 sf, 0.725 fs | extracted core against the extracted peer | predecoder, S1 and CI | met |
| share_level | 0.40 to 0.60 VDD, 12 samples | all five | 0.530 to 0.561 VDD over 60 samples | extracted predecoders | predecoder with mismatch, CI | met |
| bl_diff | at least 100 mV | ss at -40 and 105 C | 979 mV at -40 C, 943 mV at 105 C | extracted predecoders in the slice | read, CI | met |
| read_snm | mean minus 3 sigma at least 80 mV, 30 samples | all five | 154 mV at fs, the worst corner | schematic cell | snm with mismatch, CI | met |
| slice_power | at most 450 uW | tt | 231 uW | extracted predecoders in the slice | march, CI | met |
| model_error | at most 10 % | all five | 0.23 tt, 0.26 ss, 0.31 ff, 0.23 sf, 0.34 fs | model against the extracted predecoders | model, CI | met |
| logic_failures | 0 | one run | 0 of 103,811 checks and 3,975 reset samples | RTL in Icarus | logic, CI | met |
| flow_violations | 0 | slow and fast | 0 | routed logic on sg13g2_stdcell | flow, CI | met |
| flow_setup_slack | at least 0 ns | slow and fast, 5 % derate | 0.626 ns slow, 1.073 ns fast | routed logic | flow, CI | met |
| flow_hold_slack | at least 0 ns | slow and fast, 5 % derate | 0.111 ns slow, 0.120 ns fast | routed logic | flow, CI | met |
| model_energy_ratio (own row) | at most 0.80 | all five | 0.713 tt, 0.725 ss, 0.727 ff, 0.718 sf, 0.724 fs | model from block runs of the extracted predecoders | model, CI | met |
| read_bits (own row) | 0 bit errors | tt | 0 of 32 bits | extracted predecoders in the slice | read, CI | met |
| line_delay of `aardec_pd` (own row) | at most 2.5 ns | all five | 0.580 tt, 0.912 ss, 0.435 ff, 0.737 sf, 0.774 fs | drawn block, extracted | pd_line, CI | met |
| en_delay of `aardec_pd_en` (own row) | at most 1.25 ns | all five | 0.538 tt, 0.857 ss, 0.408 ff, 0.680 sf, 0.691 fs | drawn block, extracted | pd_en_line, CI | met |
| energy_ratio_random (stretch) | at most 0.85 | all five | 0.714 tt, 0.726 ss, 0.729 ff, 0.719 sf, 0.725 fs | extracted predecoders | predecoder_random, CI | met |
| slice_leakage (stretch) | at most 200 nW | ff, 105 C | 4122 nW | extracted predecoders in the slice | leakage, CI | missed |
| DRC, LVS and LEF of the three predecoders | zero errors, match, passed | | clean, matched, passed | drawn blocks | S2 and CI | met |

The march writes and reads a checkerboard and its inverse along a Gray-coded consecutive address
march over the 16 rows, with the logic in co-simulation. DOUT is strobed at the end of phase 2 of
the following access, and DIN carries the complement of the expected word during reads, so a dead
output latch or a write on a read shows as bit errors. DOUT stays at least 539 mV from VDD/2 at
every strobe. The sequencer raises PDCR only ahead of an access whose address changes pair 0, so
the march sees 48 PDCR pulses.

The energy row is met at every corner with the recycling predecoder and its conventional peer
both drawn and extracted, with 0.071 to spare at the worst corner (ff), and with PDCR driven by a
flip-flop of sg13g2_buf_1 strength placed next to the pin, since wire on PDCR is charged on every
pulse and the peer has none. At tt the recycling predecoder takes 114.9 fJ per step (73.4 fJ on
the line supply, 27.4 fJ of control and 14.1 fJ in
the PDCR driver) against the peer's 160.8 fJ (S1). At the four crossings of the corner ranges the
ratio is 0.709 to 0.743 (`doc/runs/crossings.txt`). The plan aimed at 0.72 at the five corners,
which is met at tt and sf only. Six nets of the core stay over their wiring budgets, and
`doc/runs/recycling_layout.txt` names them and prices them at 0.023 of the ratio at ff. The peer
swings its line within 1.05 ns of the address at ss, faster than the 2.5 ns that the recycling line
needs. Against a peer narrowed to that deadline the ratio is 0.755 to 0.784 (the same record).

Each line driver holds its decoded value on a dynamic latch node while PDCR is high, and its share
switch gate is the inverse of its NMOS pre-driver, NOR(X, D), so only the new line's switch closes
and only five nets rise per changing step. The circuit was chosen by a study of six candidates on
the schematic with budget wiring (`make crd-study`, `doc/runs/recycling_study.txt`, run against the
earlier copied peer wiring), and its drawings, attempts and net tables are in `doc/failures.rst` and
`doc/runs/recycling_layout.txt`.

The runs named S1 and S2 were made at commit 5f7c453, from the project's root.

| run | command |
|---|---|
| S1 | `signoff sim signoff/aardec_crpd.toml predecoder --corner tt,ss,ff,sf,fs -j 5` |
| S2 | `signoff run signoff/aardec_crpd.toml --only drc,lvs,lef` and `signoff run signoff/aardec_pd.toml --only drc,lvs,lef` |

The slice leakage at ff and 105 C is 20 times the stretch row. The cells are built from sg13_lv,
the kit's low-voltage core MOS, which comes with one threshold only.

## Energy model, logic and flow

`model/aardec_model.py` prices the whole predecoder per step from parameters that the model bench
takes from single-event block runs at each corner: the line capacitance of a high and a low line,
the rising line's shared level V_new, and the energies of the recycling control, the plain drivers,
the PDCR driver and the WLE pulse, and the leakage. A recycled change of pair 0 costs
C_L VDD (VDD - V_new) plus the control and PDCR energy, a change of an upper pair C_L VDD² plus its
driver's, and every access adds the WLE pulse on a pair 3 line and the leakage over 20 ns. The bench
(`model/model_bench.py`) compares the model with the whole predecoder on transistors on a consecutive
and a random trace that no parameter run used, and prices consecutive, random and repeated traces
of 100,000 steps. Every predecoder in these runs is extracted from its drawing. At tt the whole
predecoder takes 365.5 fJ per step on consecutive addresses, 636.2 fJ on random ones and 206.0 fJ on
a repeated one (model, CI). The model prices the recycling pair 0 at 0.713 of its peer at tt, 0.001
to 0.002 below the transistor energy_ratio at every corner.

`rtl/aardec_logic.sv` wires the Gray address register and the four-phase sequencer. Its testbench
(`tb/aardec_logic_tb.sv`) checks every half phase against a reference model of the access table
over consecutive, random and repeated addresses, with writes and reads mixed and reset asserted in
every phase, and checks that PDCR is high from mid-phase 3 to mid-phase 1 exactly when the next
address changes pair 0. `tb/aardec_reset_tb.sv` fails on any unknown output from reset on.
`flow/run.sh` takes the logic through the kit's stock OpenROAD flow on sg13g2_stdcell at 200 MHz and
times the routed design at the slow and fast corners with a 5 % derate.

`doc/datasheet.rst` is the user's guide to the macro, with its plots made by `doc/plots.py` from
named runs.

## Layout

![Drawn recycling predecoder](doc/aardec_crpd_layout.png)

`layout/aardec_crpd.py` draws the recycling predecoder and `layout/aardec_pd.py` the two
conventional predecoders, `aardec_pd` and `aardec_pd_en`, with klayout.db, the kit's PCells and the
shared helpers of `layout/aardec_layout.py`. `make layout` writes the GDS of each block to
`build/gds/` and its LEF abstract, written from the same shapes, to `build/lef/`. Each block is four
line slices at a 4.0 um line pitch, every other one mirrored so that neighbours share a rail and the
n-well, with dummy rows at both ends. The address, complement, PDCR and EN routes run on Metal3
straight over the column of gates that they feed, and the input inverters sit inside the span of
those gates, so every route ends at its last feed. In the recycling predecoder, PDCR and PDCRB run
1.5 um apart between each line's latch and its NAND-NOR pair, and that pair sits over a short
channel. `doc/runs/recycling_layout.txt` gives the extracted net tables of all three blocks and the
drawing steps, and `layout/plot_layout.py` makes the pictures from the GDS.

| block | size | area | DRC | LVS | LEF check |
|---|---|---|---|---|---|
| `aardec_crpd` | 16.25 x 19.36 um | 314.6 um² | clean | matched | passed |
| `aardec_pd` | 8.70 x 19.36 um | 168.4 um² | clean | matched | passed |
| `aardec_pd_en` | 9.70 x 19.36 um | 187.8 um² | clean | matched | passed |

The figures come from S2. The recycling predecoder takes 1.87 times the area of its conventional
peer, where the reference paper's takes 2.15 times. Area is reported and not bound.

<img src="doc/aardec_pd_layout.png" alt="Drawn aardec_pd" width="30%"> <img src="doc/aardec_pd_en_layout.png" alt="Drawn aardec_pd_en" width="30%">

## Planted faults

| fault | configuration | what it does | caught by |
|---|---|---|---|
| `tests/faults/dout_unlatched.patch` | aardec | DOUT taken straight from the sense amplifier | `read_bits` |
| `tests/faults/layout_share_open.patch` | aardec_crpd | line 0's share switch left off the CS bus in the drawing alone | LVS |
| `tests/faults/gp_on_decode.patch` | aardec_crpd, aardec | both inputs of the PMOS pre-driver NAND on D, in the drawing and the schematic, so the new line's PMOS turns on during the share | `energy_ratio` in both configurations (1.127 to 1.152 at the five corners in aardec_crpd) |
| `tests/faults/gp_on_decode.patch`, second entry | aardec | the same slip, seen through the model's parameter runs | `model_energy_ratio` (1.124 to 1.146) |
| `tests/faults/pdcr_late.patch` | aardec | the PDCR decision taken an access late, from the access being started | `logic_failures` |

The fault figures come from the CI run named under Results. The drawn conventional predecoders carry
no planted fault of their own. A slip in their drawing meets DRC, LVS and their delay rows in
`signoff/aardec_pd.toml`.

Open items, all listed in `signoff/pending`: the leakage stretch row, and the plan's aim of 0.72 for
the energy ratio, missed at ss, ff and fs, with the six core nets that stay over their wiring
budgets.

## Running it

You need ngspice 45 with KLU and the OSDI models of the kit, Icarus Verilog 13, Python 3 with NumPy
and pytest (and matplotlib for the plots), KLayout with its Python module (in `PYTHON_EXE`), Magic
and Netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the sign-off tool this project is
judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending`.

The main job is the checkerboard march of the whole slice at the typical corner:

```
make march
```

`make all` compiles the co-simulated logic, writes the slice benches' cell start states from
`benches/cell_states.py` and draws the recycling core. The tests, the whole sign-off on every
configuration in `signoff/` (side by side, each to its end) and the list of open items run with:

```
make check
```

`bash .ci/run` installs what CI needs and runs `make check` in a fresh clone. `make logic` runs the
logic testbenches and `make flow` the OpenROAD flow on their own.

Longer records are make targets outside CI, and their results are kept in `doc/runs/`:
`make share-sweep` (share switch sizing at ss and sf), `make predecoder-corners` (energy split at the
five corners), `make snm-fs-300` (300 mismatch samples of the read SNM at fs) and `make crd-study`
(the recycling driver candidates on the schematic with budget wiring, about 6 minutes).
`benches/net_table.py` prints the extracted capacitance of every toggling net of the core against
its budget (`doc/runs/recycling_layout.txt`).

## Run times

Time of one run of each bench, from the run folders of the CI run at commit 5f7c453 on 8 cores, in
which all three configurations ended in SIGNOFF PASS. The three configurations run side by side,
`signoff/aardec.toml` with seven runs at once, `signoff/aardec_crpd.toml` with two and
`signoff/aardec_pd.toml` with one, so the short runs early in CI share the cores. Every ngspice run
has one thread, so its wall time is its CPU time. The flow uses two threads, and its CPU time (user
and system) was taken from a run of `signoff sim signoff/aardec.toml flow` outside CI.

| bench | run | time per run | CPU time per run | runs in CI |
|---|---|---|---|---|
| march | one corner, 1312 ns of the whole slice | 32 to 35 min | the same | 5 |
| read | one corner and temperature, 112 ns of the whole slice | 3.1 to 3.4 min | the same | 3, and 1 more for the fault |
| predecoder | one corner or sample, 9 Gray steps | 11 to 32 s | the same | 65 in aardec, 5 in aardec_crpd, 5 more in each for the pre-driver fault |
| predecoder_random | one corner, 16 steps | 21 to 29 s | the same | 5 |
| snm | one sample | below 1 s | the same | 150 (30 samples at each corner) |
| leakage | ff, 500 ns idle | 63 s | the same | 1 |
| model | one corner, six decks in turn | 112 to 132 s | the same | 5, and 5 more for its fault |
| pd_line, pd_en_line | one corner, the drawn block on its line loads | 8 to 67 s | the same | 5 each |
| logic | both testbenches in Icarus | 2 s | below 2 s | 1, and 1 more for its fault |
| flow | synthesis to routing and timing at two corners | 99 s | about 101 s | 1 |
| DRC, LVS, LEF and extraction | each drawn block | about 40 s | the same | 1, and 1 more for each fault of the core |
| column, sense_offset, share, ctrl, droop | design benches outside CI | not timed here | | 0 |

The whole CI run took 46 min 4 s of wall time, most of it the five marches side by side (the
aardec spec check took 35.5 min and its four faults 9.4 min).

## Documents

- `doc/datasheet.rst` is the datasheet, for a designer who integrates the macro.
- `doc/design_review.rst` holds the findings of the plan review, their fixes and the runs that cover them.
- `doc/failures.rst` keeps every design failure met so far, with its cause and fix.
- `doc/runs/` keeps the records of runs outside CI.
