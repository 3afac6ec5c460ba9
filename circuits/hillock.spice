.subckt hillock node fire pulse pulse_b vbias_amp vdd vss

* STARVED FIRST STAGE
* The input PMOS of an inverter would sit on at every level of the node's swing
* and only eat the headroom of the starving device, so the stage is the input NMOS
* against the array's current. The starving device has its source on vdd like the
* array's diode, and the stage carries that current at its trip at every corner.
xmstarve amp vbias_amp vdd vdd sg13_lv_pmos w=0.22u l=0.13u as=0.075p ad=0.075p ps=1.12u pd=1.12u ; 2.2 uA from the array's 0.5/0.13 diode at 5 uA; short for a low output resistance
xmnin amp node vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; strong inversion holds the trip near 0.45 V at ff 70 C, where the off reset switch leaks 84 pA
xmpullup amp pulse_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; returns amp to vdd early in the pulse

* SECOND STAGE
* The sense stage is cascoded so that its gain puts no Miller capacitance on amp.
xmsense cascode amp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.5 fF of gate on amp
xmcascode sense vss cascode vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; gate at vss holds cascode near 0.6 V
xmload sense vdd vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak load, each step stronger costs 0.05 uW at 100 nA
xmsensereset sense pulse vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; drops fire early in the pulse, so the feedback's down kick lands while the reset is on
xmbufp firebar sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives only the output stage
xmbufn firebar sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoutp fire firebar vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 9 fF of feedback and one-shot load in about 50 ps
xmoutn fire firebar vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FEEDBACK
xcfb node fire cap_cmim w=2u l=2u ; 6 fF, kicks the node by about 36 mV
.ends hillock
