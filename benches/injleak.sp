injector leakage and code currents
.include include/photodiode.spice
.include include/bias_injector.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 vtest bias_injector itest=200p

* photodiode node forced through an ammeter
vpd pdf 0 0.3
vam pdf pd 0
xpd pd 0 photodiode
xinj vdd 0 pd en t0 t1 t2 vtest injector
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0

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
.endc
.end
