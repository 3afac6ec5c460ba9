.subckt trim_bank node trim0 trim1 trim2 trim3 vreset vss

* UNIT CAPACITORS
* Each unit is its own instance so that every unit draws its own mismatch.
xc0a node bottom0 cap_cmim w=2.25u l=2.25u ; 7.6 fF unit, 3.6% of the drawn node at code 8
xc1a node bottom1 cap_cmim w=2.25u l=2.25u
xc1b node bottom1 cap_cmim w=2.25u l=2.25u
xc2a node bottom2 cap_cmim w=2.25u l=2.25u
xc2b node bottom2 cap_cmim w=2.25u l=2.25u
xc2c node bottom2 cap_cmim w=2.25u l=2.25u
xc2d node bottom2 cap_cmim w=2.25u l=2.25u
xc3a node bottom3 cap_cmim w=2.25u l=2.25u
xc3b node bottom3 cap_cmim w=2.25u l=2.25u
xc3c node bottom3 cap_cmim w=2.25u l=2.25u
xc3d node bottom3 cap_cmim w=2.25u l=2.25u
xc3e node bottom3 cap_cmim w=2.25u l=2.25u
xc3f node bottom3 cap_cmim w=2.25u l=2.25u
xc3g node bottom3 cap_cmim w=2.25u l=2.25u
xc3h node bottom3 cap_cmim w=2.25u l=2.25u

* SWITCHES
* Sources sit at vreset, not vss: an off switch then has its gate 0.26 V below its
* source and leaks too little to pull a floating bottom plate along, even at ff 70 C.
* Widths scale with the group, so the off-state junction load stays binary too.
xms0 bottom0 trim0 vreset vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; under 40 ps with its unit
xms1 bottom1 trim1 vreset vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms2 bottom2 trim2 vreset vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xms3 bottom3 trim3 vreset vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends trim_bank
