* Array-side models shared by the pixel benches: bias mirrors, the replica reset
* reference and the arbiter. None of them is part of the pixel.

.subckt array_bias vbias_amp vbias_oneshot vreset vbench vss

xmirrors vbias_amp vbias_oneshot mirror_amp vbench vss array_mirrors

* REPLICA RESET REFERENCE
* The array finds the amplifier's static trip with two servo loops on sixteen-fold
* copies (m=16 draws a quarter of one copy's threshold mismatch). The first holds
* a copy of the sense stage at half the supply, which gives the level of amp at the
* sense threshold; the second holds a copy of the first stage's output at that
* level. Each loop sees one stage's gain of about 10 and settles in about 0.2 us. A
* loop around the whole amplifier saw a gain of up to 50000 and was unstable at ss.
emid half vss vbench vss 0.5
xsensecopy amp_reference sense_reference vbench vss replica_sense
gsense vss amp_reference sense_reference half 80u
csense amp_reference vss 10p
xstagecopy replica stage_output mirror_amp vbench vss replica_stage
gtrip replica vss amp_reference stage_output 60u
ctrip replica vss 10p

* A 100 Mohm hold across each integrator gives the open loops a DC path, so the
* operating point converges by gmin stepping at every corner without a nodeset.
* The loops keep a DC gain above 6000, which moves the trip by a few microvolts.
rhold_sense amp_reference half 100meg
rhold_trip replica half 100meg
ereference reference vss replica vss 1
vswing reference reset_source 0.3
rline_reset reset_source vreset 200
cdecouple_reset vreset vss 1p
.ends array_bias

.subckt array_mirrors vbias_amp vbias_oneshot mirror_amp vbench vss

* REFERENCE CURRENTS
* Temperature-independent, and scaled with the bench supply while it ramps, as a
* bandgap reference would be; an ideal current into an unpowered diode drives its
* node far below ground and stops the simulator. Full current is reached at 90% of
* the supply, so that the clamp's corner never lies at the settled supply.

* AMPLIFIER BIAS
bamp mirror_amp vss i=5u*min(max(v(vbench, vss)/{0.9*vdd}, 0), 1)
xmmirror_amp mirror_amp mirror_amp vbench vbench sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rline_amp mirror_amp vbias_amp 10k
cdecouple_amp vbias_amp vbench 1p

* ONE-SHOT BIAS
boneshot vbench mirror_oneshot i=3u*min(max(v(vbench, vss)/{0.9*vdd}, 0), 1)
xmmirror_oneshot mirror_oneshot mirror_oneshot vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rline_oneshot mirror_oneshot vbias_oneshot 10k
cdecouple_oneshot vbias_oneshot vss 1p
.ends array_mirrors

* ARBITER
* Answers each req edge after 5 ns with 100 ps edges behind 1 kohm.
.subckt arbiter req ack vss
areq_in [req] [req_digital] arbiter_in
aanswer req_digital ack_digital arbiter_delay
aack_out [ack_digital] [ack_drive] arbiter_out
rack ack_drive ack 1k
cack ack vss 2f
.model arbiter_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model arbiter_delay d_buffer(rise_delay=5n fall_delay=5n input_load=1e-15)
.model arbiter_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends arbiter

* REPLICA COPIES
* Devices of circuits/hillock.spice, sixteen-fold; tests/test_replica.py holds
* them equal.
.subckt replica_stage node amp vbias_amp vdd vss
xmstarve amp vbias_amp vdd vdd sg13_lv_pmos w=0.22u l=0.13u as=0.075p ad=0.075p ps=1.12u pd=1.12u m=16
xmnin amp node vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
.ends replica_stage

.subckt replica_sense amp sense vdd vss
xmsense cascode amp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
xmcascode sense vss cascode vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
xmload sense vdd vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
.ends replica_sense
