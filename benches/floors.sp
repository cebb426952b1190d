bias generator and copy floors at V_GS = 0 against the currents they carry
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/differentiator.spice

* supplies and biases, vrest from the periphery replica
vbench vddb 0 {vdd}
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref vpdref 0 0.3
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* running; integrators 35 mV above vrest, settle at vss
vrun run 0 {vdd}
vrunn run_n 0 0
ven en 0 {vdd}
venn en_n 0 0
vint int vrest 35m
vsettle settle 0 0

* Four copies of the differentiator, each with fb and amp forced. In the ON state amp is at VDD,
* so mon pulls its full limit through the ON limiter and the mirror, and GOFF sits high over the
* level-shift sink. In the OFF state amp is low, so moff runs into the OFF limiter. The floor
* copies see the same state with each bias tied to its device's source.
vfb_on fb_on 0 0.3
vfb_off fb_off 0 0.8
vamp_on amp_on 0 {vdd}
vamp_off amp_off 0 0
xon vddb 0 vddb fb_on amp_on vab vlimp vlimn en en_n run run_n int int settle differentiator
xoff vddb 0 vddb fb_off amp_off vab vlimp vlimn en en_n run run_n int int settle differentiator
xon_floor vddb 0 vddb fb_on amp_on 0 vddb int en en_n run run_n int int settle differentiator
xoff_floor vddb 0 vddb fb_off amp_off 0 vddb int en en_n run run_n int int settle differentiator

.control
set num_threads=1

* The operating point falls back to a transient one at slow_cold and can stop short, so the
* bench settles the biases in a transient and reads its last point.
save all @n.xbloop.xab16.nsg13_lv_nmos[ids] @n.xbloop.xlimn16.nsg13_lv_nmos[ids] @n.xbloop.xlimp3.nsg13_lv_pmos[ids] @n.xoff.xcopy2.nsg13_lv_pmos[ids] @n.xoff.xlimn16.nsg13_lv_nmos[ids] @n.xoff_floor.xlimn16.nsg13_lv_nmos[ids] @n.xon.xcopy2.nsg13_lv_pmos[ids] @n.xon.xlimp3.nsg13_lv_pmos[ids] @n.xon.xsink16.nsg13_lv_nmos[ids] @n.xon_floor.xlimp3.nsg13_lv_pmos[ids] @n.xon_floor.xsink16.nsg13_lv_nmos[ids]
tran 1u 2m 0 10u
let last = length(time) - 1

* currents carried: bench currents for the generators, device currents for the copies
let i_ab = abs(@n.xon.xsink16.nsg13_lv_nmos[ids][last])
let i_limp = abs(@n.xon.xlimp3.nsg13_lv_pmos[ids][last])
let i_limn = abs(@n.xoff.xlimn16.nsg13_lv_nmos[ids][last])
let i_mirror = abs(@n.xon.xcopy2.nsg13_lv_pmos[ids][last])
let i_ab_bench = abs(@n.xbloop.xab16.nsg13_lv_nmos[ids][last])
let i_limp_bench = abs(@n.xbloop.xlimp3.nsg13_lv_pmos[ids][last])
let i_limn_bench = abs(@n.xbloop.xlimn16.nsg13_lv_nmos[ids][last])

* floors of the same stacks at V_GS = 0; the generators are the same stacks as their copies
let f_ab = abs(@n.xon_floor.xsink16.nsg13_lv_nmos[ids][last])
let f_limp = abs(@n.xon_floor.xlimp3.nsg13_lv_pmos[ids][last])
let f_limn = abs(@n.xoff_floor.xlimn16.nsg13_lv_nmos[ids][last])
let f_mirror = abs(@n.xoff.xcopy2.nsg13_lv_pmos[ids][last])

if i_ab < 1e-13 or i_limp < 1e-13 or i_limn < 1e-13 or i_mirror < 1e-13
  echo "error: a copy carries no current, floors not judged"
else
  let floor_ratio_vab = f_ab/i_ab_bench
  let floor_ratio_vab_sink = f_ab/i_ab
  let floor_ratio_vlimp = f_limp/i_limp_bench
  let floor_ratio_vlimp_copy = f_limp/i_limp
  let floor_ratio_vlimn = f_limn/i_limn_bench
  let floor_ratio_vlimn_copy = f_limn/i_limn
  let floor_ratio_on_mirror = f_mirror/i_mirror
  let floor_ratio_max = max(max(max(floor_ratio_vab, floor_ratio_vab_sink), max(floor_ratio_vlimp, floor_ratio_vlimp_copy)), max(max(floor_ratio_vlimn, floor_ratio_vlimn_copy), floor_ratio_on_mirror))
  let ab_pa = i_ab*1e12
  let limp_pa = i_limp*1e12
  let limn_pa = i_limn*1e12
  let floor_ab_pa = f_ab*1e12
  let floor_limp_pa = f_limp*1e12
  let floor_limn_pa = f_limn*1e12
  let floor_mirror_pa = f_mirror*1e12
  echo "sink_pa = $&ab_pa"
  echo "limp_pa = $&limp_pa"
  echo "limn_pa = $&limn_pa"
  echo "floor_sink_pa = $&floor_ab_pa"
  echo "floor_limp_pa = $&floor_limp_pa"
  echo "floor_limn_pa = $&floor_limn_pa"
  echo "floor_mirror_pa = $&floor_mirror_pa"
  echo "floor_ratio_vab = $&floor_ratio_vab"
  echo "floor_ratio_vab_sink = $&floor_ratio_vab_sink"
  echo "floor_ratio_vlimp = $&floor_ratio_vlimp"
  echo "floor_ratio_vlimp_copy = $&floor_ratio_vlimp_copy"
  echo "floor_ratio_vlimn = $&floor_ratio_vlimn"
  echo "floor_ratio_vlimn_copy = $&floor_ratio_vlimn_copy"
  echo "floor_ratio_on_mirror = $&floor_ratio_on_mirror"
  echo "floor_ratio_max = $&floor_ratio_max"
end
.endc
.end
