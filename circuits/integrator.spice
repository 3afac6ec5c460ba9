.subckt integrator node vreset pulse vss
xcmain node vss cap_cmim w=1.15u l=1.15u ; 2 fF, the smallest the kit draws; the drawn node's wiring makes up the rest
xmreset node pulse vreset vss sg13_lv_nmos w=4u l=0.35u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles 205 fF from the trip to within 10 mV in 0.6 ns at ss 70 C; off with its gate 0.26 V under vreset, a few pA at ff 70 C
.ends integrator
