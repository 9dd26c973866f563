AARDEC slice checkerboard march

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/slice_harness.spice
.include $ROOT/spice/aardec_row.spice
.include $ROOT/spice/aardec_array.spice
.include $ROOT/spice/aardec_column.spice
.include $ROOT/spice/aardec_slice.spice

* Loosen reltol to 3e-4 and solve with KLU, to keep the 3000-device slice within its run time
* At 1e-3 the march stopped at ss with a time step too small.
.option reltol=3e-4 klu

* Sequencer, Gray register and march driver in Icarus
alogic [clock_d reset_d] [g0_d g1_d g2_d g3_d g4_d g5_d g6_d g7_d pdcr_d wle_d preb_d sae_d we_d
+ din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d din8_d din9_d din10_d din11_d din12_d
+ din13_d din14_d din15_d] access_logic
.model access_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/aardec_march_tb.vvp"]

* Other 240 rows hold zeros, set against every read of a one
vother_bl other_bl 0 0
vother_blb other_blb 0 {vdd}

* Start every cell on the inverse of the first pass, so that every first write flips it
.param cell_q_even=0 cell_q_odd={vdd}
.include $ROOT/benches/cell_states.spice

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5)
+ v(g6) v(g7) v(pdcr) v(vdd) i(vsupply)

.control
set num_threads=1

* Keep the analog step control of a plain deck, since XSPICE bridges would cut trtol to 1
set xtrtol=7

* Run 64 accesses and the trailing read
tran 1n 1312n

* Hand the waveforms to the bit checker
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata march.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(g0) v(g1) v(g2) v(g3) v(g4)
+ v(g5) v(g6) v(g7) v(pdcr) v(vdd) i(vsupply)
let points = length(time)
echo time_points = $&points
.endc

.end
