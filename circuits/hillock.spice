.subckt hillock node fire pulse_b vbias_amp vdd vss

* STARVED FIRST STAGE
xmstarve tail vbias_amp vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 3 uA from the array mirror, narrow to keep the tail light
xmpin amp node tail vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on over the whole swing, small to keep amp light
xmnin amp node vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; trip near 0.5 V at 3 uA, so vreset stays above 0.2 V
xmpullup amp pulse_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 40 uA returns amp to vdd early in the pulse

* SECOND STAGE
* A minimum inverter keeps amp near 1.5 fF, and two more stages drive the feedback capacitor.
xmsensep sense amp vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum load on amp
xmsensen sense amp vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long to lift the threshold toward vdd
xmbufp firebar sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives only the output stage
xmbufn firebar sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoutp fire firebar vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 9 fF of feedback and one-shot load in about 50 ps
xmoutn fire firebar vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FEEDBACK
xcfb node fire cap_cmim w=2u l=2u ; 6 fF, kicks the node by about 36 mV

* WIRING ESTIMATES
cwtail tail vss 0.2f
cwamp amp vss 0.3f
cwsense sense vss 0.3f
cwfirebar firebar vss 0.3f
.ends hillock
