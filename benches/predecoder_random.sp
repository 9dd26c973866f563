* Recycling predecoder against the conventional peer, random addresses

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/predecoder_harness.spice

* Peer and line loads; the peer is simulated from its drawing, extracted, in place of this schematic
.include $ROOT/spice/aardec_pd.spice
.include $ROOT/spice/aardec_pdl_load.spice

* Seeded random binary codes of the low pair, one step every 20 ns from 20 ns
* 3, then 0 at 20 ns (not measured), then 0 2 0 1 3 3 3 1 0 0 0 2 0 3 0 3
vg0 g0s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0
+ 300n 0 300.05n {vdd} 320n {vdd} 320.05n 0 340n 0 340.05n {vdd})
vg1 g1s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0 260n 0 260.05n {vdd} 280n {vdd} 280.05n 0
+ 300n 0 300.05n {vdd} 320n {vdd} 320.05n 0 340n 0 340.05n {vdd})

* PDCR from 2.5 ns before to 7.5 ns after each step that changes pair 0
* The repeated codes at 40, 140, 160, 220 and 240 ns get no pulse, as from the sequencer.
vpdcrs pdcrs 0 pwl(0 0 17.5n 0 17.55n {vdd} 27.5n {vdd} 27.55n 0 57.5n 0 57.55n {vdd} 67.5n {vdd}
+ 67.55n 0 77.5n 0 77.55n {vdd} 87.5n {vdd} 87.55n 0 97.5n 0 97.55n {vdd} 107.5n {vdd} 107.55n 0
+ 117.5n 0 117.55n {vdd} 127.5n {vdd} 127.55n 0 177.5n 0 177.55n {vdd} 187.5n {vdd} 187.55n 0
+ 197.5n 0 197.55n {vdd} 207.5n {vdd} 207.55n 0 257.5n 0 257.55n {vdd} 267.5n {vdd} 267.55n 0
+ 277.5n 0 277.55n {vdd} 287.5n {vdd} 287.55n 0 297.5n 0 297.55n {vdd} 307.5n {vdd} 307.55n 0
+ 317.5n 0 317.55n {vdd} 327.5n {vdd} 327.55n 0 337.5n 0 337.55n {vdd} 347.5n {vdd} 347.55n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s g0r g1r pdcrs vline l0 l1 l2 l3 p0 p1 p2 p3 vline#branch vctrl#branch vpdcr#branch vpeer#branch vpin#branch
tran 100p 358n
wrdata predecoder_waves.txt v(g0s) v(g1s) v(g0r) v(g1r) v(pdcrs) v(vline) v(l0) v(l1) v(l2) v(l3) v(p0) v(p1) v(p2) v(p3) i(vline) i(vctrl) i(vpdcr) i(vpeer) i(vpin)
echo "predecoder waveforms written"
.endc
.end
