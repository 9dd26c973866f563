Design failures
===============

Each entry is a design failure met while the blocks were built, with its cause and its fix. Figures
come from the schematic unless an entry says otherwise, and each names the run that showed it.

Array and column
----------------

Second butterfly sweep rejected
  The snm bench stopped with a syntax error on its second DC sweep. The level it used was a
  vector of the operating-point plot, which was no longer current once the first sweep had made
  its own plot. The level is now copied into a variable before the sweeps.

Bitline difference rejected by meas
  The column bench's ``meas ... find v(blb)-v(bl)`` was refused, because ``meas`` takes a vector
  and not an expression. The difference is now formed with ``let`` first.

Output latch glitch at ff
  In a scratch run at ff and 105 C with a 20 mV bitline difference, both sense nodes dipped to
  about 0.58 V before they parted, and the losing side's reset input of the NOR output latch
  pulsed to 0.91 V. The stored value ended right, but DOUT could glitch. The input NMOS of the
  gating NOR gates went from 0.3 um to 1 um, which moves their switching point down. The pulse
  is now at most 0.34 V at all five corners, in the same scratch copy of the column bench.

Collapsed butterfly lobe read as zero
  A test expected a negative margin for a cell with one stable state. The two curves meet at
  the remaining stable point, so the largest square of a collapsed lobe is zero. The test now
  expects zero.

Slice and logic
---------------

Access trace rejected at the typical corner
  The read bench's bit check stopped on its trace at tt, because the second access started
  11 ps late and the checker allowed 10 ps. The logic runs on the time points of ngspice, so
  access starts move by a few tens of ps from run to run. The tolerance is now 0.1 ns, which
  still rejects a lost or doubled clock edge, and two tests hold both sides of it.

March over its time budget
  The first march at tt (reltol 1e-4, Sparse 1.3) had not finished when its 30 minutes ran out.
  A copy of the read bench at tt and -40 C took 244 s as it was, 193 s with KLU, and 119 s with
  KLU and reltol 1e-3, with the same bits and a bitline split within 5 mV. The three slice
  benches (march, read and leakage) then set ``reltol=1e-3`` and ``klu`` themselves. The block
  benches keep the kit's reltol of 1e-4.

March stopped at ss with a time step too small
  With the redesigned recycling driver, the march at ss stopped at 57.9 ns, 0.4 ns after the
  PDCR fall of the third access ("Timestep too small", in the whole sign-off run). Copies of the
  deck cut to 70 ns failed at the same point with Sparse 1.3 in place of KLU, with 100 Newton
  iterations per point, and with tighter vntol and abstol, and ran through with reltol 3e-4. The
  three slice benches now set ``reltol=3e-4`` with KLU.

Leakage over the stretch row
  The leakage bench at ff and 105 C first gave 14.1 uW from the slice supply. Meters on DSBL and
  DSBLB showed that 9.98 uW of it flows from the precharged bitlines into the access devices of
  the other 240 rows, which lie outside the 256-cell slice, so the bench now prints that part
  apart. The slice itself leaks 4.04 uW against the stretch row's 200 nW, mostly in the cells.
  Their devices are sg13_lv, the kit's low-voltage core MOS, which comes with one threshold only,
  and the macro is built from sg13_lv alone. The row stays missed and is listed in ``signoff/pending``.

Column enables without their wire in the slice
  aardec_ctrl was sized for 48 um of Metal2 along the sixteen columns (ctrl bench), but the first
  slice tied all sixteen columns straight to its outputs, so the march and read benches ran with
  no wire on PREB, SAE and WE. The slice now runs each enable over four 12 um sections with four
  columns on each. The read bench at ss then gave 980 mV at -40 C and 943 mV at 105 C against
  979 mV and 942 mV before (``signoff sim signoff/aardec.toml read --corner ss``). The bitline
  split is still taken at the SAE edge at the buffer, which reaches the far columns last, so the
  figure errs low.

Co-simulation top with a string parameter
  One top for the march and read logic, with a typed string parameter handed down to the march
  driver, failed to elaborate in Icarus 13 ("Unable to bind variable"). Both parameters are now
  untyped, and the Makefile sets the program with ``-P``.

No access after an early reset release
  With the PDCR skip, the sequencer leaves phase 3 at the second rising edge after reset. A reset
  released at 1 ns gave no access at all in the march bench, because Icarus under d_cosim sees no
  reset edge at time zero and only the clock edge at 5 ns sets the registers. Reset is now held
  over that edge and released at 6 ns, so access k starts at 15 + 20k ns (march bench at tt,
  schematic, 0 bit errors of 512).

Predecoders
-----------

Figures in this section come from the schematic. Unless an entry names another run, they come
from the predecoder bench (benches/predecoder.sp), either through ``signoff sim
signoff/aardec.toml predecoder`` or in a scratch copy of its deck with a shorter list of corners,
at nominal process and without mismatch. The ratio is the recycling predecoder's energy per step
over the peer's.

Recycling predecoder above its peer
  The first cut of aardec_crpd used more energy per Gray step than the conventional peer on the
  same load (predecoder bench, five corners, schematic): energy_ratio 1.05 at tt, 1.17 at ss,
  1.12 at ff, 1.06 at sf and 1.06 at fs, against a limit of 0.80. The line supply took 75 fJ a
  step at tt against the peer's 161 fJ, so the share itself worked, but the recycling control
  took 64 fJ and the PDCR supply 30 fJ. At ss, 12 mismatch samples gave share levels down to 0,
  because in some samples neither line shared at all.

Latch write lost at ss under mismatch
  In eight of twelve mismatch samples at ss and -40 C both shared levels were near 0 (sample 1:
  falling line 0, rising line 0.05 VDD) and the ratio rose as high as 1.52. In sample 1, X of the
  line that had just risen stayed at 0.45 V through the whole transparent phase. The keeper NMOS
  (0.15/1 um) held it against the minimum input gate, whose NMOS passes only VDD - VT at -40 C.
  The line was never driven high, and at the next step the latch resolved to the old value, so the
  line that should have fallen was driven to ground and the new line shared with CS alone. Each
  side of the keeper now runs through a long device whose gate sits on a rail (PMOS 1 um, NMOS
  2 um ), and the D inverters are minimum. All twelve samples now share at every corner, with
  levels from 0.503 to 0.549 VDD at ss.

Share-request slip not caught by the energy ratio
  The planted fault first drove the share switch from the share request instead of the interlock
  output. In the new driver the pre-drivers turn the output devices off from the new decode D, one
  pass-gate delay before the share request moves, and the long-channel switches limit any overlap
  current. A copy with the switch on a restored share request (SH) gave 0.785 at ss and 0.799 at
  ff, and a copy with the whole interlock removed gave 0.765 at ss and 0.774 at ff, so neither
  slip fails the limit of 0.80. Only the early charge shows the second one (20.2 fC against
  17.5 fC at ff). The planted fault now wires the switch gate to GP, the interlock's input, and
  gives 1.237 at tt and ss. The share-request slip stays in as a second fault
  (``tests/faults/share_request_switch.patch``), listed in ``signoff/pending`` as not caught.

Output inverter below the peer's
  The plan gave the recycling driver the same 3/1.5 um output inverter as the peer. The recycling
  line only swings from the shared level, in the 2.5 ns between the PDCR fall and WLE, so the
  driver now uses 1.2/0.6 um (attempts 2 and 3 below). The peer keeps 3/1.5 um, which takes a
  full swing within 1 ns at ss as a conventional predecoder must. The ratio is therefore measured
  between two drivers sized for their own timing, and not between equal output stages.

Energy ratio, attempt 1: PDCR driver, PDCRI stage and keeper
  The first cut gave 1.05 at tt and 1.17 at ss. A scratch run with one supply per device group
  split its 64 fJ of control at tt into interlock and switch gates 15.7 fJ, decode 15.2 fJ,
  pre-drivers 13.1 fJ, PDCRB and PDCRI 12.2 fJ, share request 3.8 fJ, latch inverter 2.9 fJ and
  keeper 1.3 fJ, beside 30.0 fJ in the 4/2 um PDCR bench buffer. PDCR now comes from a driver of
  sg13g2_buf_1 strength and goes straight to the four input PMOS, the PDCRI inverter is gone, and
  the keeper and D inverters changed as above. The ratio fell to 0.889 at tt and 0.89 at ss.

Energy ratio, attempt 2: interlock and output inverter
  The interlock NOR3 went to minimum devices (0.875 at tt), and the output inverter to
  1.5/0.75 um, because the line swings only from the shared level (0.835 at tt, 0.838 at ss). The
  lines still reach 90% of their swing within 1.43 ns of the PDCR fall at ss. A share switch of
  1.2/0.25 um saved 2 fJ at tt but cost 0.7 fJ at ss.

Energy ratio, attempt 3: fewer toggling nodes
  Four changes each removed a node that swung on every share: S is charged from GP, which replaces
  the GPB inverter (0.818 at tt, 0.820 at ss, 0.853 at ff); the GP pull-down discharges into S,
  which replaces the SN inverter and its crowbar current on the slow S edge (0.799, 0.806, 0.822,
  then 0.785, 0.807, 0.803 with a 0.9/0.35 um switch); the pre-drivers take D in place of SH and
  SHB, which only moves load from a node that swings twice per step to one that swings once
  (0.779, 0.801, 0.796); and the share request comes straight from XNOR pass gates, without the SH
  node and its inverter (0.767, 0.790, 0.782). An output inverter of 1.2/0.6 um then gave 0.759 at
  tt, 0.782 at ss and 0.773 at ff with a 0.9/0.35 um switch. The share sweep at ss picked
  1.2/0.35 um, which gives the figures in the corner record (0.767 at tt, 0.778 at ss, 0.783 at
  ff).

Energy targets before layout
  The ratio meets the limit of 0.80 at every corner and in every sample (worst 0.788 at ff), but
  the targets of 0.72 at tt and 0.77 at ss, ff and fs are missed (best 0.759 at tt, 0.773 at ff
  and 0.768 at fs with the 0.9/0.35 um switch, 0.778 at ss with 1.2/0.35 um). At tt the line
  energy is 45% of the peer's, the PDCR driver 10% and the PDCRB inverter with its wire 3.4%, so
  0.72 leaves about 22 fJ for the rest of the control, which now takes 29 fJ. Its largest term,
  11.8 fJ, is the old line's output PMOS gate and the two switch gates, which must swing rail to
  rail on every change. The decode and latch write take another 11.7 fJ with minimum devices
  throughout. Two rejected changes are recorded: interlock PMOS of 0.3 um (1.5 to 2.5 fJ worse)
  and an output inverter of 1.0/0.5 um (0.7 fJ better at ss, but 1.62 ns to 90% at ss, leaving
  less than 0.9 ns before WLE). The plan's budget of 7 fF switched per changing line is exceeded
  too: the control draws the charge of about 13 fF per changing line at tt, decode included. PDCR
  and PDCRB stay within their 10 fF (about 4.2 fF from the pin's energy and 3.8 fF from the PDCRB
  inverter's, both at tt).

Early charge above a few fC
  The recycling supplies draw 12.8 fC at tt (17.5 fC at ff) in the 300 ps after the address
  reaches the core, against a plan of a few fC. The line supply gives charge back in the same
  window at every corner (-0.94 fC at tt), so none of it crosses the share switches from the
  output devices. It is gate charge: the decode and the share request, the old line's GP, and the
  start of the two switch gates, which now begin to rise about 0.2 ns after the address reaches the
  core at tt, because the pre-drivers no longer wait for the share request. It is left as it is.

Recycling driver, back-annotated
--------------------------------

Figures in this section come from the schematic back-annotated with the extracted capacitance of
the first drawing (`signoff sim signoff/aardec.toml predecoder --corner tt,ss,ff,sf,fs --schematic
--samples 0 -j 3`, nominal) unless an entry says otherwise. The target was an energy ratio of at
most 0.77 at every corner before the core is redrawn.

First drawing with its own 1.2/0.35 um switch
  The ratio was 1.195, 1.220, 1.212, 1.205 and 1.209 at tt, ss, ff, sf and fs. The control supply
  drew 103.7 fJ per step at tt against 30.0 fJ on the bare schematic, and the PDCR supply 17.1 fJ
  against 9.7 fJ. The wiring of the slice nets (X 7.5 fF, S, GP and XB about 4.4 fF, GN 3.8 fF,
  SHB 3.5 fF, D 8.9 fF) and of PDCR and PDCRB (6.2 and 7.7 fF) causes it. The same drawing
  simulated as extracted gave 1.221 to 1.265, so the back-annotation reads 0.020 to 0.045 low. The
  core is redrawn with every net at about a tenth of the first drawing's capacitance.

First drawing with 0.9/0.35 and 1.05/0.35 um switches
  The worst corner was ss in both, at 1.225 (0.9/0.35) and 1.222 (1.05/0.35). Across 0.75 to
  1.2 um the switch moves the worst corner by 0.011, so no switch size reaches 0.77. With 0.9/0.35
  the falling line reached 0.570 VDD at ss, on the switch criterion's bound. The switch stays at
  1.05/0.35 um and the gap is left to the redraw.

First drawing with a 0.75/0.35 um switch
  The worst corner was 1.231 at ss, and the ss levels of 0.465 and 0.582 VDD missed the falling
  line's bound of 0.57 VDD. A narrower switch saves nothing at ss once the wires slow its gate, so
  0.75/0.35 is dropped at the 7.5 ns share.

Ten nanosecond share with a smaller switch
  With PDCR falling 10 ns after the address change, the 0.75/0.35 um switch gave 1.182, 1.215,
  1.196, 1.197 and 1.195 (ss levels 0.490 and 0.557 VDD, within 0.43 and 0.57), and the 1.05/0.35
  um switch gave 1.210 at ss. This is 0.007 to 0.011 better than 1.05/0.35 at 7.5 ns. With every
  net at 0.1 of the first drawing the 0.75/0.35 switch gave 0.754 at worst, against 0.762 for
  1.05/0.35 at 7.5 ns. The gain does not pay for a later PDCR fall in the sequencer, so the share
  stays at 7.5 ns.

Smaller output inverter
  The 1.0/0.5 um output inverter in place of 1.2/0.6 um gave 1.217 at ss, 0.005 better than
  1.2/0.6 um, with the same ss levels (0.490 and 0.561 VDD). The inverter stays at 1.2/0.6 um.

Layout
------

Figures in this section come from the extracted layout (`signoff extract signoff/aardec_crpd.toml
aardec_crpd` and `signoff sim signoff/aardec_crpd.toml predecoder`) unless an entry says otherwise.

Via pads below the minimum metal area
  The first DRC runs of the drawn core reported lone via pads below the minimum metal area. Pads
  between the two ends of a via stack, and pads on their own, are now stretched to 0.5 um.

Address buses beside their complements
  The first route ran each address bus beside its own complement over the height of the core.
  The two swing in opposite directions, so every step charged their coupling twice. No bus now
  runs beside its own complement.

Extracted energy ratio of the first drawing
  The first drawing (four slices stacked, 22.6 by 44.1 um, DRC clean and matched in LVS) gave an
  extracted energy ratio of 1.221, 1.265, 1.231, 1.242 and 1.235 at tt, ss, ff, sf and fs
  against the specification's limit of 0.80 (`doc/runs/backannotated.txt`). The control
  supply drew 106.5 fJ per step against about 35 fJ on the schematic. Each slice's nets were long
  (D 8.9 fF, X 7.5, S, GP, XB and DB about 4.4, GN 3.8 and SHB 3.5 fF), PDCR and PDCRB carried 6.2
  and 7.7 fF and each address bus about 10 fF. This is the first recorded attempt at the row on
  the extracted core. The core is redrawn with the slice pitch and every toggling net kept short.

Compact redraw still over the energy limit
  The core was redrawn as one row pair per line slice, 18.05 um by 33.14 um (598 um²,
  against 997 um² before). Each slice chains its devices on shared diffusion in the
  order keeper resistors, keeper, latch input gate, share request pass gates, NAND2 decoder,
  decode inverter, latch inverter with the GN NOR, GP NAND with the interlock, line driver and
  share switch. Diffusion nets cross the channel on Metal3, and the gates meet Metal2 tracks on
  five channel levels. In the first complete version every bus ran on Metal4 and every track on
  Metal2. It was DRC clean and matched in LVS, and the extracted energy ratio at tt was 1.060
  (`signoff sim signoff/aardec_crpd.toml predecoder --corner tt`). Its wiring per slice, from
  `signoff extract signoff/aardec_crpd.toml aardec_crpd` with coupling counted on both nets,
  was D 6.4 fF, X 5.4, S 3.5, SHB 3.4, XB 3.4, GN 3.0, DB 2.6 and GP 1.6, and PDCR 5.6, PDCRB 4.7,
  CS 2.1, G0B 6.2 and G1B 6.8. Most of it was coupling between neighbours. D alone saw 1.3 fF
  from X, 1.0 fF from XB and 0.8 fF from SHB, through the Metal2 tracks 0.46 um apart and the
  Metal3 crossings on adjacent diffusion columns.

  In the second version D and SHB run on Metal4 with no Metal2 track beside them, the buses move
  to Metal5, and the PDCR bus runs straight over the latch input gates. D fell to 5.3 fF, SHB to
  3.0, S to 3.3, XB to 3.1, GN to 2.8, DB to 2.2 and PDCR to 4.7. X stayed at 5.3 fF, and PDCRB
  rose to 4.9 fF. The extracted ratio is still above the limit at every corner:

  ====== ============ ============== =========== ============
  corner energy ratio control (fJ)   PDCR (fJ)   line (fJ)
  ====== ============ ============== =========== ============
  tt     1.025        77.2           16.0        73.4
  ss     1.063        63.7           12.9        63.7
  ff     1.036        97.2           20.0        89.6
  sf     1.043        62.4           13.0        59.9
  fs     1.037        63.2           13.0        59.7
  ====== ============ ============== =========== ============

  The schematic gives 0.694 at tt, with 30.0 fJ of control and 9.7 fJ of PDCR energy and the same
  73.0 fJ on the line supply (`signoff sim signoff/aardec_crpd.toml predecoder --corner tt
  --schematic`). The wiring therefore costs 53 fJ per step, and the limit of 0.80 leaves
  17 fJ for it. Every toggling net of a slice must come down to about a third of its present
  capacitance, below 1 fF each. That needs nets a few um long, which this chain cannot give,
  because X, D, SHB and S run 7 to 9 um from the latch to the gates that read them. The slice
  must be folded into two row pairs around the latch, or the gates that read X and D placed on
  both sides of it. The second version is kept until then.

Layout rule misses while the slice was drawn
  The first run of the new drawing had four rule misses, all fixed in the script. The LINE bar
  under the switch sat 0.21 um from the VSS rail over a run longer than 1 um, and M1.e asks
  0.22 um there, so the bar moved up by 0.01 um. The share switch landing fell off the 5 nm grid
  at half the finger width and is now rounded. The landings stacked at the ends of the address
  hops were too close to the tracks on the next channel level (M2.b), and are now Metal3 and
  Metal4 only, on the end of the Metal2 hop. The shortest address hop, 0.59 um of Metal2, was
  below the minimum area (M2.d), so the G0 bus moved 0.15 um away from its gate.

Independent compact drawing in one column
  A second compact drawing was made alongside, as an independent attempt, with each slice one
  NMOS row and one PMOS row about 17 um long, six Metal1 tracks between them and PDCR, PDCRB and
  CS on Metal3 spines over the four slices. It was DRC clean, matched in LVS and took 478.7 um²,
  but gave 1.077, 1.122, 1.089, 1.098 and 1.089 at tt, ss, ff, sf and fs (extracted, `signoff sim
  signoff/aardec_crpd.toml predecoder --corner tt,ss,ff,sf,fs -j 2`). Its slice nets were D 5.7 fF,
  X 5.8, DB 4.7 to 5.1, S 3.8, XB 3.6, GN 3.5, SHB 2.8 and GP 2.1, with PDCR 4.4 and PDCRB 5.1 fF,
  most of it coupling between neighbouring tracks (D to X alone 2.2 fF). Spacing the tracks at
  0.60 um instead of 0.42 um moved tt only from 1.077 to 1.065, so the span of the nets sets the
  figure, not their pitch. It was not kept, because the drawing above is lower at every corner.

Fault builds deleting each other's PCell files
  The first whole run of `signoff/aardec_crpd.toml` with the compact drawing failed the layout
  fault because its build crashed while importing the kit's PCell library. The library writes and
  deletes preprocessed modules under fixed names in the temporary folder, and the three fault
  builds ran at the same time. The layout script now gives the library a temporary folder of its
  own and removes it at exit.

Energy row held to the schematic item
  With the peer and the line loads listed as cells of `signoff/aardec_crpd.toml`, the sign-off
  judged `energy_ratio` as its schematic item, because those cells have no layout. They are bench
  parts in that configuration, so the predecoder decks now include them and the configuration
  lists only the drawn core and its slice. The row is now judged on the extracted core.


Recycling core that saves
-------------------------

Figures in this section come from the circuit study (``make crd-study``, recorded in
``doc/runs/recycling_study.txt``) on the schematic with the per-net budget wiring lumped on, at
tt, ss and ff, unless an entry names an extracted run. The gate before drawing was 0.796 + (L - E)
at ss and ff, with L - E from the calibration below.

Lumped schematic above the scaled extraction
  The landed core extracted at 0.30 times its wiring gave 0.758 at tt, 0.783 at ss and 0.773 at ff,
  and its schematic with the same per-net totals lumped gave 0.790, 0.808 and 0.807. The lumped
  schematic therefore reads 0.025 to 0.035 high, the opposite sign to the first drawing, and the
  gate became 0.821 at ss and 0.831 at ff.

Landed core at the budget wiring
  The landed circuit (static latch, NAND decode with DB, SHB request and interlock) gave 0.824,
  0.841 and 0.840. It misses the gate at ss and ff and has 10 rises per changing step, so a new
  drawing of the same circuit could not close the row.

Share switch on X or D with a static latch
  The switch gate from NOR(X, D) and an inverter, GN = NOR3(X, D, S) and GP = NAND(X, D), with the
  static latch, gave 0.764, 0.779 and 0.786 with the NAND decode and 0.752, 0.775 and 0.775 with
  the NOR decode, which lets DB go. Both pass the gate, but the keeper and XB still swing on every
  change, so the dynamic latch was tried next.

Dynamic latch with the NOR3 interlock
  The same form with a dynamic latch gave 0.714, 0.722 and 0.731, and 0.714, 0.723 and 0.731 with a
  0.25 um switch-gate PMOS, which closes the switch after the NMOS is off at ff. It was not kept,
  because its third NOR input did not pay for itself (next entry).

NMOS driver that does not wait for the switch
  Tied off, the S input of the NOR3 left the ratio at 0.711 at tt against 0.714 with it. The
  share ends before GN can rise again, so the input guards nothing that the bench can see, and a
  fault built on it could never be caught. The input was dropped. GN = NOR(X, D) now drives the
  output NMOS directly, and the switch gate is its inverse, which closes the switch one stage after
  the NMOS is off. This circuit gave 0.686, 0.698 and 0.700, 0.724 to 0.738 at 1.5 times the
  budget wiring and 0.761 to 0.775 at twice it, with 0.7, 0.6 and 0.9 fJ of hand-over waste per
  changing step, nearly all of it at the end of the share.

First drawing of the NOR-gated driver
  The slice was drawn as one NMOS and one PMOS row 4 um apart, odd slices mirrored, and the six
  buses on Metal3 at a 0.55 um pitch left of the slices. It was DRC clean and matched in LVS, and
  gave 0.804, 0.816, 0.815, 0.812 and 0.816 at tt, ss, ff, sf and fs (extracted, `signoff sim
  signoff/aardec_crpd.toml predecoder --corner tt,ss,ff,sf,fs -j 5`, peer copied from the same
  extraction). The buses carried 8.1 to 10.1 fF each, of which 2.7 to 3.4 fF was coupling to each
  neighbour. The buses were spaced 1 um apart and each now ends at its last feed, which gave
  0.778, 0.791 and 0.789 at tt, ss and ff. D was then joined to the decoder in the NMOS row, away
  from the PDCR feed over the channel, which gave 0.773 to 0.786 at the five corners
  (``doc/runs/recycling_layout.txt``).

Energy row missed at a cold crossing
  With that drawing the ratio was 0.808 at the crossing of slow process, 1.08 V, -40 C and
  best-case passives (`signoff sim CROSSINGS predecoder --corner x_ss_bcs_cold --at temp=-40`, see
  ``doc/runs/crossings.txt``), against 0.786 at ss. The lighter line loads there shrink the line
  energy that the share saves, while the control energy stays. The largest couplings of the slice
  were X to GN (0.99 fF) and S to GP (0.76 fF), Metal1 tracks on neighbouring channel levels that
  swing in opposite directions, so GN and S now run to the output NMOS and the switch on Metal3.
  The slice nets dropped by 0.3 to 0.5 fF each, and the five corners now give 0.758 to 0.770.

Wiring budgets missed on the drawn core
  The energy row is met, but the drawing meets its per-net budgets only on L, NN1 and NP1
  (``doc/runs/recycling_layout.txt``). The slice nets carry 1.6 to 3.1 fF against 1.2 and 1.5 fF,
  much of it coupling between neighbouring tracks and gate columns (X to D 0.7 fF). The routes
  carry 5.8 to 8.5 fF against 2.5 fF, because each bus runs about 21 um from the input stage
  under the stack and feeds every slice on Metal1 from the left, and the peer pays for the G0,
  G1, G0B and G1B routes as well. They are left as they are, since the ratio now has 0.030 of
  margin at ss.


Energy model
------------

Interlock fault gave no model figure
  On a copy with the interlock fault, the model bench first exited without figures, because a
  sanity bound refused a rising-line level outside 0.2 to 0.8 VDD and the broken share leaves the
  line at 0. The bound was removed, so the model now prices the failed share, and its ratio rises
  from 0.989 to 1.424 at tt (`signoff sim signoff/aardec.toml model --corner tt` on the patched
  copy, extracted).

Share spread twice too large
  The first mismatch estimate of the shared level gave 0.029 VDD at ss. It multiplied by the square
  root of two where two switches in series divide by it, and it counted the share time from the
  address change instead of from the switch closing. Corrected, it gives 0.011 VDD, which agrees
  with the predecoder bench's highest sample of 0.575 VDD against the nominal 0.562 VDD.

Complete-share level below the share runs
  The level taken from the bare load capacitances alone was 0.517 to 0.518 VDD, where the share
  runs give 0.523 to 0.526 VDD. The load run leaves out the drivers' junctions, the extracted line
  wiring and the charge that the switch gate injects. The model's level is therefore the share
  run's, and the complete-share level is printed beside it.

Synthetic test currents misread
  The first synthetic supply currents in the model tests were rectangles on a 20 ps grid, and the
  trapezoid integral misread their charge by up to 2 %, about 1 fJ in the driver energies. Bursts
  with linear edges fixed it.

Access logic and flow
---------------------

Reset test failed every sample
  In Icarus 13, `$isunknown` reported every concatenation as unknown even when each bit was known,
  so all 3,975 samples of the reset test failed on a correct design. The test now reduces the
  outputs with XOR and compares the result with X.

Reset test hung
  A sequencer that never started left the reset test waiting for SAE, so the run never ended. The
  wait is now two accesses at most, and a miss counts as a failed check.

Timing report crashed OpenROAD
  `sta::max_fanout_violation_count` crashed when it was the first check of a fresh session. The
  flow script now reports the slew, capacitance and fanout checks before it counts them.

Bit select on a function result
  Icarus refused a bit select on a function's result (`gray_of(i)[1:0]`) as a syntax error. The
  values now go into local variables before the select.

Datasheet plots
---------------

Figures looked for in the wrong log
  The first plot script looked for the share levels in each sample's `run.log`, which holds only
  the simulator's output, and for the model's energies in the sign-off's `spec/values.csv`, which
  holds only figures that a row judges. The script now reads each run folder's `post.log` and,
  for a command bench, `command.log`.


Core redrawn to its budgets
---------------------------

Figures in this section come from the extracted core (``signoff extract signoff/aardec_crpd.toml
aardec_crpd``, ``python3 benches/net_table.py`` and ``signoff sim signoff/aardec_crpd.toml predecoder``),
with the peer's copies taken from the same extraction. The drawing steps are recorded in
``doc/runs/recycling_layout.txt``.

Layout rule misses while the core was redrawn
  The first runs failed DRC five times. The p-implant of an input inverter ended 0.07 um from
  the decoder's (pSD.b, 0.31 um), and a via from an inverter's output to a track just above or
  below its pad came 0.21 um from the pad's via (V1.b, 0.22 um). The implant was carried on to
  the decoder's and such a track joined the pad on Metal1, until the inverters moved 0.6 um
  further left and their outputs to other levels. The PDCRB tap's Metal2 came within 0.21 um of
  the X landing, and Metal1 and Metal3 corners of the D and GP routing left notches. The taps,
  landings and corners were moved or filled.

Routes coupled to each other
  With the routes at a 0.6 um pitch, PDCR and PDCRB carried 5.1 fF each, 1.2 fF of it between
  the two, and the G routes 2.9 to 3.6 fF. The Magic rules of the kit put 0.15 fF/um between
  neighbours at minimum spacing, 0.06 fF/um at 0.5 um and 0.03 fF/um at 1 um (measured on test
  structures). PDCR now runs 1.5 um from PDCRB and G0B 1.1 um from G1. The last widening, from
  1.1 um to 1.5 um between PDCR and PDCRB, took the ratio from 0.7068 to 0.7046 at tt and from
  0.7223 to 0.7201 at ff.

D strap beside the X strap
  Moving D's strap from the D pad to the decoder's left edge took only 0.13 fF off X to D. Most
  of the rest lies between the two halves of the latch input gate and the interleaved gates of
  the NAND-NOR pair. A scratch drawing with the NAND 0.9 um from the NOR removed one of the three
  X-D gate pairs and saved 0.03 fF, so it was not kept.

D under the PDCR tap, first form
  D was first run on L4 from the latch to its gates, with GP on Metal2 at L5 and the G0 complement
  beside line 1. PDCR fell from 4.95 to 4.22 fF and the ratio from 0.711 to 0.707 at tt, but at
  ff it rose from 0.731 to 0.735 (0.732 with the G0 complement left in place), with 1.2 fJ more
  control energy per step, while X to D rose from 0.73 to 0.81 fF. GP carried over on Metal3 gave
  the same ff ratio (0.735) and 1.55 fF on GP. Neither was kept. D now drops to L4 only under the
  PDCR tap, and X crosses the taps on Metal2, which gave 0.722 at ff.

PDCR tap nearer the latch
  With PDCR in the near track of the gap and PDCRB in the far one, PDCRB rose to 5.80 fF and the
  ratio to 0.716 at tt and 0.737 at ff, because the PDCRB tap then ran beside X for 1.9 um.
  PDCRB stays in the near track.

PDCR complement left of the decoder
  Drawn left of line 1's decoder, the PDCR complement fed line 1's latch gates over two 3.3 um
  Metal1 runs through the decoder, beside D's pads and NS. It now sits in line 1's gap with its
  outputs under the PDCRB route and its gate on the PDCR tap. PDCR fell from 4.25 to 3.76 fF,
  PDCRB from 4.23 to 3.60 fF, and the ratio from 0.705 to 0.697 at tt and from 0.720 to 0.716 at
  ff.

Series nodes grown towards the rails
  The Metal1 that brings NS, NN1 and NP1 up to the minimum area first grew from the pad towards
  the rail, 0.18 um from it, and each node carried 0.16 fF against 0.15 fF, 0.09 fF of it to the
  rail. Grown into the channel instead, where no track runs beside it, each carries 0.13 fF.

G0 tap between the G1 complement's tracks
  In line 2's frame, the G1 complement's input ran on L2 and its output on L4, either side of the
  line's G0 tap on L3 for 1.5 um, and G0 carried 3.18 fF and G1 3.09 fF. The input now comes in
  just above the NMOS row, where its tap's Metal2 lies along the track to clear D's Metal2, and
  the output runs between L5 and L6 and drops to the line's G1B tap. G0 now carries 2.85 fF, G1
  2.94 fF and G1B 2.58 fF, and D of line 2 rose from 2.97 to 3.05 fF.

S beside GN
  S left its inverter on Metal1 at L3 and ran beside GN on L2 for 1.2 um, and carried 1.26 fF,
  0.39 fF of it to GN. It now stays on Metal2 up to the line strap and drops to Metal1 there. S
  carries 1.19 fF and GN 1.56 fF, and the ratio fell from 0.6968 to 0.6944 at tt and from 0.7150
  to 0.7123 at ff.

Wiring budgets still missed
  The ratio meets the aims at every corner (0.694 to 0.712, and 0.689 to 0.722 at the four
  crossings), but X (2.25 to 2.42 fF), D (2.78 to 3.05 fF), GN (1.56 fF), GP (1.58 fF), PDCR
  (3.76 fF) and PDCRB (3.60 fF) miss their budgets. Each shared gate crosses the 2.3 um
  between the rows, and gate poly over field carries 0.11 fF/um (on a test structure extracted by
  the same rules), which is about 0.4 fF of X and of D. The budgets of X, D and the pre-driver
  nets need a shorter channel with the tracks outside the rows, which this drawing does not have.
  From their taps beside the latch, PDCR keeps 0.69 fF of coupling to D and 0.57 fF to X, and
  PDCRB 1.29 fF to X, summed over the four lines.

Conventional predecoders drawn
------------------------------

Figures in this section come from the extracted ``aardec_pd`` and ``aardec_pd_en``
(``signoff run signoff/aardec_pd.toml``, ``signoff sim signoff/aardec_crpd.toml predecoder
--corner tt,ss`` and ``python3 benches/net_table.py`` on ``signoff extract signoff/aardec_pd.toml
aardec_pd``).

Layout rule misses in the first drawing
  The first drawing of the two blocks failed DRC on five rules. The p-implants of mirrored PMOS
  rows were 0.30 um apart across the VDD rail (pSD.b), so each PMOS group's implant now runs across
  the rail. The 0.3 um NMOS gates came 0.27 um from the p-implant of the VSS tie (pSD.j), so the
  NMOS row moved up to 0.5 um. Narrow drain pads under Via1 had too little Metal1 (M1.d) and now
  get a 0.26 x 0.36 um landing. An address track came 0.17 um from the 0.3 um PMOS pads (M1.b),
  so every channel level moved down by 0.05 um. Two vias 0.4 um apart on the G0 route (M3.b,
  V1.b, V2.b) were merged by joining the inverter input to the existing feed via with a Metal1 jog.

Previous core against the drawn peer
  With the drawn peer in place of the copied wiring, the previous drawing of the core gave
  0.8009 at tt and 0.8103 at ss, over the limit. The drawn peer's complements carry 3.5 and
  2.5 fF and its decode outputs 1.8 to 1.9 fF, against copies of 8.49, 7.65 and 3.04 fF. The
  peer therefore landed only together with the core redrawn to its budgets, which gives the
  figures in ``doc/runs/recycling_layout.txt``.

Line slice with a short channel
-------------------------------

Figures in this section come from the extracted core (``signoff extract signoff/aardec_crpd.toml
aardec_crpd``, ``python3 benches/net_table.py`` and ``signoff sim signoff/aardec_crpd.toml predecoder
--corner tt,ff``) against the drawn peer. Before these steps the core gave 0.7213 at tt and 0.7429
at ff. The steps are recorded in Drawn recycling predecoder, extracted nets and energy ratio,
section "Steps against the drawn peer".

Switch-gate PMOS brought down
  The PMOS of the switch-gate inverter moved from the VDD rail to 1.05 um above its NMOS, with its
  source on Metal2 to VDDC over GP. Its p-implant first came 0.275 um from the output PMOS's
  (pSD.b, 0.31 um) with the PMOS at 1.85 um, so it sits at 1.8 um. The 0.25 um strip that carries
  the longer gate down to GN's contact was first centred on the NMOS gate, 0.06 um left of the PMOS
  gate's centre, and left a poly notch (Gat.b). It is now centred on the PMOS gate. S fell from
  1.19 to 1.02 fF, but GN only from 1.56 to 1.54 fF, and the ratio from 0.7213 to 0.7196 at tt and
  from 0.7429 to 0.7413 at ff. Kept.

NAND-NOR pair over a short channel
  The pair's PMOS row moved down to 0.65 um above its NMOS row. X is contacted in the channel and
  D above the PMOS row on L4, so D runs on one level from the latch, the pair's PMOS sources reach
  VDDC on Metal2 over the D track, and GP crosses to the output PMOS on Metal3. GP's via stack
  first landed on the bare pad, with 0.061 um² of Metal1 against 0.09 um² (M1.d), and a wider
  landing then came 0.16 um from the VDDC tie's (M1.b), so GP now lands on an upright 0.26 by
  0.35 um Metal1. X fell from 2.25 to 2.42 fF to 2.05 to 2.22 fF, D from 2.78 to 3.05 fF to 2.34
  to 2.61 fF and GN to 1.13 fF, inside its budget. PDCR rose from 3.76 to 4.10 fF, because the
  left VDDC tie ran 0.215 um from its tap's Metal2, and NP1 rose from 0.13 to 0.17 fF, over its
  budget of 0.15 fF, because its landing now lies under GP's Metal2 and near the X track. The
  ratio fell to 0.7165 at tt and 0.7316 at ff. Kept.

VDDC tie beside the PDCR tap
  The left VDDC tie of the pair now steps 0.29 um right at L5, 0.5 um from the PDCR tap's Metal2.
  Drawn with end caps, the step first left a 0.17 um space and a 0.09 um notch (M2.b), so it is
  drawn as three abutting boxes. PDCR fell from 4.10 to 3.82 fF and the ratio to 0.7147 at tt and
  0.7293 at ff. Kept.

GP join raised off the NP1 landing
  GP's Metal2 between the NAND's outputs was raised 0.3 um above the NMOS pads, to clear the NP1
  landing. The vertical to the PMOS output still crosses it, so NP1 rose to 0.18 fF and GP to
  1.56 fF, and the ratio rose to 0.7149 at tt and 0.7295 at ff. Not kept.

Aim still missed at three corners
  The final drawing gives 0.7147 tt, 0.7259 ss, 0.7293 ff, 0.7195 sf and 0.7254 fs, so the aim
  of 0.72 is met at tt and sf only. X (2.05 to 2.22 fF), D (2.34 to 2.61 fF), GP (1.54 fF), NP1
  (0.17 fF), PDCR (3.82 fF) and PDCRB (3.58 fF) still miss their budgets. X keeps 0.51 fF to D a
  slice and 0.28 to 0.45 fF to PDCRB. The decoder and the latch input gate still span the 2.3 um
  between their rows, and X's strap there crosses the PDCRB and PDCR taps. A short channel there
  would need the decoder's PMOS row moved down with the latch's, and the G0 and G1 taps and the
  input inverters redrawn to new levels.
