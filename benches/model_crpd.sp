* Recycling predecoder events for the energy model
* Written by python3 model/model_bench.py --write-decks; change the stimulus there.

.include $ROOT/benches/bench_buffer.spice

* Supplies
vline vline 0 {vdd}
vctrl vctrl 0 {vdd}
vpdcr vpdcr 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers, PDCR on the recycling predecoder's own supply
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer
xbpdcr pdcrs pdcr vpdcr 0 bench_buffer_pdcr

* Recycling predecoder on four line loads
xrec g0 g1 pdcr l0 l1 l2 l3 vline vctrl 0 aardec_crpd
* n=64, because each line feeds 64 of the 256 row decoders
xload_l0 l0 vrows 0 aardec_pdl_load n=64
xload_l1 l1 vrows 0 aardec_pdl_load n=64
xload_l2 l2 vrows 0 aardec_pdl_load n=64
xload_l3 l3 vrows 0 aardec_pdl_load n=64

* Pair 0 codes 0 1 3 2 0 1 2 1 1, one access every 20 ns from 20 ns
* The first change leaves the share node at its working level and is not measured. Then come
* four one-bit changes, two two-bit changes and an access that leaves pair 0 alone.
vg0 g0s 0 pwl(0 0 20.000n 0 20.050n {vdd} 60.000n {vdd} 60.050n 0 100.000n 0 100.050n {vdd} 120.000n {vdd}
+ 120.050n 0 140.000n 0 140.050n {vdd})
vg1 g1s 0 pwl(0 0 40.000n 0 40.050n {vdd} 80.000n {vdd} 80.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd}
+ 140.050n 0)

* PDCR from 2.5 ns before to 7.5 ns after each change of pair 0
vpdcrs pdcrs 0 pwl(0 0 17.500n 0 17.550n {vdd} 27.500n {vdd} 27.550n 0 37.500n 0 37.550n {vdd} 47.500n {vdd}
+ 47.550n 0 57.500n 0 57.550n {vdd} 67.500n {vdd} 67.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd}
+ 87.550n 0 97.500n 0 97.550n {vdd} 107.500n {vdd} 107.550n 0 117.500n 0 117.550n {vdd}
+ 127.500n {vdd} 127.550n 0 137.500n 0 137.550n {vdd} 147.500n {vdd} 147.550n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s pdcrs l0 l1 l2 l3 vline#branch vctrl#branch vpdcr#branch
tran 100p 178.000n
wrdata crpd_waves.txt v(g0s) v(g1s) v(pdcrs) v(l0) v(l1) v(l2) v(l3) i(vline) i(vctrl) i(vpdcr)
echo "crpd_waves.txt written"
.endc
.end
