* Recycling predecoder against the conventional peer, consecutive Gray steps

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/predecoder_harness.spice

* Peer and line loads; the peer is simulated from its drawing, extracted, in place of this schematic
.include $ROOT/spice/aardec_pd.spice
.include $ROOT/spice/aardec_pdl_load.spice

* Gray addresses 0 to 10 of the low pair, one step every 20 ns from 20 ns
* The step at 20 ns settles the share node and is not measured.
vg0 g0s 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0 100n 0 100.05n {vdd}
+ 140n {vdd} 140.05n 0 180n 0 180.05n {vdd})
vg1 g1s 0 pwl(0 0 40n 0 40.05n {vdd} 120n {vdd} 120.05n 0 200n 0 200.05n {vdd})

* PDCR from 2.5 ns before to 7.5 ns after each step that changes pair 0
* The steps at 80 and 160 ns leave pair 0 alone and get no pulse, as from the sequencer.
vpdcrs pdcrs 0 pwl(0 0 17.5n 0 17.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd} 47.5n {vdd}
+ 47.55n 0 57.5n 0 57.55n {vdd} 67.5n {vdd} 67.55n 0 97.5n 0 97.55n {vdd} 107.5n {vdd} 107.55n 0
+ 117.5n 0 117.55n {vdd} 127.5n {vdd} 127.55n 0 137.5n 0 137.55n {vdd} 147.5n {vdd} 147.55n 0
+ 177.5n 0 177.55n {vdd} 187.5n {vdd} 187.55n 0 197.5n 0 197.55n {vdd} 207.5n {vdd} 207.55n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s g0r g1r pdcrs vline l0 l1 l2 l3 p0 p1 p2 p3 vline#branch vctrl#branch vpdcr#branch vpeer#branch vpin#branch
tran 100p 218n
wrdata predecoder_waves.txt v(g0s) v(g1s) v(g0r) v(g1r) v(pdcrs) v(vline) v(l0) v(l1) v(l2) v(l3) v(p0) v(p1) v(p2) v(p3) i(vline) i(vctrl) i(vpdcr) i(vpeer) i(vpin)
echo "predecoder waveforms written"
.endc
.end
