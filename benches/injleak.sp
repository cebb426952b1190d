injector leakage and code currents
.include include/photodiode.spice
.include include/bias_injector.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 vtest bias_injector itest=18p

* photodiode node forced through an ammeter
vpd pdf 0 0.3
vam pdf pd 0
xpd pd 0 photodiode
xinj vdd 0 pd en t0 t1 t2 vtest injector
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0

* code edges into a held PD, 1 ns edges as from standard cells
* codes 0, 1, 3, 7, 0, 7, 4, 0 and 5 at 40 us steps, then EN low and high again with code 5
vpd3 pd3f 0 0.3
vam3 pd3f pd3 0
xpd3 pd3 0 photodiode
xinj_edge vdd 0 pd3 en3 e0 e1 e2 vtest injector
ve0 e0 0 pwl(0 0 40u 0 40.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 240u {vdd} 240.001u 0 320u 0 320.001u {vdd})
ve1 e1 0 pwl(0 0 80u 0 80.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 240u {vdd} 240.001u 0)
ve2 e2 0 pwl(0 0 120u 0 120.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 280u {vdd} 280.001u 0 320u 0 320.001u {vdd})
ven3 en3 0 pwl(0 {vdd} 360u {vdd} 360.001u 0 400u 0 400.001u {vdd})

* the bench photodiode alone at 0.3 V
vpd2 pd2f 0 0.3
vam2 pd2f pd2 0
xpd2 pd2 0 photodiode

.control
set num_threads=1
dc vpd 0.1 0.4 0.05
let code0_leak_pa = vecmax(abs(i(vam)))*1e12
echo "code0_leak_pa = $&code0_leak_pa"

op
let photodiode_fa = abs(i(vam2))*1e15
echo "photodiode_fa = $&photodiode_fa"

op
set vs = "$&v(vdd)"
alter vpd dc = 0.3
alter ven dc = 0
alter vt0 dc = $vs
alter vt1 dc = $vs
alter vt2 dc = $vs
op
let en_low_leak_pa = abs(i(vam))*1e12
echo "en_low_leak_pa = $&en_low_leak_pa"
let idd_off_na = -i(vdd)*1e9
echo "idd_off_na = $&idd_off_na"

alter ven dc = $vs
alter vt1 dc = 0
alter vt2 dc = 0
op
set unit = "$&i(vam)"
let unit_pa = $unit*1e12
echo "unit_pa = $&unit_pa"
set worst = 0
foreach code 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let v0 = b0*$vs
  let v1 = b1*$vs
  let v2 = b2*$vs
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  op
  let err = abs(i(vam)/($unit*$code) - 1)*100
  let larger = max(err, $worst)
  set worst = "$&larger"
end
let code_error_pct = $worst
echo "code_error_pct = $&code_error_pct"

tran 10n 440u
* Each edge's charge is the current's excess over the level it settles to, summed over the
* 38 us after the edge, with that level taken as the mean of the last 4 us.
let ipd = i(vam3)
set worst_edge = 0
foreach edge 40u 80u 120u 160u 200u 240u 280u 320u 360u 400u
  let t_end = $edge + 38u
  let t_tail = $edge + 34u
  meas tran i_after avg ipd from=$&t_tail to=$&t_end
  meas tran q_edge integ ipd from=$edge to=$&t_end
  let q_fc = abs(q_edge - i_after*38u)*1e15
  let larger = max(q_fc, $worst_edge)
  set worst_edge = "$&larger"
end
let code_edge_fc = $worst_edge
echo "code_edge_fc = $&code_edge_fc"
.endc
.end
