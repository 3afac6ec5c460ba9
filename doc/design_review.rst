Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
saw only the requirements and the plan. They worked concrete cases by hand, with
no simulation, and reported faults R1 to R9. A second reading of the plan added
cases C1 and C2. The first cut was then read as built, with its netlists, the
spiking runs at tt and ss_cold and a whole CI run, which gave R10 to R12. The
redesign of the first stage and the reset pulse that followed was read by one
more reviewer who had no part in it and saw only the specification and the
design, and who worked its cases with hand calculation and small ngspice runs
(cases D1 to D8). Its fixes were read in turn by one more such reviewer (cases
E1 to E4). The drawn pixel was then read as built, with its extracted spiking runs
at tt and ss_cold read spike by spike and a whole CI run (R13 to R16). The new
timing chain that answers R13 was read before it was drawn by one more reviewer
who had no part in it and saw only the specification and the design; it ran the
schematic at five corners (spiking, events, startup, leakage, spread, handshakes
with mismatch and DC sweeps of the trip) and did not run the extraction, the
sign-off tool or the trim, drift, cosim and model benches (cases F1 to F6). The
chain on the servoed source line was then read as built by one more reviewer who
had no part in it, with operating points, DC sweeps and AC impedances of the
schematic hillock and short transients of the pixel at ss_cold, and the trip
reference's lag in a CI run's own waveforms (R17 to R20). The reference and the
comments were mended, and the candidates of R18 and two other current feedbacks
were tried. One more reviewer who had no part in them read those attempts and the
bound that the design notes drew from them, with the same schematic runs and
transients of its own, and found the bound's reasoning wrong and a fourth
candidate (cases G1 to G5). A further reviewer read that candidate, a local
capacitive loop in the amplifier, before it was drawn, on the schematic at five
corners (cases H1 to H8). None met
the dead time with rows 2, 5 and 6 (design notes), so the chain was not changed
and not drawn again. A later reading of the power row at the trimmed code gave
P1, and of the model rate at every trim code P2. The plan was changed as each fix says; no
limit was eased.

The last column names what covers each case. Bench names are those of
``signoff/keenspike.toml``; "at five corners" means every corner of the
specification, which ``signoff run`` applies to a row unless the row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Keeping a bit when the count exceeds the target ends on the largest code
       below 60 fC. A sample with 60.3 fC at code 8 ends at 57.9 fC, under the
       58.2 fC limit.
     - serious
     - A fifth window chooses between k and k+1 by their counts, in the RTL and
       in the Python search alike (as amended by C2).
     - ``tests/test_search.py`` (worked example, a tenth, half and nine tenths
       of a step from both sides, both ends of the range, a tie); the trim bench
       at tt, ss_cold and ff_hot; the cosim bench.
   * - R2
     - With a fixed reset level the trip's process spread lands on the trim:
       at ff with cap bcs code 15 gives only 57.7 fC.
     - serious
     - vreset is the array's replica of the first stage less 0.30 V, so the
       swing carries only the pixel's mismatch against the replica.
     - Replica in ``benches/array_models.spice``; the trim bench at ff_hot.
       The table of charge at codes 0 and 15 at ss_cold and ff_hot is not
       built yet.
   * - R3
     - A 1.5 ns pulse ends before the starved first stage returns, so the
       downward kick lands after the reset and leaves the node 26 mV low for
       0.55 us at 10 nA.
     - serious
     - The pulse pulls the first stage up through a PMOS, and the one-shot
       never ends the pulse while fire is high.
     - spiking bench at five corners, figure ``fire_to_pulse_end_ns`` (1.12 ns
       at tt); ``benches/oneshot_block.sp`` figure ``pulse_hold_ns``.
   * - R4
     - A first stage starved at 1.6 uA on 5 fF lags 6.5 ns at 1 uA, and the
       rate ratio falls to 0.86.
     - serious
     - The plan's fix: 3 uA, a light first-stage output and a second-stage
       threshold near vdd - 0.15 V. As built: 5 uA with short starving
       devices, and a cascoded sense stage that keeps amp near 2 fF. A
       threshold near vdd - 0.15 V is out of reach of sg13_lv PMOS devices
       (see the design notes).
     - spiking bench at five corners: ``rate_ratio`` (0.947 at tt), the lost
       time and the overshoot at 10 nA, 200 nA and 1 uA; the dead-time row,
       met at tt and open at the slow corners.
   * - R5
     - A reset NMOS 1 um long cannot be both fast and low in charge: 38 to
       46 fC of channel charge and 3.3 to 5.3% drift of the injection.
     - serious
     - L = 0.35 um, W = 2.5 um; every gate-charge term in the drift budget.
     - spiking bench figure ``reset_step_mv`` (-17 mV at tt); the drift bench.
       The integrator bench at 0 and 70 C is not built yet.
   * - R6
     - With 1 uA flowing during a 1 us supply ramp the node passes the trip at
       0.16 V supply, the one-shot never sees an edge, and the pixel locks up.
       A request latch that powers up set completes a handshake with no spike.
     - serious
     - The one-shot fires again while fire is high after the refractory time;
       the latch settles cleared; decks start from explicit states; start-up
       counts only an event that answers a node reset.
     - startup bench at 100 nA and 1 uA, node and latch from either rail, at
       five corners; ``tests/test_measure.py`` case of a latch started set.
   * - R7
     - The model fires below its leakage and counts the lost time twice.
     - serious
     - Leakage with its sign, smooth clamp at zero, charge and lost time fitted
       together from 200 nA and 1 uA.
     - Not built yet: the model and its cases are open items.
   * - R8
     - The events bench could print power at 1 uA, where the request line alone
       takes 2.3 uW.
     - minor
     - ``power_uw`` and ``charge_fc`` come from the 100 nA run only.
     - ``signoff sim signoff/keenspike.toml events --corner tt`` prints one of
       each.
   * - R9
     - The 4 ns lost-time budget sat on the rate-linearity limit at ff.
     - minor
     - Replica reset (R2) and lost time held under 3 ns.
     - spiking bench figures ``lost_time_ns`` beside ``rate_ratio`` at ff_cold
       and ff_hot. The lost time is 3.4 ns at tt, above the 3 ns target.
   * - C1
     - The trip voltage was read where the first-stage output crosses vdd/2 in
       the 10 nA run, after the feedback kick, so the dead time started late by
       up to the lag.
     - serious
     - The trip comes from a copy of the hillock whose node a source ramps
       slowly; the source holds the node, so no kick reaches it. The trip is
       where fire crosses vdd/2, the first stage then being at the second
       stage's threshold. The same trip is used at 10 nA and 1 uA.
     - spiking bench figure ``trip_v``.
   * - C2
     - After four windows both k and k+1 have already been measured, so a
       fifth window at "the neighbour not measured" measures the wrong code or
       none. Codes giving 55.3, 57.7 and 60.1 fC end on 10 at -3.8% while 11
       is at +0.2%.
     - serious
     - The fifth window counts at whichever of k and k+1 the fourth window did
       not measure, and the nearer count wins (the lower code on a tie); only
       the fourth count is stored.
     - ``tests/test_search.py`` worked example; ``benches/cosim_smoke.sp``
       (ends on the upper code only through the fifth window); the cosim bench.
   * - R10
     - The first stage's starving PMOS sat below the input PMOS, so its source
       was not on vdd like the array's diode. At the trip the stage carried
       2.33 uA at tt and 0.81 uA at ss_cold against 5 uA, and lagged 3.8 ns at
       ss_cold.
     - serious
     - The input PMOS, always on over the node's swing, was removed. The
       stage is a 0.15/1 um input NMOS against a 0.22/0.13 um PMOS source on
       vdd, a scaled copy of the array's diode (2.2 uA). The reference copies
       the stage.
     - ``hillock_block`` bench, row ``first_stage_current`` (1.76 to 2.64 uA)
       at five corners, 1.78 to 2.37 uA in the CI run; crossed corners in the
       design notes.
   * - R11
     - The dead time ended at the node's entry into the 10 mV band while the
       switch was still on: 2.77 ns printed at tt against 3.43 ns lost.
     - serious
     - The dead time runs until the switch is off and the node stays within
       10 mV of the line it then integrates along. An NMOS on the pulse resets
       the sense node, so fire falls early, and the pulse's minimum width was
       cut from 1.5 to about 0.8 ns, the reset's settling at ss 70 C.
     - spiking bench at five corners: ``dead_time_ns``, with ``lost_time_ns``
       and ``dead_less_lost_ns`` beside it (the gap of up to 0.56 ns at ss_hot
       is the switch's own time constant, see the design notes);
       ``tests/test_measure.py`` dead-time cases.
   * - R12
     - A whole CI run took 23.6 minutes on 8 cores, bound by the cosim bench
       (894 s) and the startup runs (about 265 s a corner).
     - minor
     - A table of bench times in the design notes, and shorter runs where the
       measures allow.
     - The CI run's own time, in the design notes.
   * - D1
     - Dead time over 3 ns at ss: 3.09 ns at ss_cold and 3.21 ns at ss_hot at
       1 uA on the schematic, 4.06 and 4.47 ns with 1 fF on every inner net and
       4 fF on fire, pulse and pulse_b. The amplifier's lag is two thirds of it.
     - serious
     - No fix within the power and drift rows; four recorded attempts in the
       design notes. The layout keeps amp's wiring short.
     - spiking bench at five corners; the dead-time row stays on the pending
       list.
   * - D2
     - The switch's charge injection leaves the node 12 to 22 mV below vreset,
       and at 10 nA it takes 80 to 210 ns to integrate back into a band about
       the pre-spike vreset.
     - minor
     - None needed: the dead time ends within 10 mV of the level from which the
       node integrates again, as R11 defines it, and the step is a fixed part
       of the charge that the trim absorbs.
     - ``tests/test_measure.py`` case of settling after the switch opens;
       spiking bench figure ``reset_step_mv``.
   * - D3
     - The charge drifted -4.3% from 0 to 70 C at 1.2 V (tt 58.48 to 55.95 fC
       at 100 nA). The replica sat where amp equals the node, not at the sense
       threshold, and the 0.83 ns pulse left the node 18 mV above vreset at ss
       70 C.
     - serious
     - The array's reference servoes a copy of the whole amplifier to its
       static trip, and the minimum width is about 1 ns. Own runs: at most
       0.9% at tt, 1.5% at ss and 0.6% at ff (code 8, 200 nA).
     - drift bench at tt, ss_cold and ff_hot (figure ``fit_drift_pct`` until
       the model exists); design notes, reset reference.
   * - D4
     - Over 100 samples the trip's sigma was 20.7 mV and the trip current
       spread from 1.57 to 3.41 uA, 21 samples outside 20% of 2.5 uA. Most of
       it is the 0.25/0.13 um starving device, and the single-copy replica
       added its own.
     - serious
     - The reference averages sixteen copies, which halves the charge's sigma
       (eight samples: 4.3% against 7.1%). The starving device stays short: a
       0.5/0.52 um device gives 2.8% but lengthens the lag by 0.7 ns at tt.
       The remaining spread is what the trim removes.
     - ``handshakes`` bench (ten samples, charge printed beside the count);
       the spread bench over 30 samples (stretch row).
   * - D5
     - At ff, 6 of 59 samples stayed below 58.2 fC at code 15; the ff corner
       sat 8 to 10% low and the spread was 10.5%.
     - serious
     - The exact reference removes the ff offset (the replica's error was
       -22 mV at ff 70 C) and the averaged copy halves the spread.
     - trim bench at ff_hot over ten samples (``fit_charge_fc`` until the
       model exists).
   * - D6
     - The off reset switch's leakage is exponential in vreset: 120 pA at
       vreset 0.14 V and 224 pA at 0.12 V with the node at 0.44 V, ff 70 C,
       within 1 to 2 sigma of the replica's mismatch.
     - minor
     - A 2 um reset switch in place of 2.5 um, and a reference whose threshold
       mismatch is a quarter of one copy's. The leakage bench reads 83.9 pA
       at ff_hot, with the trip at 0.445 V.
     - leakage bench at ff_hot.
   * - D7
     - At ss_cold with 1 uA during a 1 us ramp the node reaches 1.97 V while
       vdd is 0.745 V, above 1.5 V for 90 ns.
     - minor
     - None in the pixel. The bench's sensor is an ideal current source with no
       compliance, while a real sensor's bias limits the node. An array-side
       power-on reset that holds the pulse would remove the case; it is not
       built.
     - Not covered by a run; listed here.
   * - D8
     - With a 100 ns supply ramp at ss_cold the unsettled one-shot bias gave a
       17 ns pulse, ack cleared the latch, and the pulse set it again: two
       requests for one spike.
     - minor
     - None. Only a pulse longer than the arbiter's 10 ns round trip does this,
       and the specified ramp is 1 us, where the startup bench sees one request
       a spike at five corners.
     - startup bench (1 us ramp); the 100 ns ramp is not run.
   * - E1
     - The single servo loop's 100 pF started empty after the supply ramp and
       slewed at 12 mV/us: vreset took 45 us to settle at tt, the pixel did not
       fire for 24 us at 100 nA and gave 388 fC spikes at 1 uA.
     - serious
     - Two loops, each around one stage's copy, with 10 pF and 60 to 80 uS;
       vreset settles about 0.2 us after the ramp.
     - startup bench at five corners (ramp from 0 V, 100 nA and 1 uA).
   * - E2
     - The loop around the whole amplifier crossed unity at 30 to 42 MHz with
       -7.7 degrees of phase margin at ss_cold, and oscillated at 29.5 MHz.
     - serious
     - As E1: each loop sees one stage's gain of about 10. A 20 uA step into
       either loop's node settles without ringing, and vreset wobbles by under
       0.1 mV between spikes.
     - design notes, reset reference; the spiking and events benches at five
       corners run on it.
   * - E3
     - Benches with the single-loop servo stopped with "timestep too small" as
       the node reached the trip.
     - serious
     - As E1. The operating point of the open loops converges with a nodeset
       near the trip in the decks' idle state.
     - every pixel bench at five corners in the sign-off run.
   * - E4
     - m=16 scales the kit's threshold and mobility mismatch but not its width
       and length offsets, so the copies keep one copy's W and L mismatch.
     - minor
     - The comment says so; the charge's sigma with the copies is 4.3% over
       eight samples.
     - ``handshakes`` bench (charge over ten samples); spread bench.
   * - R13
     - On the extracted pixel at ss_cold and 10 nA, trip to fire took 5.0 ns,
       fire to the pulse 0.86 ns and the pulse 1.66 ns, against the plan's
       0.8, 0.3 and 1.2 ns: the regeneration, not the reset, set the dead time.
     - serious
     - A trip held at a fixed level by the array's source line, a wide input, a
       4 um switch, one gate from the C-element to the switch (design notes,
       timing chain). The row is still missed; its three segments are printed.
     - spiking bench at five corners, figures ``trip_to_fire_*``,
       ``fire_to_switch_*`` and ``switch_to_settled_*`` at 10 nA, 200 nA and
       1 uA; ``signoff/pending``.
   * - R14
     - The spiking deck took the trip from a schematic copy of the amplifier, so
       the sign-off judged rows 1 and 2 on the schematic.
     - serious
     - The trip comes from a second pixel in the deck whose node a source ramps;
       both are the extraction.
     - the sign-off's own label on dead_time, rate_linearity and
       amplifier_stability; the agreement with vreset + 0.30 V in the design
       notes.
   * - R15
     - The locked description of the dead time gave the first definition.
     - minor
     - The lock was changed; ``signoff/keenspike.limits.toml`` is its copy again.
     - the sign-off's lock check.
   * - R16
     - numpy and pytest were installed by .ci/run alone.
     - minor
     - ``make deps`` installs ``requirements.txt``; .ci/run calls it.
     - .ci/run on a clean clone with an empty HOME.
   * - F1
     - The node dipped under the trip as amp fell and crossed it again on the
       kick; the dead time began at the last crossing and left out the wait at
       the latch's fold: 0.4 to 0.8 ns printed at 10 nA, 5.3 to 6.5 ns from the
       first crossing.
     - serious
     - The dead time begins at the first crossing after the previous pulse. The
       latch was removed (attempt 3 in the design notes).
     - ``tests/test_measure.py`` (first crossing, segments); spiking bench.
   * - F2
     - With the drawn amplifier's wiring the dead time missed 3 ns at 1 uA
       (3.14 ns at ss_hot) and at 200 nA (4.37 ns), which the bench did not
       measure.
     - serious
     - The bench measures 200 nA too and the row's figure is the worst of the
       three currents. The row stays missed.
     - spiking bench at five corners; ``signoff/pending``.
   * - F3
     - The copy's node stepped down within 0.1 ns once it had fired, and the
       10 nA run stopped with "timestep too small" at ss_hot and ss_cold.
     - serious
     - The step is spread over a few of the copy's pulses, and the sweep is cut
       at its first fall.
     - spiking bench at five corners, schematic and extracted.
   * - F4
     - startup stopped with "timestep too small" at ss_hot and ff_hot on the
       schematic, and the servo drove vsource to -0.2 V during the ramp.
     - serious
     - The servo's source line is clamped at 0 V and follows a reference that
       ramps with the supply; the latch that made the switching stiff was
       removed. The startup bench completes at five corners on the schematic
       and the extraction without a step cap.
     - startup bench at five corners.
   * - F5
     - vsource carries about 0.7 uA per pixel and the trip moves 1.17 mV per mV
       on it; 256 pixels on a 475 ohm line fed from one end spread the charge
       by 16% along the column.
     - serious (array)
     - The array feeds vsource like a supply and servoes it at the pixels:
       resistance to the sense point times pixels under about 7 kohm (README,
       ports). Not modelled in the benches, which hold one pixel.
     - README; design notes, the array's source line. No bench.
   * - F6
     - The charge drifted 2.1 to 2.7% from 0 to 70 C (row 4: 3%); the 5 um
       switch stepped the node by -38 to -49 mV, and at ff the 0.28 ns pulse
       opened the switch before the node had settled.
     - minor
     - A 4 um switch, no latch (whose hysteresis moved the trip 2.8 to 3.4 mV
       over temperature) and a minimum width of about six reset time constants
       at ss 70 C; the drift bench read 1.74% at tt and 1.55% at ff_hot on the
       schematic, and 0.03 to 0.09% on the extracted pixel (whole sign-off of
       commit e58e0c3).
     - drift bench at tt, ss_cold and ff_hot; reset_level bench.
   * - R17
     - The trip copy, ramped at 5 mV/us, fired 0.026 mV (tt) to 0.044 mV
       (ss_cold) above its DC trip; at 10 nA the node climbs 0.05 mV/ns, so the
       dead time read 0.5 to 0.9 ns short.
     - serious
     - The copy climbs at 0.5 mV/us over its last 1.5 mV and again at
       0.25 mV/us; the second crossing is the reference, and the difference
       between the two, its lag, is printed in mV and in ns at 10 nA (0.003 mV
       and 0.06 ns or better). The pending figures were measured again: 6.00 ns
       at ss_cold against 5.12 ns.
     - spiking bench at five corners, figures ``trip_resolution_mv`` and
       ``trip_resolution_10na_ns``; ``tests/test_measure.py`` (ramp trips);
       ``signoff/pending``.
   * - R18
     - The bound analysis left out the first buffer's Miller load on sense
       (15.5 fF at the trip) and took the input as weakly inverted (gm/I 15.6
       at tt, 17.1 at ss_cold). Candidates: a PMOS stack gated by amp and
       firebar into the node, a smaller first buffer, a wider input.
     - serious
     - The loads were measured at the trip (design notes, loads of the timing
       chain): sense 15.3 fF, and firebar 33 fF and fire 29 fF, the slowest
       nodes at ss_cold. The candidates were run: the stack turns on only after
       firebar has fallen, slows 200 nA and 1 uA, and leaks 170 to 730 pA at ff
       70 C; a feedback gated by amp alone meets 3 ns at ss_cold but gives a rate
       ratio of 0.89 and nanoamperes into the node under the trip. The bound was
       taken again from the measured loads. The row stays open.
     - design notes (current feedback into the node, what bounds the chain);
       spiking bench segments at five corners; ``signoff/pending``.
   * - R19
     - The pulse is about six reset time constants, where five leave about 0.7%
       of drift against 3%; at short widths the bench's vreset line sets the
       tail.
     - serious
     - Not changed and not run: by the review's estimate an 8 um switch at five
       time constants saves about 0.6 ns of the third segment, but it doubles
       the injection step and adds junction capacitance to the node, and the
       charge at code 8 (64.9 fC against 66 fC) and the trim step at ff_hot
       (3.10% against 3%) have no room for either; with the first segment at
       4.25 ns it would not meet the row.
       The vreset source impedance that the benches assume (200 ohm, 1 pF a
       pixel) is stated with the ports in the README.
     - spiking bench's third segment; drift and model rows.
   * - R20
     - Comments disagreed with the models: the input's gm/I, the notes' weak
       inversion, the first buffer's reason, trim_bank's 0.29 V.
     - minor
     - The comments and notes give the operating points (gm/I 16 to 17, current
       falling by e every 55 to 70 mV, 0.26 V under the source).
     - reading of ``circuits/hillock.spice``, ``circuits/trim_bank.spice`` and
       the design notes.
   * - G1
     - The bound took the four-stage loop's growth rate from time constants that
       hold the Miller part at the stages' DC gain: 1.75 per ns at ss_cold. A
       transient of the amplifier at its trip with the node free and a 10 aC
       kick grows at 3.05 per ns at ss_cold and 4.27 per ns at tt, so the
       4.25 ns from the trip to fire is about 13 growth times, not 7.
     - serious
     - The bound was taken again from the lag of each stage, not from
       regeneration.
     - design notes, what bounds the chain at ss_cold.
   * - G2
     - At 10 nA the delay is the buffers' lag: at the trip crossing firebar is
       at 0.90 V against its static 0.59 V and falls at about 50 mV/ns, and fire
       does not move until 2.75 ns later. A 2 fF MIM from firebar to amp cut the
       10 nA dead time at ss_cold from 6.79 to about 3.0 ns in the runs with
       wiring.
     - serious
     - The capacitor was run through the spiking bench on the schematic and not
       adopted: its held copy fires below the DC trip by an amount that depends
       on the approach (1.75 mV at tt), and at tt the free node fired 8.5 ns after
       passing that level (9.08 ns against 2.37 ns as built). The reference's
       ramps were widened so that such a copy cannot fire on the fast approach.
     - design notes, local capacitive loop; spiking bench (``signoff sim ...
       spiking --schematic`` at tt and ss_cold with the capacitor, not in CI).
   * - G3
     - The power argument scaled every stage by 2.7, where at ss_cold only the
       buffers are slow and they draw 0.15 uW; at 200 nA and 1 uA the limit is
       the lag of amp and sense, set by their bias current at every corner.
     - minor
     - The bound was restated for the first two stages: twice the first stage's
       current gave 2.89 and 3.27 ns at 200 nA and 1 uA for 2.31 uW.
     - design notes, what bounds the chain at ss_cold.
   * - G4
     - The reset segment is set by the pulse, not the switch: twice the width
       ramp's current took it from 1.49 to 0.94 ns at ss_cold with the node
       inside 10 mV at the switch's opening; a 6 um switch changed nothing.
     - minor
     - Not taken: the drift at ss_hot and code 15 was not run, and the first
       segment alone misses the row.
     - design notes, what bounds the chain at ss_cold; no run in CI.
   * - G5
     - A held copy of an amplifier with an internal capacitive loop fires below
       the DC trip at any ramp rate, so a DC trip would read such a design's dead
       time short by up to 0.73 ns at 200 nA.
     - minor
     - The spiking bench keeps the held copy as its reference, and prints the
       difference between its two ramps.
     - spiking bench, ``trip_resolution_mv``.
   * - H1
     - With the local loop the held copy fires 1.5 to 2.4 mV under the DC trip at
       tt, ss_hot, ff_cold and ff_hot and, stepped back to 1.2 mV under the DC
       trip, fires again every 5 to 9 ns, so the spiking bench measures no trip
       there.
     - serious
     - The local loop was not adopted. The reference's ramps now start 4 mV under
       the trip level and restart under the first crossing.
     - spiking bench on the schematic with the loop (own runs, not in CI);
       design notes, local capacitive loop.
   * - H2
     - At tt a node held 1.6 mV under the trip level makes the amplifier
       oscillate (86 fire edges at 6.9 ns in 0.6 us); at 2.2 mV it is stable. The
       DC trip is no longer a stable operating point.
     - serious
     - Not adopted, as H1.
     - own hold decks of four pixels at fixed node levels (not in CI).
   * - H3
     - At tt and 10 nA the dead time from the level where a held node fires is
       4.83 ns or more, against 2.37 ns as built: the node waits in a slowly
       growing instability before fire moves.
     - serious
     - Not adopted, as H1.
     - spiking bench on the schematic, spike by spike (not in CI).
   * - H4
     - At 1 uA the loop is slower: 2.89 against 2.49 ns at ss_cold and 2.73 to
       3.02 against 2.57 ns at ss_hot, with the lost time up by 0.3 to 0.4 ns.
     - serious
     - Not adopted, as H1.
     - spiking bench on the schematic (not in CI).
   * - H5
     - One start-up case at ff_hot (1 uA, node at vdd, latch at 0) stopped with
       "timestep too small" during the supply ramp; as built all eight pass.
     - serious
     - Not adopted, as H1.
     - startup bench on the schematic at ff_hot (not in CI).
   * - H6
     - The .noise estimate with the loop is taken at a DC trip that H2 shows is
       unstable, so its figure (0.11%) is not valid.
     - minor
     - Not adopted; as built the estimate is taken at a stable trip.
     - noise bench.
   * - H7
     - Edges per spike, rate ratio, leakage, power and drift with the loop:
       2 edges at every corner, rate ratio 0.957 to 0.970, 8.4 pA, 1.76 uW,
       2.73% drift at tt on the schematic.
     - none found
     - None.
     - spiking, leakage, events and drift benches on the schematic (not in CI).
   * - H8
     - The bench finds a copy that fires repeatedly only through its count of
       ramps.
     - minor
     - The count is checked, and the message names it; a copy that fires on
       the approach is read through the printed resolution.
     - spiking bench, ``tests/test_measure.py`` (ramp trips).
   * - P1
     - Row 6 was met at code 8 only; at code 6, nearest 60 fC, the typical
       pixel took 2.036 uW.
     - minor
     - Input NMOS 1.5/0.35 um, sense PMOS 0.45 um: 1.894 uW at code 6.
     - events bench, at the code nearest 60 fC.
   * - P2
     - Fitted about code 8, the model ran 3.05% slow at code 0 at ss_hot; one
       ss_cold trim sample landed at 61.82 fC.
     - minor
     - Curvature and bits-1-and-2 terms, fitted over eight codes: within 0.31%.
     - model bench at every code; trim bench.
