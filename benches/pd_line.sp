* Line delay of the conventional predecoder on its line loads

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/spice/aardec_pdl_load.spice

* Supplies
vpd vpd 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer

* Predecoder on four line loads, 64 row decoders each as in the full array
xpd g0 g1 l0 l1 l2 l3 vpd 0 aardec_pd
xl0 l0 vrows 0 aardec_pdl_load n=64
xl1 l1 vrows 0 aardec_pdl_load n=64
xl2 l2 vrows 0 aardec_pdl_load n=64
xl3 l3 vrows 0 aardec_pdl_load n=64

* Codes 0 1 3 2 0, one step every 10 ns from 10 ns
* Each line rises and falls once, and each address moves both ways.
vg0 g0s 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
vg1 g1s 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0)

.control
set num_threads=1
save g0 g1 l0 l1 l2 l3 vpd
tran 10p 50n
meas tran supply find v(vpd) at=5n
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* Time each line from the address at half swing to 90% of the line's own swing
meas tran fall_l0 trig v(g0) val=$&half rise=1 targ v(l0) val=$&low fall=1
meas tran rise_l1 trig v(g0) val=$&half rise=1 targ v(l1) val=$&high rise=1
meas tran fall_l1 trig v(g1) val=$&half rise=1 targ v(l1) val=$&low fall=1
meas tran rise_l3 trig v(g1) val=$&half rise=1 targ v(l3) val=$&high rise=1
meas tran fall_l3 trig v(g0) val=$&half fall=1 targ v(l3) val=$&low fall=1
meas tran rise_l2 trig v(g0) val=$&half fall=1 targ v(l2) val=$&high rise=1
meas tran fall_l2 trig v(g1) val=$&half fall=1 targ v(l2) val=$&low fall=1
meas tran rise_l0 trig v(g1) val=$&half fall=1 targ v(l0) val=$&high rise=1

* Report the worst edge of each direction and of both, in ns
let rise_a = (rise_l0 + rise_l1 + abs(rise_l0 - rise_l1))/2
let rise_b = (rise_l2 + rise_l3 + abs(rise_l2 - rise_l3))/2
let fall_a = (fall_l0 + fall_l1 + abs(fall_l0 - fall_l1))/2
let fall_b = (fall_l2 + fall_l3 + abs(fall_l2 - fall_l3))/2
let line_rise_ns = 1e9*(rise_a + rise_b + abs(rise_a - rise_b))/2
let line_fall_ns = 1e9*(fall_a + fall_b + abs(fall_a - fall_b))/2
let line_delay_ns = (line_rise_ns + line_fall_ns + abs(line_rise_ns - line_fall_ns))/2
print line_rise_ns line_fall_ns line_delay_ns
.endc
.end
