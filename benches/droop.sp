* Dynamic latch droop of the recycling predecoder while PDCR stays high

.include $ROOT/benches/bench_buffer.spice

* Supplies
vline vline 0 {vdd}
vctrl vctrl 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Recycling predecoder on its four line loads, 64 row decoders each as in the full array
.include $ROOT/spice/aardec_pdl_load.spice
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer
xbpdcr pdcrs pdcr vctrl 0 bench_buffer_pdcr
xrec g0 g1 pdcr l0 l1 l2 l3 vline vctrl 0 aardec_crpd
xlr0 l0 vrows 0 aardec_pdl_load n=64
xlr1 l1 vrows 0 aardec_pdl_load n=64
xlr2 l2 vrows 0 aardec_pdl_load n=64
xlr3 l3 vrows 0 aardec_pdl_load n=64

* Code 0, then code 1 at 20 ns, with PDCR high from 17.5 ns to the end
* Line 0 holds X high against a low decode, line 1 holds X low against a high decode.
vg0 g0s 0 pwl(0 0 20n 0 20.05n {vdd})
vg1 g1s 0 0
vpdcrs pdcrs 0 pwl(0 0 17.5n 0 17.55n {vdd})

.control
set num_threads=1
save v(xrec.xd0.x) v(xrec.xd1.x) v(l0) v(l1) v(vline)
tran 100p 1017.5n

* Measure how far each latch node has moved towards the other rail
* Negative figures are moves away from it, which the PDCR and decode edges couple in.
meas tran supply find v(vline) at=30n
meas tran x_high_15ns find v(xrec.xd0.x) at=32.5n
meas tran x_low_15ns find v(xrec.xd1.x) at=32.5n
meas tran x_high_200ns find v(xrec.xd0.x) at=217.5n
meas tran x_low_200ns find v(xrec.xd1.x) at=217.5n
meas tran x_high_1us find v(xrec.xd0.x) at=1017.5n
meas tran x_low_1us find v(xrec.xd1.x) at=1017.5n
let droop_high_15ns_mv = (supply - x_high_15ns) * 1000
let droop_low_15ns_mv = x_low_15ns * 1000
let droop_high_200ns_mv = (supply - x_high_200ns) * 1000
let droop_low_200ns_mv = x_low_200ns * 1000
let droop_high_1us_mv = (supply - x_high_1us) * 1000
let droop_low_1us_mv = x_low_1us * 1000
print droop_high_15ns_mv droop_low_15ns_mv droop_high_200ns_mv droop_low_200ns_mv droop_high_1us_mv droop_low_1us_mv

* Measure the lines at the end, which leave their shared levels once a node is past mid-rail
meas tran line_old_1us find v(l0) at=1017.5n
meas tran line_new_1us find v(l1) at=1017.5n
.endc
.end
