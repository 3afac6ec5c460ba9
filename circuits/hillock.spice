.subckt hillock node fire pulse_b vbias_amp vdd vss

* STARVED FIRST STAGE
* Short starving devices keep the output resistance at the trip near 0.75 MOhm,
* so that amp follows the node within about 1.4 ns.
xmpin tail node vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; switch only, on over the whole swing
xmstarve amp vbias_amp tail vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA from the array mirror
xmnin amp node vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; trip near 0.5 V at 5 uA and above 0.47 V at ff 70 C, so the reset switch stays off
xmpullup amp pulse_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; returns amp to vdd early in the pulse

* SECOND STAGE
* The sense stage is cascoded so that its gain puts no Miller capacitance on amp.
xmsense cascode amp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.5 fF of gate on amp
xmcascode sense vss cascode vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; gate at vss holds cascode near 0.6 V
xmload sense vdd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 1 uA load sets the threshold
xmbufp firebar sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives only the output stage
xmbufn firebar sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoutp fire firebar vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 9 fF of feedback and one-shot load in about 50 ps
xmoutn fire firebar vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FEEDBACK
xcfb node fire cap_cmim w=2u l=2u ; 6 fF, kicks the node by about 36 mV

* WIRING ESTIMATES
cwtail tail vss 0.2f
cwamp amp vss 0.3f
cwcascode cascode vss 0.2f
cwsense sense vss 0.3f
cwfirebar firebar vss 0.3f
.ends hillock
