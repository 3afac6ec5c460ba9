Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
saw only the requirements and the plan. They worked concrete cases by hand, with
no simulation, and reported faults R1 to R9. A second reading of the plan added
cases C1 and C2. The plan was changed as each fix says; no limit was eased.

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
