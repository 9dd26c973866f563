* Whole predecoder on random addresses
* Written by python3 model/model_bench.py --write-decks; change the stimulus there.

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/model_harness.spice

* Uniform random binary addresses (seed 7), Gray-coded. The measured steps hold
* one-bit and two-bit changes of every pair and accesses that keep pair 0.
* Gray addresses 137 240 248 151 222 165 191 37 9 106 108 176 157 1, one access every 20 ns from 20 ns
* The first change leaves the share node at its working level and is not measured.
vg0 g0s 0 pwl(0 {vdd} 20.000n {vdd} 20.050n 0 60.000n 0 60.050n {vdd} 80.000n {vdd} 80.050n 0 100.000n 0
+ 100.050n {vdd} 180.000n {vdd} 180.050n 0 240.000n 0 240.050n {vdd})
vg1 g1s 0 pwl(0 0 60.000n 0 60.050n {vdd} 100.000n {vdd} 100.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd}
+ 140.050n 0 180.000n 0 180.050n {vdd} 200.000n {vdd} 200.050n 0)
vg2 g2s 0 pwl(0 0 60.000n 0 60.050n {vdd} 160.000n {vdd} 160.050n 0 200.000n 0 200.050n {vdd} 220.000n {vdd}
+ 220.050n 0 240.000n 0 240.050n {vdd} 260.000n {vdd} 260.050n 0)
vg3 g3s 0 pwl(0 {vdd} 20.000n {vdd} 20.050n 0 40.000n 0 40.050n {vdd} 60.000n {vdd} 60.050n 0 80.000n 0
+ 80.050n {vdd} 100.000n {vdd} 100.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd} 140.050n 0
+ 160.000n 0 160.050n {vdd} 220.000n {vdd} 220.050n 0 240.000n 0 240.050n {vdd} 260.000n {vdd}
+ 260.050n 0)
vg4 g4s 0 pwl(0 0 20.000n 0 20.050n {vdd} 100.000n {vdd} 100.050n 0 120.000n 0 120.050n {vdd} 140.000n {vdd}
+ 140.050n 0 220.000n 0 220.050n {vdd} 260.000n {vdd} 260.050n 0)
vg5 g5s 0 pwl(0 0 20.000n 0 20.050n {vdd} 60.000n {vdd} 60.050n 0 100.000n 0 100.050n {vdd} 160.000n {vdd}
+ 160.050n 0 180.000n 0 180.050n {vdd} 240.000n {vdd} 240.050n 0)
vg6 g6s 0 pwl(0 0 20.000n 0 20.050n {vdd} 60.000n {vdd} 60.050n 0 80.000n 0 80.050n {vdd} 100.000n {vdd}
+ 100.050n 0 180.000n 0 180.050n {vdd} 220.000n {vdd} 220.050n 0)
vg7 g7s 0 pwl(0 {vdd} 140.000n {vdd} 140.050n 0 220.000n 0 220.050n {vdd} 260.000n {vdd} 260.050n 0)

* PDCR from 2.5 ns before to 7.5 ns after each change of pair 0
vpdcrs pdcrs 0 pwl(0 0 17.500n 0 17.550n {vdd} 27.500n {vdd} 27.550n 0 57.500n 0 57.550n {vdd} 67.500n {vdd}
+ 67.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0 97.500n 0 97.550n {vdd} 107.500n {vdd}
+ 107.550n 0 117.500n 0 117.550n {vdd} 127.500n {vdd} 127.550n 0 137.500n 0 137.550n {vdd}
+ 147.500n {vdd} 147.550n 0 177.500n 0 177.550n {vdd} 187.500n {vdd} 187.550n 0 197.500n 0
+ 197.550n {vdd} 207.500n {vdd} 207.550n 0 237.500n 0 237.550n {vdd} 247.500n {vdd} 247.550n 0)

* WLE in phase 2 of every access
vwle wles 0 pwl(0 0 10.000n 0 10.050n {vdd} 15.000n {vdd} 15.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd}
+ 35.050n 0 50.000n 0 50.050n {vdd} 55.000n {vdd} 55.050n 0 70.000n 0 70.050n {vdd} 75.000n {vdd}
+ 75.050n 0 90.000n 0 90.050n {vdd} 95.000n {vdd} 95.050n 0 110.000n 0 110.050n {vdd} 115.000n {vdd}
+ 115.050n 0 130.000n 0 130.050n {vdd} 135.000n {vdd} 135.050n 0 150.000n 0 150.050n {vdd}
+ 155.000n {vdd} 155.050n 0 170.000n 0 170.050n {vdd} 175.000n {vdd} 175.050n 0 190.000n 0
+ 190.050n {vdd} 195.000n {vdd} 195.050n 0 210.000n 0 210.050n {vdd} 215.000n {vdd} 215.050n 0
+ 230.000n 0 230.050n {vdd} 235.000n {vdd} 235.050n 0 250.000n 0 250.050n {vdd} 255.000n {vdd}
+ 255.050n 0 270.000n 0 270.050n {vdd} 275.000n {vdd} 275.050n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s g2s g3s g4s g5s g6s g7s pdcrs wles vline#branch vctrl#branch vpdcr#branch vpair1#branch vpair2#branch vpair3#branch
tran 100p 278.000n
wrdata random_waves.txt v(g0s) v(g1s) v(g2s) v(g3s) v(g4s) v(g5s) v(g6s) v(g7s) v(pdcrs) v(wles) i(vline) i(vctrl) i(vpdcr) i(vpair1) i(vpair2) i(vpair3)
echo "random_waves.txt written"
.endc
.end
