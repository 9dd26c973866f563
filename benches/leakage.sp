AARDEC slice leakage in idle

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/spice/aardec_row.spice
.include $ROOT/spice/aardec_array.spice
.include $ROOT/spice/aardec_column.spice
.include $ROOT/spice/aardec_slice.spice

* Loosen reltol to 3e-4 and solve with KLU, to keep the 3000-device slice within its run time
* At 1e-3 the march stopped at ss with a time step too small.
.option reltol=3e-4 klu

* Supplies, the bench buffers and loads on their own source
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* Idle inputs: address 0, precharge on, no wordline, sense or write
vlow low 0 0
vhigh high 0 {vdd}
xbuffer_g0 low g0 vddb 0 bench_buffer
xbuffer_g1 low g1 vddb 0 bench_buffer
xbuffer_g2 low g2 vddb 0 bench_buffer
xbuffer_g3 low g3 vddb 0 bench_buffer
xbuffer_g4 low g4 vddb 0 bench_buffer
xbuffer_g5 low g5 vddb 0 bench_buffer
xbuffer_g6 low g6 vddb 0 bench_buffer
xbuffer_g7 low g7 vddb 0 bench_buffer
xbuffer_pdcr low pdcr vddb 0 bench_buffer_pdcr
xbuffer_wle low wle vddb 0 bench_buffer
xbuffer_preb low preb vddb 0 bench_buffer
xbuffer_sae low sae vddb 0 bench_buffer
xbuffer_we low we vddb 0 bench_buffer
xbuffer_din0 low din0 vddb 0 bench_buffer
xbuffer_din1 low din1 vddb 0 bench_buffer
xbuffer_din2 low din2 vddb 0 bench_buffer
xbuffer_din3 low din3 vddb 0 bench_buffer
xbuffer_din4 low din4 vddb 0 bench_buffer
xbuffer_din5 low din5 vddb 0 bench_buffer
xbuffer_din6 low din6 vddb 0 bench_buffer
xbuffer_din7 low din7 vddb 0 bench_buffer
xbuffer_din8 low din8 vddb 0 bench_buffer
xbuffer_din9 low din9 vddb 0 bench_buffer
xbuffer_din10 low din10 vddb 0 bench_buffer
xbuffer_din11 low din11 vddb 0 bench_buffer
xbuffer_din12 low din12 vddb 0 bench_buffer
xbuffer_din13 low din13 vddb 0 bench_buffer
xbuffer_din14 low din14 vddb 0 bench_buffer
xbuffer_din15 low din15 vddb 0 bench_buffer

* Other 240 rows hold zeros
xbuffer_dsbl low dsbl_drive vddb 0 bench_buffer
xbuffer_dsblb high dsblb_drive vddb 0 bench_buffer

* Meter what the bitlines lose into the other rows' access devices
* Those 3840 cells lie outside the 256-cell slice, so their share is printed apart.
vmeter_dsbl dsbl dsbl_drive 0
vmeter_dsblb dsblb dsblb_drive 0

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

* Start from a checkerboard
.param cell_q_even={vdd} cell_q_odd=0
.include $ROOT/benches/cell_states.spice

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

.save i(vsupply) v(vdd) i(vmeter_dsbl) i(vmeter_dsblb)

.control
set num_threads=1

* Settle from the defined start, then average over two windows
tran 1n 500n
meas tran early avg i(vsupply) from=200n to=300n
meas tran late avg i(vsupply) from=400n to=500n
meas tran other_bl avg i(vmeter_dsbl) from=400n to=500n
meas tran other_blb avg i(vmeter_dsblb) from=400n to=500n

* Split the supply current between the slice and the other rows
let vnom = v(vdd)[0]
let total = -late*vnom*1e9
let other = (other_bl + other_blb)*vnom*1e9
let leak = total - other
let drift = 100*(early-late)/late
echo total_leak_nw = $&total
echo other_rows_leak_nw = $&other
echo leak_nw = $&leak
echo leak_drift_pct = $&drift
.endc

.end
