* Two-line share sweep of the recycling driver

.include $ROOT/benches/bench_buffer.spice
.param wsw=1.05u lsw=0.35u

* Supplies
vline vline 0 {vdd}
vctrl vctrl 0 {vdd}
vpdcr vpdcr 0 {vdd}
vbench vbench 0 {vdd}

* Line A starts high, line B low, and they swap at 20, 40 and 60 ns
vda da 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vdb db 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd})

* PDCR high from 2.5 ns before each swap to 7.5 ns after it
vpdcrs pdcr 0 pwl(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd}
+ 47.5n {vdd} 47.6n 0 57.5n 0 57.6n {vdd} 67.5n {vdd} 67.6n 0)
vpdcrbs pdcrb 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0
+ 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0 67.5n 0 67.6n {vdd})

* Source buffers, PDCR on its own supply
xbda da dai vbench 0 bench_buffer
xbdb db dbi vbench 0 bench_buffer
xbp pdcr pdcri vpdcr 0 bench_buffer_pdcr
xbpb pdcrb pdcrbi vpdcr 0 bench_buffer_pdcr

* Two drivers on one share node, each with a full line
xa dai pdcri pdcrbi linea cs vline vctrl 0 aardec_crd wsw={wsw} lsw={lsw}
xb dbi pdcri pdcrbi lineb cs vline vctrl 0 aardec_crd wsw={wsw} lsw={lsw}
xla linea vline 0 aardec_pdl_load n=64
xlb lineb vline 0 aardec_pdl_load n=64

.control
set num_threads=1
let vh = 0

* Sweep the share switch around 0.9/0.35 um
foreach lsize 250n 300n 350n 420n 500n
  foreach wsize 600n 750n 900n 1050n 1200n
    alterparam wsw = $wsize
    alterparam lsw = $lsize
    reset
    tran 20p 80n
    let vs = v(vline)[0]
    let vh = vs/2

    * Read the levels at the end of the second and third shares
    meas tran a2 find v(linea) at=47.5n
    meas tran b2 find v(lineb) at=47.5n
    meas tran a3 find v(linea) at=67.5n
    meas tran b3 find v(lineb) at=67.5n
    let rise2 = a2/vs
    let fall2 = b2/vs
    let rise3 = b3/vs
    let fall3 = a3/vs
    let rising = (rise2 + rise3 - abs(rise2 - rise3))/2
    let falling = (fall2 + fall3 + abs(fall2 - fall3))/2

    * Average supply energy of the second and third steps
    meas tran qline integ i(vline) from=37.5n to=77.5n
    meas tran qctrl integ i(vctrl) from=37.5n to=77.5n
    meas tran qpdcr integ i(vpdcr) from=37.5n to=77.5n
    let energy = -vs*(qline + qctrl + qpdcr)/2/1e-15
    let eline = -vs*qline/2/1e-15
    echo "rise_level_w{$wsize}_l{$lsize} = $&rising"
    echo "fall_level_w{$wsize}_l{$lsize} = $&falling"
    echo "step_energy_fj_w{$wsize}_l{$lsize} = $&energy"
    echo "line_energy_fj_w{$wsize}_l{$lsize} = $&eline"
    destroy all
  end
end
.endc
.end
