AARDEC slice read of the far row

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/slice_harness.spice
.include $ROOT/spice/aardec_row.spice
.include $ROOT/spice/aardec_array.spice
.include $ROOT/spice/aardec_column.spice
.include $ROOT/spice/aardec_slice.spice

* Loosen reltol to 3e-4 and solve with KLU, to keep the 3000-device slice within its run time
* At 1e-3 the march stopped at ss with a time step too small.
.option reltol=3e-4 klu

* Sequencer, Gray register and read driver in Icarus
alogic [clock_d reset_d] [g0_d g1_d g2_d g3_d g4_d g5_d g6_d g7_d pdcr_d wle_d preb_d sae_d we_d
+ din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d din8_d din9_d din10_d din11_d din12_d
+ din13_d din14_d din15_d] access_logic
.model access_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/aardec_read_tb.vvp"]

* Other 240 rows against each read
* They hold zeros while row 15 reads ones (accesses 0 and 1) and ones while it reads zeros.
* The swap falls in phase 0 of access 2, with the bitlines in precharge.
vother_bl other_bl 0 pwl(0 0 57.5n 0 57.6n {vdd})
vother_blb other_blb 0 pwl(0 {vdd} 57.5n {vdd} 57.6n 0)

* Start every cell with zeros, so rows 0 to 14 stand against the read of ones
.param cell_q_even=0 cell_q_odd=0
.include $ROOT/benches/cell_states.spice

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(vdd) v(xslice.sae_column)
+ v(xslice.bl0) v(xslice.bl1) v(xslice.bl2) v(xslice.bl3) v(xslice.bl4) v(xslice.bl5) v(xslice.bl6)
+ v(xslice.bl7) v(xslice.bl8) v(xslice.bl9) v(xslice.bl10) v(xslice.bl11) v(xslice.bl12)
+ v(xslice.bl13) v(xslice.bl14) v(xslice.bl15) v(xslice.blb0) v(xslice.blb1) v(xslice.blb2)
+ v(xslice.blb3) v(xslice.blb4) v(xslice.blb5) v(xslice.blb6) v(xslice.blb7) v(xslice.blb8)
+ v(xslice.blb9) v(xslice.blb10) v(xslice.blb11) v(xslice.blb12) v(xslice.blb13) v(xslice.blb14)
+ v(xslice.blb15) v(dsbl) v(dsblb) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(pdcr)

.control
set num_threads=1

* Keep the analog step control of a plain deck, since XSPICE bridges would cut trtol to 1
set xtrtol=7

* Write and read ones, write and read zeros, then the trailing read
tran 1n 112n

* Hand the waveforms to the bit checker
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(vdd) v(xslice.sae_column)
+ v(xslice.bl0) v(xslice.bl1) v(xslice.bl2) v(xslice.bl3) v(xslice.bl4) v(xslice.bl5) v(xslice.bl6)
+ v(xslice.bl7) v(xslice.bl8) v(xslice.bl9) v(xslice.bl10) v(xslice.bl11) v(xslice.bl12)
+ v(xslice.bl13) v(xslice.bl14) v(xslice.bl15) v(xslice.blb0) v(xslice.blb1) v(xslice.blb2)
+ v(xslice.blb3) v(xslice.blb4) v(xslice.blb5) v(xslice.blb6) v(xslice.blb7) v(xslice.blb8)
+ v(xslice.blb9) v(xslice.blb10) v(xslice.blb11) v(xslice.blb12) v(xslice.blb13) v(xslice.blb14)
+ v(xslice.blb15) v(dsbl) v(dsblb) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(pdcr)
.endc

.end
