.subckt bias_handshake VDDB VSS VREST VLEAK VTRIP VREFR VPU params: ileak=11.2p itrip=8n irefr=400p ipu=100n

* Each bias line carries 1 pF, as an array's lines would. Without it the picoampere VLEAK node stops the transient with a timestep too small.

* leak, four units with their sources at VREST
* Each unit is a seventh of the pixel leak device's length and carries about 2.8 pA, well above the 0.3 pA
* that its drain junction adds at fast_hot. A unit as long as the pixel device would run near its own junction current there.
xleak1 VLEAK VLEAK VREST VDDB sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2 VLEAK VLEAK VREST VDDB sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3 VLEAK VLEAK VREST VDDB sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4 VLEAK VLEAK VREST VDDB sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ileak VLEAK VSS {ileak}
cleak VLEAK VSS 1p

* trip load
xtrip VTRIP VTRIP VDDB VDDB sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
itrip VTRIP VSS {itrip}
ctrip VTRIP VSS 1p

* refractory and hold sinks
irefr VDDB VREFR {irefr}
xrefr1 VREFR VREFR refr_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefr2 refr_1 VREFR refr_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefr3 refr_2 VREFR refr_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefr4 refr_3 VREFR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
crefr VREFR VSS 1p

* line pull-ups
xpull VPU VPU VDDB VDDB sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ipu VPU VSS {ipu}
cpull VPU VSS 1p

.ends bias_handshake
