* area terms of the kit's dantenna, without its breakdown fit, which leaks tens of pA at 0.3 V
.model dphoto d (tnom=27 is=2.315e-19 n=1.009 cjo=9.371e-16 m=0.3036 vj=0.696 fc=0.5 xti=5.039 eg=1.11)

.subckt photodiode PD VSS
dj VSS PD dphoto area=53
.ends photodiode
