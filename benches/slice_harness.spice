* Slice bench harness
* The deck adds the logic (alogic), the other rows' levels (other_bl, other_blb) and the cell
* states (cell_states.spice with its two parameters).

* Supplies, the bench buffers and loads on their own source
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* Clock and reset through 50 ohm into the logic
* Hold reset over the rising edge at 5 ns, because Icarus sees no reset edge at time zero and
* only that clock edge sets the registers. The sequencer then leaves phase 3 at the second
* rising edge after the release, so access k starts at 15 + 20k ns.
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock_source clock 50
cclock clock 0 20f
vreset reset_source 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
rreset reset_source reset 50
creset reset 0 20f
aclock [clock reset] [clock_d reset_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Bridges and transistor buffers into the slice
aout [g0_d g1_d g2_d g3_d g4_d g5_d g6_d g7_d pdcr_d wle_d preb_d sae_d we_d din0_d din1_d din2_d
+ din3_d din4_d din5_d din6_d din7_d din8_d din9_d din10_d din11_d din12_d din13_d din14_d din15_d]
+ [g0_a g1_a g2_a g3_a g4_a g5_a g6_a g7_a pdcr_a wle_a preb_a sae_a we_a din0_a din1_a din2_a din3_a
+ din4_a din5_a din6_a din7_a din8_a din9_a din10_a din11_a din12_a din13_a din14_a din15_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xbuffer_g0 g0_a g0 vddb 0 bench_buffer
xbuffer_g1 g1_a g1 vddb 0 bench_buffer
xbuffer_g2 g2_a g2 vddb 0 bench_buffer
xbuffer_g3 g3_a g3 vddb 0 bench_buffer
xbuffer_g4 g4_a g4 vddb 0 bench_buffer
xbuffer_g5 g5_a g5 vddb 0 bench_buffer
xbuffer_g6 g6_a g6 vddb 0 bench_buffer
xbuffer_g7 g7_a g7 vddb 0 bench_buffer
xbuffer_pdcr pdcr_a pdcr vddb 0 bench_buffer_pdcr
xbuffer_wle wle_a wle vddb 0 bench_buffer
xbuffer_preb preb_a preb vddb 0 bench_buffer
xbuffer_sae sae_a sae vddb 0 bench_buffer
xbuffer_we we_a we vddb 0 bench_buffer
xbuffer_din0 din0_a din0 vddb 0 bench_buffer
xbuffer_din1 din1_a din1 vddb 0 bench_buffer
xbuffer_din2 din2_a din2 vddb 0 bench_buffer
xbuffer_din3 din3_a din3 vddb 0 bench_buffer
xbuffer_din4 din4_a din4 vddb 0 bench_buffer
xbuffer_din5 din5_a din5 vddb 0 bench_buffer
xbuffer_din6 din6_a din6 vddb 0 bench_buffer
xbuffer_din7 din7_a din7 vddb 0 bench_buffer
xbuffer_din8 din8_a din8 vddb 0 bench_buffer
xbuffer_din9 din9_a din9 vddb 0 bench_buffer
xbuffer_din10 din10_a din10 vddb 0 bench_buffer
xbuffer_din11 din11_a din11 vddb 0 bench_buffer
xbuffer_din12 din12_a din12 vddb 0 bench_buffer
xbuffer_din13 din13_a din13 vddb 0 bench_buffer
xbuffer_din14 din14_a din14 vddb 0 bench_buffer
xbuffer_din15 din15_a din15 vddb 0 bench_buffer

* Other 240 rows, each line through a bench buffer
xbuffer_dsbl other_bl dsbl vddb 0 bench_buffer
xbuffer_dsblb other_blb dsblb vddb 0 bench_buffer

* Slice
xslice g0 g1 g2 g3 g4 g5 g6 g7 pdcr wle preb sae we din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15 dsbl dsblb vdd 0 aardec_slice

* Next stage on every output
xnext0 dout0 dout_next0 vddb 0 bench_buffer
xnext1 dout1 dout_next1 vddb 0 bench_buffer
xnext2 dout2 dout_next2 vddb 0 bench_buffer
xnext3 dout3 dout_next3 vddb 0 bench_buffer
xnext4 dout4 dout_next4 vddb 0 bench_buffer
xnext5 dout5 dout_next5 vddb 0 bench_buffer
xnext6 dout6 dout_next6 vddb 0 bench_buffer
xnext7 dout7 dout_next7 vddb 0 bench_buffer
xnext8 dout8 dout_next8 vddb 0 bench_buffer
xnext9 dout9 dout_next9 vddb 0 bench_buffer
xnext10 dout10 dout_next10 vddb 0 bench_buffer
xnext11 dout11 dout_next11 vddb 0 bench_buffer
xnext12 dout12 dout_next12 vddb 0 bench_buffer
xnext13 dout13 dout_next13 vddb 0 bench_buffer
xnext14 dout14 dout_next14 vddb 0 bench_buffer
xnext15 dout15 dout_next15 vddb 0 bench_buffer

* Set the output latches, which hold with no input while idle, so that the operating
* point cannot leave them at mid-rail
.ic v(xslice.xcolumn0.hold)=0 v(xslice.xcolumn0.holdb)={vdd} v(xslice.xcolumn1.hold)=0
+ v(xslice.xcolumn1.holdb)={vdd} v(xslice.xcolumn2.hold)=0 v(xslice.xcolumn2.holdb)={vdd}
+ v(xslice.xcolumn3.hold)=0 v(xslice.xcolumn3.holdb)={vdd} v(xslice.xcolumn4.hold)=0
+ v(xslice.xcolumn4.holdb)={vdd} v(xslice.xcolumn5.hold)=0 v(xslice.xcolumn5.holdb)={vdd}
+ v(xslice.xcolumn6.hold)=0 v(xslice.xcolumn6.holdb)={vdd} v(xslice.xcolumn7.hold)=0
+ v(xslice.xcolumn7.holdb)={vdd} v(xslice.xcolumn8.hold)=0 v(xslice.xcolumn8.holdb)={vdd}
+ v(xslice.xcolumn9.hold)=0 v(xslice.xcolumn9.holdb)={vdd} v(xslice.xcolumn10.hold)=0
+ v(xslice.xcolumn10.holdb)={vdd} v(xslice.xcolumn11.hold)=0 v(xslice.xcolumn11.holdb)={vdd}
+ v(xslice.xcolumn12.hold)=0 v(xslice.xcolumn12.holdb)={vdd} v(xslice.xcolumn13.hold)=0
+ v(xslice.xcolumn13.holdb)={vdd} v(xslice.xcolumn14.hold)=0 v(xslice.xcolumn14.holdb)={vdd}
+ v(xslice.xcolumn15.hold)=0 v(xslice.xcolumn15.holdb)={vdd}
