integrator leak, rest sources and leak generator floors at INT = VREST + 35 mV

.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/core.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice

* power-on with all nodes at 0 V (uic), because an operating point with FB held high fails at slow_cold
vdd vdd 0 pwl(0 0 5u {vdd})
vddb vddb 0 pwl(0 0 5u {vdd})

xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* enabled, outputs steered to SETTLE until 1 ms, so FB settles from empty at full follower current
ven en 0 pwl(0 0 5u {vdd})
ven_n en_n 0 0
vrun run 0 pwl(0 0 1m 0 1.001m {vdd})
vrun_n run_n 0 pwl(0 0 5u {vdd} 1m {vdd} 1.001m 0)
vsettle settle 0 0
vack_row ack_row 0 0
vack_col ack_col 0 0

* 1 nA of light
xpd pd 0 photodiode
iph pd 0 pwl(0 0 5u 1n)

* Both INT pins are held 35 mV above VREST, INT_ON through two ammeters: one into the core, one
* into the trip stage of the handshake, which sets RST at its rest level as in the pixel.
* They sit at VREST while RST is held high, because 35 mV across the reset would lift VREST and
* drag VLEAK's 1 pF with it. A 10 mV ramp at the end gives the capacitance of INT.
eforce force 0 vrest 0 1
vramp force force_ramp pwl(0 0 1.2m 0 1.21m -0.035 10.4m -0.035 10.44m -0.045)
vcore force_ramp int_on 0
vstage force_ramp int_stage 0
voff force int_off pwl(0 0 1.2m 0 1.21m -0.035)

* The leak device sits inside the core, so the leak is told apart by its gate. VLEAK follows its
* generator until 10 ms, sits on INT_ON until 10.2 ms, which gives the device's V_GS = 0 floor,
* and then rises 0.3 V above VREST, which cuts the channel and leaves every other current on INT.
vfloor floor 0 pwl(0 0 10m 0 10.001m 1 10.2m 1 10.201m 0)
vcut cut 0 pwl(0 0 10.2m 0 10.201m 1)
bleak vleak_pin 0 v=v(vleak)*(1 - v(floor) - v(cut)) + v(int_on)*v(floor) + (v(vrest) + 0.3)*v(cut)

xco vdd 0 pd en en_n run run_n vpr vab vlimp vlimn vleak_pin vrest rst rst int_on int_off settle core
xhandshake vdd 0 int_stage vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst handshake

* copy of one generator unit with its gate on its source, for the generator's floor
evleak leak_copy 0 vleak 0 1
xgenerator_floor leak_copy vrest vrest vddb sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
save i(vcore) i(vstage) v(xco.fb) v(vrest) v(vleak) v(rst) @n.xbias.xleak1.nsg13_lv_pmos[ids] @n.xgenerator_floor.nsg13_lv_pmos[ids]
tran 2u 10.44m 0 5u uic

* The loop must have settled before the leak is read. The ON mirror takes longest, because its
* diode node charges at the standing current of about 1 pA.
meas tran fb_early avg v(xco.fb) from=8.9m to=9m
meas tran fb_late avg v(xco.fb) from=9.9m to=10m
meas tran core_early avg i(vcore) from=8.9m to=9m
let fb_drift_mv = abs(fb_late - fb_early)*1e3
echo "fb_drift_mv = $&fb_drift_mv"

* currents from the bench into INT_ON, that is sinks of the core and the trip stage
meas tran core_on avg i(vcore) from=9.9m to=10m
meas tran core_floor avg i(vcore) from=10.1m to=10.2m
meas tran core_cut avg i(vcore) from=10.3m to=10.4m
meas tran stage_on avg i(vstage) from=9.9m to=10m

let current_drift_pa = abs(core_on - core_early)*1e12
echo "current_drift_pa = $&current_drift_pa"
if fb_drift_mv < 0.3 and current_drift_pa < 0.02
  * The leak is the change of the pin current when its channel is cut. The other currents stay.
  let ileak_pa = (core_on - core_cut)*1e12
  let icore_pa = -core_cut*1e12
  let itrip_gate_pa = stage_on*1e12
  let source_pa = icore_pa - itrip_gate_pa
  let inet_pa = (core_on + stage_on)*1e12
  echo "ileak_pa = $&ileak_pa"
  echo "source_pa = $&source_pa"
  echo "inet_pa = $&inet_pa"
  echo "icore_pa = $&icore_pa"
  echo "itrip_gate_pa = $&itrip_gate_pa"

  * floors at V_GS = 0 against the working current
  meas tran generator_unit avg @n.xbias.xleak1.nsg13_lv_pmos[ids] from=9.9m to=10m
  meas tran generator_copy avg @n.xgenerator_floor.nsg13_lv_pmos[ids] from=9.9m to=10m
  let pixel_floor = (core_floor - core_cut)/(core_on - core_cut)
  let generator_floor = generator_copy/generator_unit
  let floor_ratio_vleak = max(abs(pixel_floor), abs(generator_floor))
  let generator_unit_pa = generator_unit*1e12
  echo "floor_ratio_vleak = $&floor_ratio_vleak"
  echo "generator_unit_pa = $&generator_unit_pa"

  meas tran vrest_x avg v(vrest) from=9.9m to=10m
  meas tran vleak_x avg v(vleak) from=9.9m to=10m
  meas tran rst_x avg v(rst) from=9.9m to=10m
  let vrest_mv = vrest_x*1e3
  let vleak_mv = vleak_x*1e3
  let rst_mv = rst_x*1e3
  echo "vrest_mv = $&vrest_mv"
  echo "vleak_mv = $&vleak_mv"
  echo "rst_mv = $&rst_mv"

  * capacitance of INT, core and trip stage together, from the current of the 250 V/s ramp
  meas tran ramp_core avg i(vcore) from=10.42m to=10.44m
  meas tran ramp_stage avg i(vstage) from=10.42m to=10.44m
  meas tran stage_cut avg i(vstage) from=10.3m to=10.4m
  let cint_ff = (ramp_core - core_cut + ramp_stage - stage_cut)/250*1e15
  echo "cint_ff = $&cint_ff"
else
  echo "error: the loop or the ON mirror still moving when the leak is read"
end
.endc

.end
