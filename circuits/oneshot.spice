.subckt oneshot fire pulse pulse_b vbias_oneshot vdd vss

* C-ELEMENT
* The pulse starts on fire and ready, and ends on fire low once width_pending has fallen.
* The keepers feed through the fire devices: with fire low nothing holds state_b low, so the
* C-element wakes idle on a supply ramp.
xmnfire stack_n fire vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; with ready, pulls the pulse driver's gate down within 0.1 ns at ss
xmnready state_b ready stack_n vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpfire stack_p fire vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.28u pd=4.28u ; the ending edge lengthens the reset, so the series pair is wide
xmpdone state_b width_pending stack_p vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.28u pd=4.28u
xmpkeep state_b pulse stack_p vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, either stack overrides it
xmnkeep state_b pulse stack_n vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, either stack overrides it
xcskew state_b vdd cap_cmim w=1.15u l=1.15u ; 2 fF, lifts state_b with the supply; the smallest MIM the kit draws

* PULSE DRIVERS
* One stage from state_b to the reset switch keeps the start of the reset short.
xmppulse pulse state_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 35 fF of reset gate, sense reset and wiring in 0.1 ns
xmnpulse pulse state_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the falling edge ends the dead time
xmppulseb pulse_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pull-up, refractory and pending gates
xmnpulseb pulse_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIDTH DELAY
* width_pending is high from the pulse's start until the width runs out, and low while
* idle. A shorter pulse leaves the node short of vreset by a residue that grows with
* the switch's resistance, and so with temperature, which the charge drift cannot take.
xmpwidth width_ramp pulse vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; recharges the ramp within 0.2 ns
xmnwidth width_ramp pulse width_tail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch only, the starved device limits
xmnwidthstarve width_tail vbias_oneshot vss vss sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 7.2 uA from the 3 uA diode
xcwidth width_ramp vss cap_cmim w=1.15u l=1.15u ; with the drawn ramp's 4.5 fF and 7.2 uA, about six reset time constants at ss 70 C, code 15
xmpwidthdone width_done width_ramp vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; light gate on the ramp
xmnwidthdone width_done width_ramp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the PMOS, trips near 0.45 V
xmppendingpulse pending_pull pulse_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, rises long before the width runs out
xmppendingdone width_pending width_done pending_pull vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, rises long before the width runs out
xmnpendingpulse width_pending pulse_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the pull-up stack on while idle
xmnpendingdone width_pending width_done vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drops width_pending within 0.05 ns

* REFRACTORY DELAY
xmprefractory refractory_ramp pulse_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; recharges the ramp within 0.2 ns
xmnrefractory refractory_ramp pulse_b refractory_tail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch only, the starved device limits
xmnrefractorystarve refractory_tail vbias_oneshot vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as the array diode, copies 3 uA
xmpreadyout ready refractory_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.33u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; length sets 1.5 ns at 3 uA
xmnreadyout ready refractory_ramp vss vss sg13_lv_nmos w=0.6u l=0.33u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the PMOS, trips near 0.45 V
.ends oneshot
