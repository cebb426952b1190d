.subckt bias_loop VDDB VSS VREST VAB VLIMP VLIMN params: iab=80p ilim=30p

* The unit ratio of 196 in the level shift turns 80 pA into about 0.4 pA of standing current
* in mon and moff. The 30 pA limit gave 60 degrees of phase margin at 1 nA and 10 nA with 200 pA
* here; at 80 pA the OFF side has about 52 degrees.

* level-shift sink
iab VDDB VAB {iab}
xab VAB VAB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* on limit
ilimp VLIMP VSS {ilim}
xlimp VLIMP VLIMP VDDB VDDB sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* off limit, source on vrest like the pixel limiter
ilimn VDDB VLIMN {ilim}
xlimn VLIMN VLIMN VREST VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bias_loop
