.subckt differentiator VDD VSS VDDS FB AMP VAB VLIMP VLIMN EN EN_N RUN RUN_N INT_ON INT_OFF

* coupling capacitor
xc FB VSS cap_cmim w=15.2u l=15.2u $ 350 fF, with the photoreceptor's 150 fF sixteen times the integrator

* on follower and mirror
xmon1 ON1 AMP FB VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon2 ON2 AMP ON1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon3 ON3 AMP ON2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon4 ON4 AMP ON3 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon5 ON5 AMP ON4 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon6 ON6 AMP ON5 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon7 ON7 AMP ON6 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon8 ON8 AMP ON7 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon9 ON9 AMP ON8 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon10 ON10 AMP ON9 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon11 ON11 AMP ON10 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon12 ON12 AMP ON11 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon13 ON13 AMP ON12 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
xmon14 DON AMP ON13 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the follower
* The limiter and its bypass hang from VDD, not VDDS. In power-down VDDS collapses under
* light, and DON must stay high or mon conducts backwards out of fb.
xlimp NTOP VLIMP VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the limit generator
xbypass NTOP RUN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, small leak beside the limit
xdiode DON DON NTOP VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, so the copy's floor at zero drive stays far under the leak
xcopy NCOPY DON NTOP VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to the diode, same area as before for matching
xswon INT_ON RUN_N NCOPY VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pfet, an nfet gate at vdd tunnels tens of pA into int

* level shift
xfol VDDS AMP SHIFT VSS sg13_lv_nmos w=2.1u l=0.5u ng=14 as=0.408p ad=0.357p ps=7.84u pd=6.86u $ mon's unit, 14 in parallel
xshift GOFF GOFF SHIFT VDD sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.408p ad=0.357p ps=7.84u pd=6.86u $ moff's unit, 14 in parallel
xsink GOFF VAB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the vab generator
xgoffup GOFF EN VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, small leak beside the shift current

* off follower
xmoff1 OFF1 GOFF FB VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff2 OFF2 GOFF OFF1 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff3 OFF3 GOFF OFF2 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff4 OFF4 GOFF OFF3 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff5 OFF5 GOFF OFF4 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff6 OFF6 GOFF OFF5 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff7 OFF7 GOFF OFF6 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff8 OFF8 GOFF OFF7 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff9 OFF9 GOFF OFF8 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff10 OFF10 GOFF OFF9 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff11 OFF11 GOFF OFF10 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff12 OFF12 GOFF OFF11 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff13 OFF13 GOFF OFF12 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xmoff14 DOFF GOFF OFF13 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 14 in parallel in the shift diode
xswoff NOFF RUN_N DOFF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide and short, its source sits only a few tenths above ground
xlimn NOFF VLIMN INT_OFF VSS sg13_lv_nmos w=0.9u l=4u ng=3 as=0.204p ad=0.204p ps=2.56u pd=2.56u $ three generator units, so the limit is met with int 35 mV above vrest
xsteer VSS RUN DOFF VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pfet, an nfet at vgs 0 would leak into doff

cwire_don DON VSS 1f $ wire estimate
cwire_ntop NTOP VSS 1f $ wire estimate
cwire_shift SHIFT VSS 1f $ wire estimate
cwire_goff GOFF VSS 1f $ wire estimate
cwire_doff DOFF VSS 1f $ wire estimate
.ends differentiator
