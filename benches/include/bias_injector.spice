.subckt bias_injector VDDB VSS VTEST params: itest=200p
iunit VDDB VTEST {4*itest}
xd1 VTEST VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2 VTEST VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd3 VTEST VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd4 VTEST VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cf VTEST VSS 1p
.ends bias_injector
