Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan. Each finding below gives the case that fails, its severity, the fix carried
into the design, and the run or test that covers it. Rows whose run belongs to a part that is not
built yet name that part, and the part stands in ``signoff/pending``. The figures in the failing
cases are the reviewers' hand calculations on the plan, not simulation results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and sf, -40 C and 1.08 V, two lines sharing at mid-rail leave both switch devices
       about 90 mV below threshold, so the share crawls to about 0.42 and 0.58 VDD.
     - serious
     - Long-channel share switches, whose threshold is lower in this kit, sized by a sweep for
       the least energy per step that leaves the rising line at 0.43 VDD or above and the falling
       line at 0.57 VDD or below at ss. The share window is 7.5 ns.
     - The share bench at ss and sf (``make share-sweep``, recorded in ``doc/runs/share_sweep.txt``),
       then ``share_level`` at five corners with 12 samples.
   * - R2
     - The energy-ratio budget summed to 0.76 at tt, with 7 fJ of margin to 0.80 before the ss
       share loss, the fast-corner leakage of the extra devices and the PDCR pin.
     - serious
     - A bottom-up control budget (PDCR and PDCRB at most 10 fF, at most 7 fF switched per
       changing line), minimum logic in the recycling driver, the PDCR bench buffer on the
       recycling predecoder's own supply, targets of 0.72 at tt and 0.77 elsewhere.
     - The predecoder bench at five corners, printing the line-driver, control and PDCR energies
       from their own supply sources (``doc/runs/predecoder_corners.txt``).
   * - R3
     - The share switch closed 40 to 100 ps before the output devices were off, so VDD fed
       ground through CS (8 to 19 fJ a share).
     - serious
     - A break-before-make interlock: the switch closes only after the pre-driver has turned both
       output devices off, and opens before they return. The output stage is fed from the
       latched value.
     - The predecoder bench prints the supply charge in the 300 ps after each address change
       (``early_charge_fc``, gate charge only, and ``early_line_charge_fc``, which stays below
       zero at every corner). The planted fault ``tests/faults/no_interlock.patch`` must fail
       ``energy_ratio``. A second fault, ``tests/faults/share_request_switch.patch``, is not caught
       by the ratio and is listed in ``signoff/pending``.
   * - R4
     - DOUT strobed while SAE was still high, and DIN equal to the expected word on reads, let a
       dead output latch or a stuck WE pass the march.
     - serious
     - DOUT is strobed at the end of phase 2 of the following access, DIN carries the complement
       of the expected word on reads, ``bits_checked`` and DOUT's least distance from VDD/2 are
       printed, and the output latch closes before the isolation devices reopen.
     - The march at every corner, the read bench's own bit check (``read_bits``), the planted
       DOUT fault, and a test of the bit checker with a DOUT that collapses in phase 0.
   * - R5
     - Locked rows would have been judged with the schematic predecoder, and the ratio would
       have compared an extracted core with a peer that has no input wires.
     - serious
     - Once drawn, aardec_crpd gets its layout key in ``signoff/aardec.toml``, and the peer's
       inputs carry wire estimates equal to the core's extracted input nets.
     - Every bench of ``signoff/aardec.toml`` runs the extracted core, and the predecoder
       harness gives the peer the core's extracted input nets (see R19).
   * - R6
     - The CI budget was undercounted, and one march could come near the 30-minute cap.
     - serious
     - A 9-step predecoder bench, faults on short benches, the march timed at tt and ss on the
       first cut with its ``minutes`` set from that.
     - ``doc/runs/march_timing.txt`` and the CPU times in the README.
   * - R7
     - The model charged half of C_L VDD^2 whatever level it predicted, took its control energy
       from the run it is compared with, and left out the WLE pulse on pair 3.
     - serious
     - A recycled line costs C_L VDD (VDD - V_new) with V_new from the share runs, every
       parameter comes from single-event block runs, and a per-access WLE term is added.
     - ``model_error`` at five corners (model bench, on a consecutive and a random trace of the
       whole predecoder that no parameter run uses), and ``tests/test_model.py``, in which a share
       level of 0.40 VDD or half of C_L puts the model 11 % and 39 % off a recorded run.
   * - R8
     - A read SNM budget of 90 mV mean minus 3 sigma lies within the 9 mV spread of a
       30-sample estimate, so a cell on budget fails about one run in eight.
     - serious
     - A budget of 100 mV, with a pull-down to access ratio of 1.8 to 2, and the write checked
       again at sf.
     - The snm bench with 300 samples at fs (``doc/runs/snm_fs_300.txt``), then the 30-sample
       row at five corners.
   * - R9
     - One stored-level node for both bitlines can't set the worst data of the other 240 cells.
     - minor
     - Separate DSBL and DSBLB nodes.
     - The read bench sets them against the read.
   * - R10
     - After reset, the first PDCR rise could share an edge with the first address change.
     - minor
     - PDCR comes from a falling-edge flip-flop, the address from rising edges, and reset
       releases into phase 3.
     - ``tests/test_logic_order.py`` runs the march and read logic in Icarus with reset
       released at several points of the clock, and checks that the first PDCR rise comes before
       the first address change.
   * - R11
     - The leakage budget of 0.6 nA a cell was not an estimate.
     - minor
     - The estimate is 0.1 to 1 uW for 256 cells, and the stretch row is left to measurement.
     - The leakage bench at ff.
   * - R12
     - A NAND4 input loads a high and a low line differently, which moves the share centre.
     - minor
     - Both line capacitances are measured in the model's parameter runs.
     - The model bench's load run, which gives 131.1 fF for a high line and 122.2 fF for a low
       one at tt.
   * - R13
     - With PDCR raised only before steps that change pair 0, a sequencer that leaves phase 3
       only on PDCR would never start at Gray 0 after reset, and would stop at the first step
       that leaves pair 0 alone (Gray 0010 to 0110).
     - serious
     - After reset the sequencer leaves phase 3 at the second rising edge whether or not PDCR
       rises, and a register holds the PDCR decision until PDCR falls. The order check asks for
       a PDCR rise before every change of G0 or G1 and for none before a change of the upper
       pairs alone.
     - The march and read benches at every corner they run, and ``tests/test_logic_order.py``,
       which starts the logic at addresses that leave pair 0 alone.
   * - R14
     - A wrong skip decision moves no bit and no row, and a step walker that cuts at PDCR rises
       would count seven windows for nine steps once PDCR skips.
     - serious
     - The predecoder benches drive PDCR by the sequencer's rule from their own address trace,
       and the energy script cuts steps on the 20 ns address grid and fails on a PDCR pulse that
       breaks the rule.
     - ``tests/test_predecoder_energy.py`` (a trace with a skipped pulse and the failing cases).
       The logic bench checks the PDCR rule on every access, and the planted ``pdcr_late`` fault,
       a decision taken an access late, fails ``logic_failures``.
   * - R15
     - The schematic's margin to 0.80 would not survive the wiring of a drawn core. With 0.3 fF
       on every internal net the ratio comes near 0.78 at tt and 0.79 at ff, and four slices side
       by side make PDCR, PDCRB and CS 32 to 40 um long.
     - serious
     - The extracted capacitance of the first drawing was put on the schematic and the ratio read
       at five corners against a gate of 0.77. Switch sizes, a smaller output inverter and a
       10 ns share all missed it, so the core was redrawn with every toggling net short.
     - ``doc/runs/backannotated.txt``, then ``energy_ratio`` on the extracted core in both
       configurations.
   * - R16
     - Faults that patch the schematic alone stop acting once every run simulates the core
       extracted from an unchanged drawing.
     - serious
     - A fault in the drawn core patches the layout script and the schematic alike, and its
       build draws the core again.
     - The pre-driver fault ``gp_on_decode`` in ``signoff/aardec_crpd.toml`` and in
       ``signoff/aardec.toml``, on ``energy_ratio`` and on the model's ratio, whose builds redraw
       the core in the copy.
   * - R17
     - LVS refuses the wire-estimate capacitors of the core, and control PMOS with their bulks on
       VDDC would need a second n-well.
     - serious
     - The core's schematic has no wire estimates, every PMOS bulk is on VDD, and the control
       sources stay on VDDC.
     - LVS of aardec_crpd in ``signoff/aardec_crpd.toml``.
   * - R18
     - The marches, DRC, LVS, extraction and the analog row in a row would take CI past its
       30 minutes, and the Makefile stopped at the first configuration that failed.
     - minor
     - Both configurations run side by side with job counts that leave each march a core, every
       configuration runs to the end, and the target fails after all verdicts are printed.
     - The CI wall time and the CPU times in the README.
   * - R19
     - Only the core would carry extracted wires, so the peer would be judged without its own.
     - minor
     - The peer's inputs, complements, decode outputs and lines carry the capacitance of the
       core's extracted G0, G1, G0B, G1B, D and L nets.
     - The predecoder benches, whose harness holds the figures of the present drawing.
   * - R20
     - A model that charges E_pdcr on every access overprices repeated traces.
     - minor
     - E_pdcr is charged only on accesses that change pair 0.
     - The model bench's repeated trace of 100,000 steps, and ``tests/test_model.py``.
   * - R21
     - After the PDCR fall the rising line's PMOS charges CS and, through the falling line's
       switch that is still closed, the falling line, whose NMOS dumps it. The landed core lost
       about 3.6 fJ per changing step at tt and ff this way, which no supply current shows.
     - serious
     - The waste is measured with zero-volt sources in series with each share switch and output
       device, against a budget of 2 fJ per changing step. In the chosen driver the switch gate
       is the inverse of GN, so the old line's switch opens as S falls, while GN is still below
       the NMOS threshold. The waste is 0.7, 0.6 and 0.9 fJ at tt, ss and ff on the schematic
       with the budget wiring, and the end figure includes the charge of the switch's own drain
       junction.
     - The circuit study (``make crd-study``), recorded in ``doc/runs/recycling_study.txt``.
   * - R22
     - The gate before drawing rested on the offset between the lumped schematic and the
       extraction, whose sign was not known.
     - serious
     - The gate is 0.796 + (L - E) at ss and ff, with L - E from the landed core extracted at
       0.30 times its wiring against its schematic with the same per-net totals lumped. L - E
       came out at 0.025 to 0.035, so the gate was 0.821 at ss and 0.831 at ff.
     - The calibration table of the circuit study.
   * - R23
     - A route budget of 1.5 fF was below any drawn figure.
     - serious
     - Routes are budgeted at 2.5 fF each. The drawn routes still carry 5.8 to 8.5 fF, and the
       energy row is met with them.
     - The net table of ``doc/runs/recycling_layout.txt`` (``benches/net_table.py`` on the
       extraction).
   * - R24
     - With the switch gate on X or D, CS idles at the selected line's level less a threshold,
       and the selected line's closed switch feeds the three idle ones.
     - minor
     - The model's parameter runs are taken on the new core, and the leakage bench reports the
       slice with it.
     - The model bench and the leakage bench at ff.
   * - R25
     - The budget of 7 rises per changing step holds in one form of each cut only.
     - minor
     - The budget counts the rises of the chosen form. It has no share request of its own, and
       S rises in the new line's slice alone, with D and X there and GP and GN in the old line's.
     - The rise table of the circuit study.
   * - R26
     - The first access after reset holds PDCR for 15 ns, not 10 ns, which matters for a latch
       node that holds dynamically.
     - minor
     - The droop of the dynamic latch node is run at ff and 105 C over 15 ns and over longer
       holds, and the datasheet limits PDCR high to 200 ns.
     - The droop bench (``signoff sim signoff/aardec.toml droop --corner ff --schematic``).
   * - R27
     - A drawn ``aardec_pd_en`` with only a layout key in the models configuration would be
       simulated extracted even where LVS fails, so an enable NMOS drawn at 0.30 um instead of
       0.45 um would pass the march and the read, with 943 mV of bitline differential against
       100 mV, and land without DRC, LVS or a LEF check.
     - serious
     - ``aardec_pd`` and ``aardec_pd_en`` are both leaf cells of ``signoff/aardec_pd.toml``, of
       kind analog, each with one own delay row on that block alone at every corner.
     - ``signoff run signoff/aardec_pd.toml`` in CI (DRC, LVS, LEF and both delay rows).
   * - R28
     - Removing the peer's copied wiring would break the model in the same landing, because the
       model bench wrote its peer deck from those copies and its test compares the committed
       decks with their generator. The circuit study also put copies on the peer.
     - serious
     - The model's peer deck instantiates the bare drawn peer and is written again, and the
       study reads its peer wiring from the extraction, in the landing that removes the copies.
     - ``make test`` and the model bench at the five corners in CI.
   * - R29
     - The control and PDCR budgets were labelled per changing step, but the predecoder bench
       averages each supply over its nine measured steps, seven of which change pair 0.
     - minor
     - Both budgets are per bench step.
     - The figures of the predecoder bench.
   * - R30
     - The margin to the aims rested on the old core's calibration of the lumped schematic
       against the extraction (0.025 to 0.035). For the present driver the lumped schematic
       reads about 0.013 above the extraction.
     - minor
     - The basis is restated: a core at the budgets should extract near 0.69 at ss against a
       drawn peer and about 0.72 at the cold crossing.
     - The energy row at the five corners and the crossing record (``doc/runs/crossings.txt``).
   * - R31
     - A route budget of 2.5 fF ignored the climb of 18.5 to 21.2 um from an input stage below
       the stack to the last gate fed, which alone is 3.0 to 3.4 fF at 0.16 fF/um.
     - minor
     - Routes are budgeted at 3.0 fF, and the PDCR pin, the PDCRB inverter and the complement
       inverters are placed inside the span of the gates that they feed.
     - The extracted net table (``doc/runs/recycling_layout.txt``).
   * - R32
     - The energy row is measured with PDCR driven from a flip-flop at the pin, which the
       documents did not say; wire on PDCR adds to the ratio.
     - minor
     - The datasheet and README state the condition.
     - The datasheet, Predecoder energy.
