.subckt integrator VDD VSS INT VREST VLEAK RST

xcap INT VSS cap_cmim w=3.8u l=3.8u $ with the trip gate, junctions and differentiator drains near 31 fF

* leak to the rest level
* The well sits at VDD on purpose. The back bias keeps the channel floor far below the leak at fast_hot, so VLEAK stays a positive gate drive at every corner.
xleak VREST VLEAK INT VDD sg13_lv_pmos w=0.15u l=28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ seven times the generator unit length, so the generator runs well above its own junction current

* reset
* Two short devices in series, so the floor from INT to VREST at fast_hot is a small part of the leak.
xreset_top INT RST reset_mid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ shortest length has the lowest floor
xreset_bottom reset_mid RST VREST VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit

.ends integrator
