.subckt photoreceptor VDD VSS VDDS PD FB AMP VPR EN_N

* switched supply
xheader VDDS EN_N VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, a few mV drop at 50 nA and little leak when off

* log front end
xmfb1 VDDS FB fb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ short units keep the halo threshold, so fb sits high enough for the off branch at low light
xmfb2 fb1 FB fb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xmfb3 fb2 FB fb3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xmfb4 fb3 FB PD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit, little gate area to tunnel out of fb

* feedforward onto pd
xcx1 FB PD cap_cmim w=3.8u l=3.8u $ seven units of the integrator's capacitor, 156 fF, about kappa times pd's load over one minus kappa, cancels the pd pole
xcx2 FB PD cap_cmim w=3.8u l=3.8u
xcx3 FB PD cap_cmim w=3.8u l=3.8u
xcx4 FB PD cap_cmim w=3.8u l=3.8u
xcx5 FB PD cap_cmim w=3.8u l=3.8u
xcx6 FB PD cap_cmim w=3.8u l=3.8u
xcx7 FB PD cap_cmim w=3.8u l=3.8u

* amplifier
xmn AMP PD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copied by the vpr replica
xmp AMP VPR VDDS VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copied by the vpr replica

* power-down clamp
xclamp AMP EN_N VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, leak small beside the amplifier current
.ends photoreceptor
