* Whole predecoder on consecutive Gray addresses
* Written by python3 model/model_bench.py --write-decks; change the stimulus there.

.include $ROOT/benches/bench_buffer.spice
.include $ROOT/benches/model_harness.spice

* Binary addresses 1 to 17, so pairs 1 and 2 change too
* Gray addresses 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25, one access every 20 ns from 20 ns
* The first change leaves the share node at its working level and is not measured.
vg0 g0s 0 pwl(0 {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 120.000n {vdd} 120.050n 0 160.000n 0
+ 160.050n {vdd} 200.000n {vdd} 200.050n 0 240.000n 0 240.050n {vdd} 280.000n {vdd} 280.050n 0
+ 320.000n 0 320.050n {vdd})
vg1 g1s 0 pwl(0 0 20.000n 0 20.050n {vdd} 100.000n {vdd} 100.050n 0 180.000n 0 180.050n {vdd} 260.000n {vdd}
+ 260.050n 0)
vg2 g2s 0 pwl(0 0 60.000n 0 60.050n {vdd} 220.000n {vdd} 220.050n 0)
vg3 g3s 0 pwl(0 0 140.000n 0 140.050n {vdd})
vg4 g4s 0 pwl(0 0 300.000n 0 300.050n {vdd})
vg5 g5s 0 pwl(0 0)
vg6 g6s 0 pwl(0 0)
vg7 g7s 0 pwl(0 0)

* PDCR from 2.5 ns before to 7.5 ns after each change of pair 0
vpdcrs pdcrs 0 pwl(0 0 17.500n 0 17.550n {vdd} 27.500n {vdd} 27.550n 0 37.500n 0 37.550n {vdd} 47.500n {vdd}
+ 47.550n 0 77.500n 0 77.550n {vdd} 87.500n {vdd} 87.550n 0 97.500n 0 97.550n {vdd} 107.500n {vdd}
+ 107.550n 0 117.500n 0 117.550n {vdd} 127.500n {vdd} 127.550n 0 157.500n 0 157.550n {vdd}
+ 167.500n {vdd} 167.550n 0 177.500n 0 177.550n {vdd} 187.500n {vdd} 187.550n 0 197.500n 0
+ 197.550n {vdd} 207.500n {vdd} 207.550n 0 237.500n 0 237.550n {vdd} 247.500n {vdd} 247.550n 0
+ 257.500n 0 257.550n {vdd} 267.500n {vdd} 267.550n 0 277.500n 0 277.550n {vdd} 287.500n {vdd}
+ 287.550n 0 317.500n 0 317.550n {vdd} 327.500n {vdd} 327.550n 0)

* WLE in phase 2 of every access
vwle wles 0 pwl(0 0 10.000n 0 10.050n {vdd} 15.000n {vdd} 15.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd}
+ 35.050n 0 50.000n 0 50.050n {vdd} 55.000n {vdd} 55.050n 0 70.000n 0 70.050n {vdd} 75.000n {vdd}
+ 75.050n 0 90.000n 0 90.050n {vdd} 95.000n {vdd} 95.050n 0 110.000n 0 110.050n {vdd} 115.000n {vdd}
+ 115.050n 0 130.000n 0 130.050n {vdd} 135.000n {vdd} 135.050n 0 150.000n 0 150.050n {vdd}
+ 155.000n {vdd} 155.050n 0 170.000n 0 170.050n {vdd} 175.000n {vdd} 175.050n 0 190.000n 0
+ 190.050n {vdd} 195.000n {vdd} 195.050n 0 210.000n 0 210.050n {vdd} 215.000n {vdd} 215.050n 0
+ 230.000n 0 230.050n {vdd} 235.000n {vdd} 235.050n 0 250.000n 0 250.050n {vdd} 255.000n {vdd}
+ 255.050n 0 270.000n 0 270.050n {vdd} 275.000n {vdd} 275.050n 0 290.000n 0 290.050n {vdd}
+ 295.000n {vdd} 295.050n 0 310.000n 0 310.050n {vdd} 315.000n {vdd} 315.050n 0 330.000n 0
+ 330.050n {vdd} 335.000n {vdd} 335.050n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g0s g1s g2s g3s g4s g5s g6s g7s pdcrs wles vline#branch vctrl#branch vpdcr#branch vpair1#branch vpair2#branch vpair3#branch
tran 100p 338.000n
wrdata consecutive_waves.txt v(g0s) v(g1s) v(g2s) v(g3s) v(g4s) v(g5s) v(g6s) v(g7s) v(pdcrs) v(wles) i(vline) i(vctrl) i(vpdcr) i(vpair1) i(vpair2) i(vpair3)
echo "consecutive_waves.txt written"
.endc
.end
