* Predecoder line load charge over each half of the swing

* Supply of the load gates' far plates, as the row supply
vrows vrows 0 {vdd}

* Line forced from 0 to VDD/2, VDD, VDD/2 and back to 0, one step every 10 ns with 1 ns ramps
* A stiff source sets the levels, so that the charge of each step is the load's alone.
vforce line 0 pwl(0 0 10n 0 11n {vdd/2} 20n {vdd/2} 21n {vdd} 30n {vdd} 31n {vdd/2} 40n {vdd/2} 41n 0)
* n=64, because a line feeds 64 of the 256 row decoders
xload line vrows 0 aardec_pdl_load n=64

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save line vforce#branch
tran 20p 50n
wrdata load_waves.txt v(line) i(vforce)
echo "load_waves.txt written"
.endc
.end
