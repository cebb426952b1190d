.subckt bias_handshake VDDB VSS VREST VLEAK VTRIP VREFR VPU params: ileak=1p itrip=16n irefr=400p ipu=100n

* leak, copy of the integrator leak with its source at VREST
xleak VLEAK VLEAK VREST VDDB sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ileak VLEAK VSS {ileak}

* trip load
xtrip VTRIP VTRIP VDDB VDDB sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
itrip VTRIP VSS {itrip}

* refractory and hold sinks
irefr VDDB VREFR {irefr}
xrefr_top VREFR VREFR refr_mid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrefr_bottom refr_mid VREFR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* line pull-ups
xpull VPU VPU VDDB VDDB sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ipu VPU VSS {ipu}

.ends bias_handshake
