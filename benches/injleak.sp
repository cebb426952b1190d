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

* code and enable, a static level in series with an edge sequence that is zero at t = 0
vt0 t0 e0 0
vt1 t1 e1 0
vt2 t2 e2 0
ven en en_edge {vdd}

* edges into the held PD, 1 ns as from standard cells
* codes 0, 1, 3, 7, 0, 7, 4, 0 and 5 at 20 us steps, then EN low and high again with code 5
ve0 e0 0 pwl(0 0 20u 0 20.001u {vdd} 80u {vdd} 80.001u 0 100u 0 100.001u {vdd} 120u {vdd} 120.001u 0 160u 0 160.001u {vdd})
ve1 e1 0 pwl(0 0 40u 0 40.001u {vdd} 80u {vdd} 80.001u 0 100u 0 100.001u {vdd} 120u {vdd} 120.001u 0)
ve2 e2 0 pwl(0 0 60u 0 60.001u {vdd} 80u {vdd} 80.001u 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0 160u 0 160.001u {vdd})
ven_edge en_edge 0 pwl(0 0 180u 0 180.001u {-vdd} 200u {-vdd} 200.001u 0)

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

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
* 50 ns steps give the edge charges of 10 ns steps to within 0.002 fC
tran 50n 220u
* Each edge's charge is the current's excess over the level it settles to, summed over the
* 18 us after the edge, with that level taken as the mean of the last 4 us. Both are preset
* to 1 A and 1 C so that a measurement that fails gives a figure far over the limit.
let ipd = i(vam)
set worst_edge = 0
foreach edge 20u 40u 60u 80u 100u 120u 140u 160u 180u 200u
  let t_end = $edge + 18u
  let t_tail = $edge + 14u
  let i_after = 1
  let q_edge = 1
  meas tran i_after avg ipd from=$&t_tail to=$&t_end
  meas tran q_edge integ ipd from=$edge to=$&t_end
  let q_fc = abs(q_edge - i_after*18u)*1e15
  let larger = max(q_fc, $worst_edge)
  set worst_edge = "$&larger"
end
let code_edge_fc = $worst_edge
echo "code_edge_fc = $&code_edge_fc"
.endc
.end
