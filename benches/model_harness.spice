* Whole predecoder harness of the model benches
* The deck adds the address sources g0s to g7s, the PDCR source pdcrs, the WLE source wles and the run length.

* Supplies, one for each predecoder so that every energy term is a supply's charge times VDD
vline vline 0 {vdd}
vctrl vctrl 0 {vdd}
vpdcr vpdcr 0 {vdd}
vpair1 vpair1 0 {vdd}
vpair2 vpair2 0 {vdd}
vpair3 vpair3 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers, PDCR on the recycling predecoder's own supply
xbg0 g0s g0 vbench 0 bench_buffer
xbg1 g1s g1 vbench 0 bench_buffer
xbg2 g2s g2 vbench 0 bench_buffer
xbg3 g3s g3 vbench 0 bench_buffer
xbg4 g4s g4 vbench 0 bench_buffer
xbg5 g5s g5 vbench 0 bench_buffer
xbg6 g6s g6 vbench 0 bench_buffer
xbg7 g7s g7 vbench 0 bench_buffer
xbwle wles wle vbench 0 bench_buffer
xbpdcr pdcrs pdcr vpdcr 0 bench_buffer_pdcr

* Predecoders of the four address pairs
xpair0 g0 g1 pdcr p0l0 p0l1 p0l2 p0l3 vline vctrl 0 aardec_crpd
xpair1 g2 g3 p1l0 p1l1 p1l2 p1l3 vpair1 0 aardec_pd
xpair2 g4 g5 p2l0 p2l1 p2l2 p2l3 vpair2 0 aardec_pd
xpair3 g6 g7 wle p3l0 p3l1 p3l2 p3l3 vpair3 0 aardec_pd_en

* Line loads on the row supply, as the row decoders are
* n=64, because each line feeds 64 of the 256 row decoders
xload0_0 p0l0 vrows 0 aardec_pdl_load n=64
xload0_1 p0l1 vrows 0 aardec_pdl_load n=64
xload0_2 p0l2 vrows 0 aardec_pdl_load n=64
xload0_3 p0l3 vrows 0 aardec_pdl_load n=64
xload1_0 p1l0 vrows 0 aardec_pdl_load n=64
xload1_1 p1l1 vrows 0 aardec_pdl_load n=64
xload1_2 p1l2 vrows 0 aardec_pdl_load n=64
xload1_3 p1l3 vrows 0 aardec_pdl_load n=64
xload2_0 p2l0 vrows 0 aardec_pdl_load n=64
xload2_1 p2l1 vrows 0 aardec_pdl_load n=64
xload2_2 p2l2 vrows 0 aardec_pdl_load n=64
xload2_3 p2l3 vrows 0 aardec_pdl_load n=64
xload3_0 p3l0 vrows 0 aardec_pdl_load n=64
xload3_1 p3l1 vrows 0 aardec_pdl_load n=64
xload3_2 p3l2 vrows 0 aardec_pdl_load n=64
xload3_3 p3l3 vrows 0 aardec_pdl_load n=64
