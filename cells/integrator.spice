.subckt integrator VDD VSS INT VREST VLEAK RST

xcap INT VSS cap_cmim w=4.2u l=4.2u $ 27 fF, with the trip gate, junctions and differentiator drains near 31 fF

* leak to the rest level
* The well sits at VDD on purpose. The back bias keeps the floor current far below the leak at fast_hot, so VLEAK stays a positive gate drive at every corner.
xleak VREST VLEAK INT VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long for a picoampere leak with 0.1 V or more of drive

* reset
xreset INT RST VREST VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ shortest length has the lowest floor, under 0.5 pA off at fast_hot

.ends integrator
