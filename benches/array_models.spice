* Array-side models shared by the pixel benches: bias mirrors, the replica reset
* reference and the arbiter. None of them is part of the pixel.

.subckt array_bias vbias_amp vbias_oneshot vreset vbench vss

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

* REPLICA RESET REFERENCE
* A copy of the first stage with its input tied to its output sits at the trip voltage.
xmreplica_p replica_tail replica vbench vbench sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmreplica_starve replica mirror_amp replica_tail vbench sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmreplica_n replica replica vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u
ereference reference vss replica vss 1
vswing reference reset_source 0.3
rline_reset reset_source vreset 200
cdecouple_reset vreset vss 1p
.ends array_bias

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
