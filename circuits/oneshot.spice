.subckt oneshot fire pulse pulse_b vbias_oneshot vdd vss

* C-ELEMENT
* The pulse starts on fire and ready, and ends on fire low once width_pending has fallen.
* The keepers feed through the fire devices: with fire low nothing holds state_b low, so the
* C-element wakes idle on a supply ramp.
xmnfire stack_n fire vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; fire sees about 1.7 fF in all
xmnready state_b ready stack_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the pulse within 0.1 ns of fire
xmpfire stack_p fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fire sees about 1.7 fF in all
xmpdone state_b width_pending stack_p vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; the ending edge is the timed one
xmpkeep state_b state stack_p vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, either stack overrides it
xmnkeep state_b state stack_n vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, either stack overrides it
xcskew state_b vdd cap_cmim w=1.15u l=1.15u ; 2 fF, lifts state_b with the supply; the smallest MIM the kit draws

* OUTPUT BUFFERS
xmpstate state state_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; light load on the stacks
xmnstate state state_b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light load on the stacks
xmppulseb pulse_b state vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pulse stage and 3 fF
xmnpulseb pulse_b state vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the pulse stage and 3 fF
xmppulse pulse pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 ns edges into 20 fF
xmnpulse pulse pulse_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 ns edges into 20 fF

* WIDTH DELAY
* No MIM capacitor loads the ramps. On the drawn pixel the width ramp's 4 fF of wiring
* outweighs the detector's gate, so the width is set by that wiring and the starving
* current. width_pending is high from the pulse's start until the width runs out, and
* low while idle.
xmpwidth width_ramp pulse vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; recharges the ramp within 0.2 ns
xmnwidth width_ramp pulse width_tail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch only, the starved device limits
xmnwidthstarve width_tail vbias_oneshot vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 12 uA from the 3 uA diode: the drawn ramp carries 4 fF of wiring, and the reset still settles to a millivolt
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
