integrator leak and reset floor at INT = VREST + 35 mV

.include ../cells/integrator.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice
.include include/bias_handshake.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery
vpdref vpdref 0 0.3

* handshake at rest sets the RST level
vrun run 0 {vdd}
vrun_n run_n 0 0
vack_row ack_row 0 0
vack_col ack_col 0 0
xhandshake vdd 0 int_full vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst handshake

* integrator as built, and two copies with the leak gated off
* The copy held at VREST has no drain voltage on the reset device, so it leaves the junction floor alone.
bforce force 0 v=v(vrest)+0.035
vfull force int_full 0
xfull vdd 0 int_full vrest vleak rst integrator
vreset force int_reset 0
xreset vdd 0 int_reset vrest vdd rst integrator
bfloor floor 0 v=v(vrest)
vjunction floor int_floor 0
xfloor vdd 0 int_floor vrest vdd rst integrator

.control
set num_threads=1
op
let ileak_pa = i(vfull)*1e12
let ireset_pa = (i(vreset)-i(vjunction))*1e12
let ijunction_pa = i(vjunction)*1e12
let vrest_mv = v(vrest)*1e3
let vleak_mv = v(vleak)*1e3
let rst_mv = v(rst)*1e3
echo "ileak_pa = $&ileak_pa"
echo "ireset_pa = $&ireset_pa"
echo "ijunction_pa = $&ijunction_pa"
echo "vrest_mv = $&vrest_mv"
echo "vleak_mv = $&vleak_mv"
echo "rst_mv = $&rst_mv"
.endc

.end
