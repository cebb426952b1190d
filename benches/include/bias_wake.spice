.subckt bias_wake VDDB VSS VSET params: iset=15p

* settle reference, four copies of the sense unit in parallel
iset VDDB VSET {4*iset}
xset1 VSS VSS VSET VSET sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset2 VSS VSS VSET VSET sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset3 VSS VSS VSET VSET sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset4 VSS VSS VSET VSET sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
cset VSET VSS 1p
.ends bias_wake
