.subckt core VDD VSS PD EN EN_N RUN RUN_N VPR VAB VLIMP VLIMN VLEAK VREST RST_ON RST_OFF INT_ON INT_OFF SETTLE
xpr VDD VSS vdds PD fb amp VPR EN_N photoreceptor
xdf VDD VSS vdds fb amp VAB VLIMP VLIMN EN EN_N RUN RUN_N INT_ON INT_OFF SETTLE differentiator
xion VDD VSS INT_ON VREST VLEAK RST_ON integrator
xioff VDD VSS INT_OFF VREST VLEAK RST_OFF integrator
.ends core
