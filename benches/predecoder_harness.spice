* Predecoder bench harness
* The deck adds the low-pair address sources g0s and g1s, the PDCR source pdcrs and the run length.

* Supplies
vline vline 0 {vdd}
vctrl vctrl 0 {vdd}
vpdcr vpdcr 0 {vdd}
vpeer vpeer 0 {vdd}
vbench vbench 0 {vdd}
vrows vrows 0 {vdd}

* Source buffers, PDCR on the recycling predecoder's own supply
xbg0r g0s g0r vbench 0 bench_buffer
xbg1r g1s g1r vbench 0 bench_buffer
xbg0p g0s g0p vbench 0 bench_buffer
xbg1p g1s g1p vbench 0 bench_buffer
xbpdcr pdcrs pdcrbuf vpdcr 0 bench_buffer_pdcr

* Ammeter on the PDCR pin
vpin pdcrbuf pdcr 0

* Recycling predecoder
* The line loads sit on the row supply, as the row decoders do, so that each predecoder's
* supply carries only its own drivers.
xrec g0r g1r pdcr l0 l1 l2 l3 vline vctrl 0 aardec_crpd
xlr0 l0 vrows 0 aardec_pdl_load n=64
xlr1 l1 vrows 0 aardec_pdl_load n=64
xlr2 l2 vrows 0 aardec_pdl_load n=64
xlr3 l3 vrows 0 aardec_pdl_load n=64

* Conventional peer, drawn, with the wiring of its own extraction
xpeer g0p g1p p0 p1 p2 p3 vpeer 0 aardec_pd
xlp0 p0 vrows 0 aardec_pdl_load n=64
xlp1 p1 vrows 0 aardec_pdl_load n=64
xlp2 p2 vrows 0 aardec_pdl_load n=64
xlp3 p3 vrows 0 aardec_pdl_load n=64
