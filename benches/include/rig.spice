.include photodiode.spice
.include bias_loop.spice
.include bias_handshake.spice
.include bias_injector.spice
.include bias_wake.spice
.include ../../cells/core.spice
.include ../../cells/pixel.spice

* supplies: the pixel alone on vdd, everything else on vddb
* Every run starts from a power-on, with all nodes at 0 V and C empty. The supplies and the
* light ramp up in the first 5 us, before EN rises, so no operating point of a floating node is needed.
vpix vdd 0 pwl(0 0 5u {vdd})
vbench vddb 0 pwl(0 0 5u {vdd})
vpower power 0 pwl(0 0 5u 1)

* EN rises once the bench biases have settled from the power-on. The slowest line, VLEAK with
* 1 pF at a few pA, takes about 3 ms.
.param ten=10m

* biases and periphery
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xbinj vddb 0 vtest bias_injector
xbwake vddb 0 vset bias_wake
vpdref pdref_src 0 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* digital inputs through kit cells, so that edges are real
xenbuf en en_src vddb 0 sg13g2_buf_1
xt0buf test0 test0_src vddb 0 sg13g2_buf_1
xt1buf test1 test1_src vddb 0 sg13g2_buf_1
xt2buf test2 test2_src vddb 0 sg13g2_buf_1

* the pixel
xpix vdd 0 pd en vpr vab vlimp vlimn vleak vrest vtrip vrefr vset vtest test0 test1 test2
+ req_row_n req_on_n req_off_n ack_row ack_on ack_off pixel

* photodiode: junction beside the photocurrent from the bench waveform light (1 V per A)
xpd pd 0 photodiode
bph pd 0 i=v(light)*v(power)
