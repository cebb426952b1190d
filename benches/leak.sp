integrator leak, rest sources and leak generator floors at INT = VREST + 35 mV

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
.nodeset v(xhandshake.request)=0

* integrator as built, with an ac drive for its capacitance
eforce force 0 vrest 0 1
vfull force int_full dc -0.035 ac 1
xfull vdd 0 int_full vrest vleak rst integrator

* copy with the leak gate on INT, for the pixel device's floor
vgated force int_gated -0.035
xgated vdd 0 int_gated vrest int_gated rst integrator

* copy of one generator unit with its gate on its source, for the generator's floor
evleak leak_copy 0 vleak 0 1
xgenerator_floor leak_copy vrest vrest vddb sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
op

* The leak is the channel current of the leak device. Its own junction on INT counts with the sources.
let leak_channel = @n.xfull.xleak.nsg13_lv_pmos[ids]
let ileak_pa = leak_channel*1e12
let inet_pa = i(vfull)*1e12
let source_pa = (leak_channel-i(vfull))*1e12
echo "ileak_pa = $&ileak_pa"
echo "source_pa = $&source_pa"
echo "inet_pa = $&inet_pa"

* parts of the sources
let ireset_pa = @n.xfull.xreset_top.nsg13_lv_nmos[ids]*1e12
let ijunction_pa = (@n.xfull.xleak.nsg13_lv_pmos[ijs]+@n.xfull.xreset_top.nsg13_lv_nmos[ijd])*1e12
let gate = @n.xhandshake.xinput1.nsg13_lv_nmos[igs]+@n.xhandshake.xinput1.nsg13_lv_nmos[igd]+@n.xhandshake.xinput1.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput2.nsg13_lv_nmos[igs]+@n.xhandshake.xinput2.nsg13_lv_nmos[igd]+@n.xhandshake.xinput2.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput3.nsg13_lv_nmos[igs]+@n.xhandshake.xinput3.nsg13_lv_nmos[igd]+@n.xhandshake.xinput3.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput4.nsg13_lv_nmos[igs]+@n.xhandshake.xinput4.nsg13_lv_nmos[igd]+@n.xhandshake.xinput4.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput5.nsg13_lv_nmos[igs]+@n.xhandshake.xinput5.nsg13_lv_nmos[igd]+@n.xhandshake.xinput5.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput6.nsg13_lv_nmos[igs]+@n.xhandshake.xinput6.nsg13_lv_nmos[igd]+@n.xhandshake.xinput6.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput7.nsg13_lv_nmos[igs]+@n.xhandshake.xinput7.nsg13_lv_nmos[igd]+@n.xhandshake.xinput7.nsg13_lv_nmos[igb]
let gate = gate+@n.xhandshake.xinput8.nsg13_lv_nmos[igs]+@n.xhandshake.xinput8.nsg13_lv_nmos[igd]+@n.xhandshake.xinput8.nsg13_lv_nmos[igb]
let itrip_gate_pa = gate*1e12
echo "ireset_pa = $&ireset_pa"
echo "ijunction_pa = $&ijunction_pa"
echo "itrip_gate_pa = $&itrip_gate_pa"

* floors at V_GS = 0 against the working current
let pixel_floor = @n.xgated.xleak.nsg13_lv_pmos[ids]/leak_channel
let generator_unit = @n.xbias.xleak1.nsg13_lv_pmos[ids]
let generator_floor = @n.xgenerator_floor.nsg13_lv_pmos[ids]/generator_unit
let floor_ratio_vleak = max(abs(pixel_floor), abs(generator_floor))
let generator_unit_pa = generator_unit*1e12
echo "floor_ratio_vleak = $&floor_ratio_vleak"
echo "generator_unit_pa = $&generator_unit_pa"

let vrest_mv = v(vrest)*1e3
let vleak_mv = v(vleak)*1e3
let rst_mv = v(rst)*1e3
echo "vrest_mv = $&vrest_mv"
echo "vleak_mv = $&vleak_mv"
echo "rst_mv = $&rst_mv"

* capacitance of INT, integrator and trip stage together
ac lin 1 1meg 1meg
let cint_ff = abs(imag(i(vfull)))/(2*pi*1e6)*1e15
echo "cint_ff = $&cint_ff"
.endc

.end
