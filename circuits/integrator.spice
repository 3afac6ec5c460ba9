.subckt integrator node vreset pulse vss
xcmain node vss cap_cmim w=1.15u l=1.15u ; 2 fF, the smallest the kit draws; the drawn node's 19 fF of wiring makes up the rest
xmreset node pulse vreset vss sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; settles the node within the 1 ns pulse at ss 70 C, leaks under 100 pA off at ff 70 C, about 4 fC of channel charge
.ends integrator
