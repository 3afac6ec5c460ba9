.subckt handshake pulse ack req vdd vss

* NOR LATCH
* req follows state, so ack overrides a pulse that overlaps it.
xmpclearack state_pull ack vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; sets state within 0.15 ns
xmpclearhold state state_b state_pull vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; sets state within 0.15 ns
xmnclearack state ack vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears within 0.1 ns
xmnclearhold state state_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds state low
xmpsetpulse state_b_pull pulse vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong, state_b leans high
xmpsethold state_b state state_b_pull vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong, state_b leans high
xmnsetpulse state_b pulse vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pulls state_b down within 0.1 ns
xmnsethold state_b state vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds state_b low after the pulse

* POWER-UP SKEW
* The capacitors make the latch follow a supply ramp as state_b high and state low.
xcskewb state_b vdd cap_cmim w=2.6u l=2.6u ; 10 fF, drags state_b up with the supply
xcskew state vss cap_cmim w=1.4u l=1.4u ; 3 fF, holds state down meanwhile

* LINE DRIVER
xmpreqb req_b state vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light on state, fanout of five into the driver
xmnreqb req_b state vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light on state, fanout of five into the driver
xmpreq req req_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; under 0.3 ns into 100 fF at ss 1.14 V 70 C
xmnreq req req_b vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2:1 for balanced edges
.ends handshake
