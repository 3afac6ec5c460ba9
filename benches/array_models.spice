* Array-side models shared by the pixel benches: bias mirrors, the replica reset
* reference and the arbiter. None of them is part of the pixel.

* Node level at which the array holds the amplifier's trip, and the node's swing
* from the reset level up to it.
.param trip_level=0.55 swing=0.29

.subckt array_bias vbias_amp vbias_oneshot vreset vsource vbench vss

xmirrors vbias_amp vbias_oneshot mirror_amp vbench vss array_mirrors

* TRIP AND RESET LEVELS
* The array holds the amplifier's trip at a fixed node level by servoing the first
* stage's source line, and resets the node 0.29 V under that level. Both levels come
* from a temperature-stable reference. Three loops on sixteen-fold copies (m=16 draws
* a quarter of one copy's threshold mismatch) find the source level: a self-biased
* copy of the first buffer gives its threshold, the second loop holds a copy of the
* sense stage at that threshold and so finds the level of amp there, and the third
* holds a copy of the first stage's output at that level with its input at the trip
* level. Each loop sees one stage's gain of about 10.
xthreshold threshold vbench vss replica_buffer
xsensecopy sense_gate sense_reference vbench vss replica_sense
gsense vss amp_reference sense_reference threshold 80u
csense amp_reference vss 10p
xstagecopy trip stage_output mirror_amp source_stage vbench vss replica_stage
gsource source_servo vss stage_output amp_reference 60u
csource source_servo vss 10p

* A 100 Mohm hold across each integrator gives the open loops a DC path, so the
* operating point converges by gmin stepping at every corner without a nodeset. The
* clamps keep the copies' terminals in range, where a loop that starts far off finds
* a false solution through the gate's tunnelling current.
rhold_sense amp_reference threshold 100meg
rhold_source source_servo vss 100meg
bsense_gate sense_gate vss v=min(max(v(amp_reference, vss), 0), v(vbench, vss))
bsource source_line vss v=min(max(v(source_servo, vss), 0), 0.6)

* The copy's line carries sixteen stage currents, so it gets a sixteenth of the pixel's.
rline_copy source_line source_stage 12.5
rline_source source_line vsource 200
cdecouple_source vsource vss 1p
* The reference comes up with the supply, as the mirrors' currents do.
btrip trip vss v={trip_level}*min(max(v(vbench, vss)/{0.9*vdd}, 0), 1)
vswing trip reset_source {swing}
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
.subckt replica_stage node amp vbias_amp vsource vdd vss
xmstarve amp vbias_amp vdd vdd sg13_lv_pmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u m=16
xmnin amp node vsource vss sg13_lv_nmos w=1.5u l=0.35u as=0.51p ad=0.51p ps=3.68u pd=3.68u m=16
.ends replica_stage

.subckt replica_sense amp sense vdd vss
xmsense sense amp vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u m=16
xmload sense vdd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
.ends replica_sense

* The first buffer with its input tied to its output sits at its switching threshold.
.subckt replica_buffer sense vdd vss
xmbufp firebar sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16
xmbufn firebar sense vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
rtie firebar sense 1
.ends replica_buffer
