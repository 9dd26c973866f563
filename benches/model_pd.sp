* Plain and peer 2-to-4 predecoder events for the energy model
* Written by python3 model/model_bench.py --write-decks; change the stimulus there.

.include $ROOT/benches/bench_buffer.spice

* Supplies
vpair vpair 0 {vdd}
vpeer vpeer 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer

* Plain predecoder of pairs 1 and 2
xpair g0 g1 a0 a1 a2 a3 vpair 0 aardec_pd
* n=64, because each line feeds 64 of the 256 row decoders
xload_a0 a0 vrows 0 aardec_pdl_load n=64
xload_a1 a1 vrows 0 aardec_pdl_load n=64
xload_a2 a2 vrows 0 aardec_pdl_load n=64
xload_a3 a3 vrows 0 aardec_pdl_load n=64

* Conventional peer of pair 0
* The drawn aardec_pd as in the predecoder bench. Its wiring comes from its own extraction.
xpeer g0 g1 p0 p1 p2 p3 vpeer 0 aardec_pd
* n=64, because each line feeds 64 of the 256 row decoders
xload_p0 p0 vrows 0 aardec_pdl_load n=64
xload_p1 p1 vrows 0 aardec_pdl_load n=64
xload_p2 p2 vrows 0 aardec_pdl_load n=64
xload_p3 p3 vrows 0 aardec_pdl_load n=64

* Codes 0 1 3 2 0 3 0 0, one access every 20 ns from 20 ns
* Four one-bit changes, two two-bit changes and an access that leaves the pair alone
vg0 g0s 0 pwl(0 0 20.000n 0 20.050n {vdd} 60.000n {vdd} 60.050n 0 100.000n 0 100.050n {vdd} 120.000n {vdd}
+ 120.050n 0)
vg1 g1s 0 pwl(0 0 40.000n 0 40.050n {vdd} 80.000n {vdd} 80.050n 0 100.000n 0 100.050n {vdd} 120.000n {vdd}
+ 120.050n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s vpair#branch vpeer#branch
tran 100p 158.000n
wrdata pd_waves.txt v(g0s) v(g1s) i(vpair) i(vpeer)
echo "pd_waves.txt written"
.endc
.end
