.subckt handshake pulse ack req vdd vss

* NOR LATCH
* Skewed for power-up: state_b has the strong pull-up and the driver's wide PMOS gate, which
* couples it to the rising supply, so the latch wakes cleared.
xmpclearack state_pull ack vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up of state
xmpclearhold state state_b state_pull vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up of state
xmnclearack state ack vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears within 0.1 ns
xmnclearhold state state_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds state low
xmpsetpulse state_b_pull pulse vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; lifts state_b and the driver's gate in 0.1 ns
xmpsethold state_b state state_b_pull vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; lifts state_b and the driver's gate in 0.1 ns
xmnsetpulse state_b pulse vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the driver's gate down in 0.1 ns
xmnsethold state_b state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds state_b low after the pulse

* POWER-UP SKEW
xcskewb state_b vdd cap_cmim w=2.6u l=2.6u ; 10 fF, drags state_b up with a 1 us supply ramp
xcskew state vss cap_cmim w=1.8u l=1.8u ; 5 fF, holds state down meanwhile

* LINE DRIVER
xmpreq req state_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; under 0.3 ns into 100 fF at ss 1.14 V 70 C
xmnreq req state_b vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2:1 for balanced edges

* WIRING ESTIMATES
cwstate state vss 0.5f ; local
cwstateb state_b vss 1f ; local, and the wide driver's gate lead
cwstatepull state_pull vss 0.2f ; inside the stack
cwstatebpull state_b_pull vss 0.2f ; inside the stack
.ends handshake
