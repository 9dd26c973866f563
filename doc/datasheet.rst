AARDEC datasheet
================

AARDEC is the row path and column read-out of a 256-word by 16-bit SRAM instruction buffer on IHP
SG13G2. It runs from one 1.2 V supply and is built from sg13_lv MOS alone. Because instruction fetch
is almost always sequential, the address is Gray-coded, and the low address pair is decoded by an
area-efficient charge-recycling predecoder (``aardec_crpd``). When a consecutive access changes pair
0, the old and the new predecoder line float, share their charge on a common node (CS) and are then
driven to their rails, so the rising line starts from about half of VDD. The three upper pairs use
plain 2-to-4 predecoders, and each row has a NAND4 decoder and a wordline inverter. Every column has
a PMOS precharge and equalizer, a latch-type sense amplifier, an output latch and a write driver.

The circuit is hand-written SPICE. The three predecoders are also drawn on the PDK's PCells and are
simulated extracted. You simulate the macro as a 16x16 slice (``aardec_slice``), which holds the
16 rows selected by the two low pairs while the upper pairs stay on one code. Every predecoder line
and bitline in the slice carries the load that it has in the full 256x16 array. A sequencer and a
Gray address register in SystemVerilog (``aardec_seq``, ``aardec_gray``) drive the slice.

Pins
----

The slice has the ports below. Every address, control and data input must come from a flip-flop of
the access logic. In the testbenches each one is driven through a transistor buffer on its own
supply source.

.. list-table:: ``aardec_slice``
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - G0 to G7
     - input
     - Gray-coded row address in four pairs. G1 and G0 drive the recycling predecoder, G3 and G2,
       G5 and G4, G7 and G6 the plain ones.
   * - PDCR
     - input
     - Recycling signal of pair 0. It is high from mid-phase 3 to mid-phase 1 around an access
       that changes pair 0, and low otherwise. Drive it from a flip-flop placed next to the pin
       (see Predecoder energy).
   * - WLE
     - input
     - Wordline enable, high in phase 2. It enters through the pair 3 predecoder.
   * - PREB
     - input
     - Bitline precharge and equalize, active low (phases 0 and 1).
   * - SAE
     - input
     - Sense enable, high in phase 3.
   * - WE
     - input
     - Write enable, high in phase 2 of a write.
   * - DIN0 to DIN15
     - input
     - Write data.
   * - DOUT0 to DOUT15
     - output
     - Read data from the output latch, held from phase 3 of an access until the next sense.
       SAE rises in every access, so a write also puts the written word on DOUT.
   * - DSBL, DSBLB
     - input
     - Stored levels of the 240 cells outside the slice on the BL and BLB side of every column.
       They exist only in the slice, where the testbench sets them against the read.
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground.

The drawn recycling predecoder is a cell of its own with the ports below. Its control supply is
separate so that a testbench can split line energy from control energy. In the slice, VDDC is tied
to VDD.

.. list-table:: ``aardec_crpd``
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - G0, G1
     - input
     - Address pair 0.
   * - PDCR
     - input
     - Recycling signal. Its complement is formed inside.
   * - L0 to L3
     - output
     - Predecoder lines of pair 0 (P0L0 to P0L3 in the slice).
   * - VDD
     - supply
     - Line drivers and every n-well.
   * - VDDC
     - supply
     - Sources of the recycling control.
   * - VSS
     - supply
     - Ground.

The drawn conventional predecoders are cells of their own too. ``aardec_pd`` decodes pairs 1 and 2,
and ``aardec_pd_en`` decodes pair 3 with WLE on EN, so that no line of pair 3 rises while WLE is low.

.. list-table:: ``aardec_pd`` and ``aardec_pd_en``
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - G0, G1
     - input
     - Address pair, low bit on G0.
   * - EN
     - input
     - ``aardec_pd_en`` only. Line enable, WLE in the slice.
   * - L0 to L3
     - output
     - Predecoder lines. Line k is high on code k (and EN high).
   * - VDD, VSS
     - supply
     - Supply and ground.

Every drawn block comes with a LEF abstract (``build/lef/``), whose pins lie on the labelled metal of
the drawing and whose other metal is obstruction.

The access logic is two synthesizable modules, which ``aardec_logic`` wires together (ports clk,
reset, address, write, start, gray, pdcr, wle, preb, sae and we). If you use the modules on their
own, connect ``start`` of the sequencer to ``load`` of the address register, and ``pair0_change`` of
the register to the sequencer.

.. list-table:: ``aardec_gray`` (parameter WIDTH, 8)
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz clock.
   * - reset
     - input
     - Asynchronous reset, active high. Clears the address to 0.
   * - load
     - input
     - Loads the next address at the rising edge.
   * - binary[WIDTH-1:0]
     - input
     - Binary address of the next access.
   * - gray[WIDTH-1:0]
     - output
     - Registered Gray address (G0 to G7).
   * - pair0_change
     - output
     - High when the next address moves G0 or G1.

.. list-table:: ``aardec_seq``
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz clock.
   * - reset
     - input
     - Asynchronous reset, active high.
   * - write
     - input
     - The next access is a write. Sampled with ``start``.
   * - pair0_change
     - input
     - From ``aardec_gray``, sampled at mid-phase 3.
   * - start
     - output
     - High through phase 3 once the sequencer runs. The rising edge that ends phase 3 loads the
       next address and starts the access.
   * - pdcr, wle, preb, sae, we
     - output
     - Slice controls, each from a flip-flop. PDCR comes from a falling-edge flip-flop, the
       others from rising edges.

Reset turns the precharge on, holds PDCR, WLE, SAE and WE low and releases into phase 3. The first
access starts at the second rising edge after the release, whether or not PDCR rises.

Access
------

An access takes four phases of the 200 MHz clock (20 ns), so accesses run at 50 MHz.

.. list-table::
   :header-rows: 1
   :widths: 8 8 18 8 8 50

   * - Phase
     - PREB
     - PDCR
     - WLE
     - SAE
     - Action
   * - 0
     - 0
     - 1
     - 0
     - 0
     - G changes at the phase start. The two changing pair 0 lines float and share on CS, and
       the bitlines precharge.
   * - 1
     - 0
     - 1, then 0 at mid-phase
     - 0
     - 0
     - The share goes on until mid-phase. Then the latches open and the changing lines are
       driven to their rails.
   * - 2
     - 1
     - 0
     - 1
     - 0
     - The wordline is high. A read develops the bitline differential, or WE writes.
   * - 3
     - 1
     - 0, then 1 at mid-phase if the next access changes pair 0
     - 0
     - 1
     - The wordline is low and sensing starts at the phase start. DOUT is latched.

The diagram shows an access that follows a change of pair 0 and precedes another one (``~`` marks
the shared level near VDD/2).

::

                phase 0     phase 1     phase 2     phase 3     phase 0
                |           |           |           |           |
    CLK         /-----\_____/-----\_____/-----\_____/-----\_____/-----\_____
    G[7:0]      X===============================================X===========
    PDCR        ------------------\_______________________/-----------------
    P0, old     -\~~~~~~~~~~~~~~~~\_________________________________________
    P0, new     _/~~~~~~~~~~~~~~~~/-----------------------------------------
    PREB        ________________________/-----------------------\___________
    WLE, WL     ________________________/-----------\_______________________
    WE (write)  ________________________/-----------\_______________________
    SAE         ____________________________________/-----------\___________
    DOUT        ======================================X=====================

PDCR rises 2.5 ns before the address moves, so each latch is closed when its decoded input changes.
The share lasts 7.5 ns, and the lines then have 2.5 ns to reach their rails before WLE rises. Only a
line whose latched value differs from its new decoded value floats and shares. Its share switch is
closed while the line is high or changing, so between accesses CS sits at the selected line's
level less an NMOS threshold. WLE reaches the rows
through pair 3, so every NAND4 output stays high while two pair 0 lines sit at mid-level, which
avoids wordline glitches and crowbar current in the row decoders.

The following rules apply when you drive the slice from your own logic:

- G must leave a flip-flop and change at the start of phase 0. On a consecutive step exactly one
  bit changes, which keeps the pair 0 decode free of glitches.
- The next address must be valid at mid-phase 3 of the access before it, half a phase ahead of the
  address register's edge, because the PDCR decision is taken there.
- PDCR must rise only ahead of an access that changes pair 0. A wrong decision costs energy and
  never a bit. With PDCR low the latches stay transparent, and the changed lines are driven rail
  to rail.
- PDCR must stay high for at most 200 ns at a time. The latch node of each line driver holds
  its value dynamically while PDCR is high. At ff and 105 C a high node falls by 208 mV and a low
  node rises by 223 mV in 200 ns, and after 1 us both are past mid-rail, where the PMOS and NMOS
  of a line driver conduct at once (``signoff sim signoff/aardec.toml droop --corner ff,tt --schematic``,
  without wiring on the node). The sequencer holds PDCR high for 10 ns, and for 15 ns on the
  first access after reset, when neither node has moved towards the other rail.
- DOUT is latched in phase 3 and is held by the output latch alone until the next sense. The bit
  checks of the testbenches strobe it at the end of phase 2 of the following access.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 25
     - 105
     - °C
   * - Clock
     -
     - 200
     -
     - MHz
   * - Access rate
     -
     - 50
     -
     - MHz

Every result below is given at the five corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 28 22

   * - Corner
     - Process
     - VDD (V)
     - Temp. (°C)
     - Resistor, capacitor, HBT models
     - Wire C, wire R scale
   * - tt
     - tt
     - 1.20
     - 25
     - typical
     - 1.0, 1.0
   * - ss
     - ss
     - 1.08
     - -40
     - wcs
     - 1.1, 1.15
   * - ff
     - ff
     - 1.32
     - 105
     - bcs
     - 0.9, 0.85
   * - sf
     - sf
     - 1.08
     - -40
     - typical
     - 1.0, 1.0
   * - fs
     - fs
     - 1.08
     - 105
     - typical
     - 1.0, 1.0

The wire scales apply to the estimated wire loads of the schematic blocks. The drawn predecoders
carry their extracted wiring instead.

No block is a feedback amplifier or self-biased. The sense amplifier is a regenerative latch, so no
stability or start-up figure applies.

Results
-------

Every figure in this section comes from one of the runs below, made from the project's root, unless
a table names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - S1
     - ``signoff sim signoff/aardec_crpd.toml predecoder --corner tt,ss,ff,sf,fs -j 5``
   * - S2
     - ``signoff run signoff/aardec_crpd.toml --only drc,lvs,lef`` and
       ``signoff run signoff/aardec_pd.toml --only drc,lvs,lef``
   * - CI
     - ``bash .ci/run`` in a clean clone at commit 5f7c453 on 2026-12-24, which ran every
       configuration whole and ended in SIGNOFF PASS in each. Since that commit the
       circuits, benches and configurations have changed in comments only, and the layout scripts
       share more helpers while writing the same GDS (an XOR of each block against the earlier
       drawing is empty).

CI runs three configurations of the sign-off. ``signoff/aardec.toml`` simulates the whole slice,
the predecoder benches and the model with the three predecoders extracted from their layouts and
every other block from its schematic, which carries junction areas and estimated wire loads. The
sign-off's own table labels these rows "on the schematic" for that reason.
``signoff/aardec_crpd.toml`` checks the drawn recycling predecoder (DRC, LVS, the LEF abstract and
``energy_ratio`` against the drawn peer, both extracted). ``signoff/aardec_pd.toml`` checks the two
drawn conventional predecoders (DRC, LVS, the LEF abstracts and one delay row on each block alone).
Every simulation uses ngspice with the PDK's models and one thread per run.

In the tables, *extracted predecoders* means ``aardec_crpd`` and ``aardec_pd`` extracted, with the
line loads from their schematics, and *extracted predecoders in the slice* means the whole slice
with all three predecoders extracted.

Function
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 22 16 16

   * - Row
     - Limit
     - Corners
     - Figure
     - Source
     - Bench
   * - pattern_tt
     - 0 bit errors
     - tt
     - 0 of 512 bits
     - extracted predecoders in the slice
     - march, CI
   * - pattern
     - 0 bit errors
     - tt, ss, ff, sf, fs
     - 0 of 512 bits at each corner
     - extracted predecoders in the slice
     - march, CI
   * - read_bits
     - 0 bit errors
     - tt
     - 0 of 32 bits
     - extracted predecoders in the slice
     - read, CI
   * - DOUT margin (reported)
     - none
     - tt, ss, ff, sf, fs
     - at least 539 mV from VDD/2 at every strobe
     - extracted predecoders in the slice
     - march, CI

The march writes and reads a checkerboard and its inverse along a Gray-coded consecutive address
march over the 16 rows, with the access logic in co-simulation. During reads DIN carries the
complement of the expected word, so a write on a read or a dead output latch shows as bit errors.

Read path
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 20 18 16 16 14

   * - Row
     - Limit
     - Corners
     - Figure
     - Source
     - Bench
   * - bl_diff
     - at least 100 mV
     - ss at -40 C
     - 979 mV
     - extracted predecoders in the slice
     - read, CI
   * - bl_diff
     - at least 100 mV
     - ss at 105 C
     - 943 mV
     - extracted predecoders in the slice
     - read, CI
   * - read_snm
     - mean minus 3 sigma at least 80 mV, 30 samples
     - tt, ss, ff, sf, fs
     - 154 mV at fs, the worst corner
     - schematic cell
     - snm, CI

The bitline differential is taken at the rise of SAE on the farthest row, with the other 240 rows
set against the read. The read SNM is the largest square of the DC butterfly of ``aardec_cell``
with the wordline and both bitlines at VDD.

Predecoder energy
~~~~~~~~~~~~~~~~~

``energy_ratio`` is the energy per Gray step of the recycling predecoder (line, control and PDCR
supplies) over that of the conventional peer (``aardec_pd``) on the same four line loads. The PDCR
pin is driven by a flip-flop of sg13g2_buf_1 strength with no wire between them. Wire on PDCR is
charged on every pulse and the peer has none, so it adds to the ratio. Place the sequencer's PDCR
flip-flop next to ``aardec_crpd``. Both predecoders are drawn and simulated extracted, so each
carries its own wiring. The predecoder bench runs 9 consecutive Gray steps, of which 7 change
pair 0. ``energy_ratio_random`` is a stretch row, on 16 steps of seeded random binary codes of the
low pair (predecoder_random bench). Both are met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Row (limit)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - energy_ratio (at most 0.80)
     - 0.715
     - 0.726
     - 0.729
     - 0.720
     - 0.725
   * - energy_ratio_random (stretch, at most 0.85)
     - 0.714
     - 0.726
     - 0.729
     - 0.719
     - 0.725

``energy_ratio`` comes from S1 and the CI run, which agree, and ``energy_ratio_random`` from the CI
run. Under the 12 mismatch samples of the CI run at each corner the ratio stays between 0.712 and
0.735. At the four crossings of the ranges (slow and cold with best-case passives, fast and hot at
low supply, fast and cold at high supply, slow and hot at low supply) it is 0.709 to 0.743
(``doc/runs/crossings.txt``).

The energy per Gray step at tt splits as follows (predecoder bench, S1).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Supply
     - Energy per step (fJ)
   * - Recycling predecoder, line drivers
     - 73.4
   * - Recycling predecoder, control
     - 27.4
   * - Recycling predecoder, PDCR driver
     - 14.1
   * - Conventional peer
     - 160.8

The peer swings its lines faster than the recycling predecoder needs. Its line reaches 90% of its
swing 1.05 ns after the address edge at the bench's sources at ss, where the recycling line takes
1.30 ns from the fall of PDCR against a deadline of 2.5 ns. Against a peer whose output inverters
are narrowed to 0.75/0.375 um, the smallest that still meets that deadline at ss, the ratio is
0.755 tt, 0.765 ss, 0.784 ff, 0.760 sf and 0.767 fs (a record, not a row, in
``doc/runs/recycling_layout.txt``).

Shared level
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 18 12 12

   * - Row
     - Limit
     - Corners
     - Figure
     - Source
     - Bench
   * - share_level
     - 0.40 to 0.60 VDD, 12 samples
     - tt, ss, ff, sf, fs
     - 0.530 to 0.561 VDD over 60 samples
     - extracted predecoders
     - predecoder, CI

The level is read on each changing line at the fall of PDCR. The lines are chosen from the address
trace and never from their voltage.

Power
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 16 18 14

   * - Row
     - Limit
     - Where
     - Figure
     - Source
     - Bench
   * - slice_power
     - at most 450 uW
     - tt, 16 consecutive reads at 50 MHz
     - 230.7 uW
     - extracted predecoders in the slice
     - march, CI
   * - slice_leakage (stretch)
     - at most 200 nW
     - ff at 105 C
     - 4122 nW
     - extracted predecoders in the slice
     - leakage, CI

Energy model
~~~~~~~~~~~~

The Python energy model (``model/aardec_model.py``) prices the whole predecoder per step. A recycled
change of pair 0 costs C_L VDD (VDD - V_new) plus the recycling control's and the PDCR driver's
energy, a change of pair 1 or 2 costs C_L VDD² plus its driver's, every access adds the WLE pulse on
a pair 3 line, and leakage adds P_leak T. Its parameters come from single-event block runs of the
extracted predecoders and one line load at each corner. The model bench compares it
with the whole predecoder on transistors (all three predecoders extracted) on a
consecutive trace of 16 steps and a seeded random trace of 13 steps that no parameter run used.
``model_error`` is the larger relative error of the energy per step, of the whole predecoder and of
pair 0 alone, over both traces.

The figures below come from the model bench in the CI run. The long traces have 100,000 steps:
consecutive Gray addresses, seeded random addresses and one repeated address. The ratios compare the recycling pair 0 with the conventional
peer on the same trace. On the repeated trace neither side switches, so that ratio compares leakage
alone.

.. list-table:: Energy per step of the whole predecoder by trace (model)
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Consecutive (fJ)
     - Random (fJ)
     - Repeated (fJ)
     - Ratio, consecutive
     - Ratio, random
     - Ratio, repeated
   * - tt
     - 365.5
     - 636.2
     - 206.0
     - 0.713
     - 0.714
     - 3.826
   * - ss
     - 299.0
     - 518.7
     - 167.6
     - 0.725
     - 0.725
     - 14.244
   * - ff
     - 457.1
     - 785.3
     - 262.6
     - 0.727
     - 0.728
     - 1.357
   * - sf
     - 292.3
     - 508.2
     - 164.4
     - 0.718
     - 0.719
     - 9.554
   * - fs
     - 296.8
     - 514.7
     - 167.5
     - 0.724
     - 0.726
     - 4.131

.. list-table:: Shared level and model error (model)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Shared level (VDD)
     - Shared level sigma (VDD)
     - Model error, limit 10 % (%)
   * - tt
     - 0.529
     - 0.0012
     - 0.23
   * - ss
     - 0.549
     - 0.0088
     - 0.26
   * - ff
     - 0.531
     - 0.0010
     - 0.31
   * - sf
     - 0.536
     - 0.0055
     - 0.23
   * - fs
     - 0.529
     - 0.0014
     - 0.34

The shared level is that of the line farther from VDD/2 at the end of the share run. A complete
share between the two line capacitances would end at 0.516 to 0.519 VDD. The sigma comes from the
threshold mismatch of the two share switches and of the load gates. At ss the model's level plus
1.6 sigma, the expected highest of 12 samples, gives 0.563 VDD against 0.561 VDD from the
predecoder bench's samples. On the repeated trace the recycling pair 0 leaks more than its peer,
because the selected line's closed switch holds CS near its level and feeds the three idle
switches.

The model's consecutive ratio is held by the own row ``model_energy_ratio`` (at most 0.80), so that a
slip in the drawn core also shows in the model. It is met at every corner.

Access logic
~~~~~~~~~~~~

The self-checking testbench (``tb/aardec_logic_tb.sv``) drives ``aardec_logic`` in Icarus against a
reference model of the access table. It runs 39 seeded sequences of consecutive, random, repeated
and mixed addresses with writes and reads mixed, 1,814 accesses in all, and asserts reset in every
phase, early, either side of mid-phase and late. Every half phase it checks G, PDCR, PREB, WLE, SAE,
WE and start, that a consecutive step changes one bit of G, and that PDCR is high from mid-phase 3 to
mid-phase 1 exactly when the next address changes pair 0. The reset test
(``tb/aardec_reset_tb.sv``) fails on any unknown output from reset on, with the clock stopped and
the inputs unknown during the first reset.

``flow/run.sh`` takes ``aardec_logic`` through the PDK's stock OpenROAD flow on sg13g2_stdcell at
200 MHz, then times the routed design at the slow and the fast corner, each with its own Liberty,
the routed parasitics and a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 18 18 34 30

   * - Row
     - Limit
     - Figure
     - Bench
   * - logic_failures
     - 0
     - 0 of 103,811 checks and 3,975 reset samples
     - logic (Icarus)
   * - flow_violations
     - 0
     - 0
     - flow
   * - flow_setup_slack
     - at least 0 ns
     - 0.626 ns slow, 1.073 ns fast
     - flow
   * - flow_hold_slack
     - at least 0 ns
     - 0.111 ns slow, 0.120 ns fast
     - flow

These figures come from ``signoff sim signoff/aardec.toml logic`` and ``signoff sim
signoff/aardec.toml flow``, run for this datasheet, and the CI run printed the same values.

Layout and area
~~~~~~~~~~~~~~~

The three predecoders are drawn on the PDK's PCells by ``make layout``, which also writes a LEF
abstract of each block from the same shapes (``build/lef/``). Every other block is a schematic, so
no area of the whole macro is given. Area is reported and not bound by the specification. The
recycling predecoder takes 1.87 times the area of its conventional peer, where the reference
paper's takes 2.15 times.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Block
     - Size
     - DRC
     - LVS
     - LEF check
   * - ``aardec_crpd``
     - 16.25 x 19.36 um, 314.6 um²
     - clean
     - matched
     - passed
   * - ``aardec_pd``
     - 8.70 x 19.36 um, 168.4 um²
     - clean
     - matched
     - passed
   * - ``aardec_pd_en``
     - 9.70 x 19.36 um, 187.8 um²
     - clean
     - matched
     - passed

The figures come from S2. Each block is four line slices at a 4.0 um line pitch, every other one
mirrored so that neighbours share a rail and the n-well, with dummy rows at both ends. The address,
complement, PDCR and EN routes run on Metal3 straight over the column of gates that they feed, and
the input inverters sit inside the span of those gates, so every route ends at its last feed.

.. figure:: aardec_crpd_layout.png
   :width: 40%

   The drawn recycling predecoder (wells, active, poly and Metal1 to Metal3), drawn by
   ``layout/plot_layout.py`` from the layout that ``make layout`` writes. PDCR and PDCRB run 1.5 um
   apart between each line's latch and its NAND-NOR pair, and the NAND-NOR pair sits over a short
   channel.

.. figure:: aardec_pd_layout.png
   :width: 25%

   The drawn conventional predecoder ``aardec_pd``, by the same conventions.

.. figure:: aardec_pd_en_layout.png
   :width: 25%

   The drawn predecoder with enable ``aardec_pd_en``.

Unmet and open rows
-------------------

Every binding row is met. One stretch row is missed. ``slice_leakage`` is 4122 nW against
200 nW (leakage bench, CI), mostly in the 256 cells, because sg13_lv, the PDK's low-voltage core MOS, comes with one
threshold only. The plan's aim of 0.72 for ``energy_ratio`` is met at tt and sf and missed by
0.006 to 0.009 at ss, ff and fs (S1), because six nets of the drawn core stay over their wiring budgets
(``doc/runs/recycling_layout.txt``). Both stand in ``signoff/pending``.

Plots
-----

The plots are drawn by ``doc/plots.py`` from run folders, each copied out of ``build/signoff/``
under its own name after its run. The shared level comes from P1, a run of the predecoder bench at
tt with the 12 mismatch samples of its row
(``signoff sim signoff/aardec.toml predecoder --corner tt --samples 12 -j 3``), the energies by trace
from P2 (``signoff sim signoff/aardec.toml model --corner tt,ss,ff,sf,fs -j 4``), and the march
from P3 (``signoff sim signoff/aardec.toml march --corner tt``), all at the commit that carries this
datasheet::

   python3 doc/plots.py --predecoder P1 --model P2 --march P3 --out doc

The butterflies come from an earlier run of ``signoff sim signoff/aardec.toml snm --corner tt``
(30 mismatch samples), since the cell has not changed. The runs gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 58

   * - Bench
     - Source
     - Figures at tt
   * - predecoder
     - extracted predecoders
     - energy_ratio 0.7147 without mismatch, share_level 0.530 to 0.533 VDD over 12 samples (P1)
   * - snm
     - schematic cell
     - read_snm 220 mV (mean minus 3 sigma of 30 samples)
   * - march
     - extracted predecoders in the slice
     - 0 of 512 bit errors, DOUT margin 599 mV, slice_power 230.7 uW, 48 PDCR pulses
       rising at least 2.52 ns ahead of the change of pair 0 (P3)

The model's figures in P2 equal those of the CI run given in *Energy model*.

.. figure:: energy_by_trace.png

   Energy per step of the whole predecoder on 100,000-step consecutive, random and repeated traces
   at each corner, model (model bench), with the ratio of the recycling pair 0 to its peer above
   each bar.

.. figure:: share_level.png

   Shared level at tt with 12 mismatch samples, extracted predecoders (predecoder bench). The left panel
   shows the four pair 0 lines of the run without mismatch, and the right panel the level of
   every changing line at the PDCR fall against the limits.

.. figure:: butterfly.png

   Read butterflies of 30 mismatch samples at tt, schematic cell (snm bench), with the largest
   squares of the worst sample.

.. figure:: march.png

   Eight accesses of the march at tt, extracted predecoders in the slice (march bench). The last two
   writes of the first pass and the first six reads are labelled with W or R and their row in
   Gray code. PDCR rises only ahead of the accesses that change pair 0, and the dotted lines mark
   the strobes of the reads.
