.subckt hillock node fire pulse pulse_b vbias_amp vsource vdd vss

* STARVED FIRST STAGE
* The input NMOS works against the array's current. Its source sits on vsource,
* which the array servoes so that the stage trips at a fixed node level, so the
* input can be wide for gm and matching.
xmstarve amp vbias_amp vdd vdd sg13_lv_pmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u ; 2.8 uA from the array's 0.5/0.13 diode at 5 uA, same length so the copy holds at every corner
xmnin amp node vsource vss sg13_lv_nmos w=1.5u l=0.35u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weakly inverted for a steep current tail under the trip; 0.5 um2 of gate for matching, less would cost the trim
xmpullup amp pulse_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; returns amp to vdd early in the pulse

* SENSE STAGE
xmsense sense amp vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; wide, so amp trips high and the stage conducts over less of the ramp
xmload sense vdd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; flows only while amp is low; a weaker load slows the trip at every input
xmsensereset sense pulse vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drops fire early in the pulse, so the feedback's down kick lands while the reset is on

* BUFFERS
xmbufp firebar sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; threshold under half the supply; its Miller part is most of the 15 fF on sense at the trip
xmbufn firebar sense vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoutp fire firebar vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 6 fF of feedback and the one-shot's stacks
xmoutn fire firebar vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FEEDBACK
xcfb node fire cap_cmim w=2u l=2u ; 6 fF, kicks the node by about 34 mV
.ends hillock
