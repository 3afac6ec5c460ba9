.subckt integrator node vreset pulse vss
xcmain node vss cap_cmim w=1.5u l=1.5u ; 3.4 fF, trims the node to 200 fF at code 8
xmreset node pulse vreset vss sg13_lv_nmos w=2.5u l=0.35u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 0.2 ns on 210 fF, about 5 fC of channel charge
cwpulse pulse vss 1f
.ends integrator
