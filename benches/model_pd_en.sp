* Enabled 2-to-4 predecoder events for the energy model
* Written by python3 model/model_bench.py --write-decks; change the stimulus there.

.include $ROOT/benches/bench_buffer.spice

* Supplies
vpair3 vpair3 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer
xbwle wles wle vbench 0 bench_buffer

* Pair 3 predecoder on four line loads
xpair3 g0 g1 wle l0 l1 l2 l3 vpair3 0 aardec_pd_en
* n=64, because each line feeds 64 of the 256 row decoders
xload_l0 l0 vrows 0 aardec_pdl_load n=64
xload_l1 l1 vrows 0 aardec_pdl_load n=64
xload_l2 l2 vrows 0 aardec_pdl_load n=64
xload_l3 l3 vrows 0 aardec_pdl_load n=64

* Codes 0 0 1 3 2 0 3 0 0, one access every 20 ns from 20 ns
* Accesses that keep the code, four one-bit and two two-bit changes, and a last access
* without the WLE pulse
vg0 g0s 0 pwl(0 0 40.000n 0 40.050n {vdd} 80.000n {vdd} 80.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd}
+ 140.050n 0)
vg1 g1s 0 pwl(0 0 60.000n 0 60.050n {vdd} 100.000n {vdd} 100.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd}
+ 140.050n 0)

* WLE in phase 2 of every access but the last
vwle wles 0 pwl(0 0 10.000n 0 10.050n {vdd} 15.000n {vdd} 15.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd}
+ 35.050n 0 50.000n 0 50.050n {vdd} 55.000n {vdd} 55.050n 0 70.000n 0 70.050n {vdd} 75.000n {vdd}
+ 75.050n 0 90.000n 0 90.050n {vdd} 95.000n {vdd} 95.050n 0 110.000n 0 110.050n {vdd} 115.000n {vdd}
+ 115.050n 0 130.000n 0 130.050n {vdd} 135.000n {vdd} 135.050n 0 150.000n 0 150.050n {vdd}
+ 155.000n {vdd} 155.050n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s wles vpair3#branch
tran 100p 178.000n
wrdata pd_en_waves.txt v(g0s) v(g1s) v(wles) i(vpair3)
echo "pd_en_waves.txt written"
.endc
.end
