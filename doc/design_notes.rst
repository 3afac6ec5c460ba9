Design notes
============

Each design failure met while building the pixel, with its cause and the fix
taken. Figures are from the schematic at tt unless a corner is named, and name
the bench that gave them.

Amplifier lag
-------------

The first cut put the starving PMOS below the input PMOS, so its source sat on
a node below vdd while the array's diode has its source on vdd. At the trip the
stage carried 2.33 uA at tt and only 0.81 uA at ss_cold against the 5 uA set,
and the lag from trip to fire grew to 3.8 ns at ss_cold. Over the node's swing
(0.2 to 0.6 V) the input PMOS of that inverter is always on, so it only ate the
starving device's headroom. We removed it: the first stage is now the input
NMOS against a PMOS current source whose source is on vdd, a half-width copy of
the array's 0.5/0.13 um diode. The hillock block bench reads 2.13 to 2.66 uA
at the static trip over the five corners and the crossed corners, against a
design value of 2.5 uA. The replica in the array's bench model copies the new
stage with its input tied to its output.

The lag is set by the first stage's gain-bandwidth at the trip. The input NMOS
must run in strong inversion: its trip sets vreset (0.30 V below it), and below
about 0.16 V of vreset the off reset switch leaks more than row 5 allows at ff
70 C. A 0.2/1 um input held the trip at 0.44 V there against the exact reference
(vreset 0.141 V, 107 pA through the switch alone in an own run), and a
0.15/1 um input holds it at 0.445 V at 2.2 uA (vreset 0.145 V); with a 2 um reset
switch the leakage bench reads 83.9 pA at ff_hot.
A wider input with more gm per current dropped the trip to 0.415 V and leaked
133 pA. The power row binds the current. The stage draws its trip current over
the last 30 to 80 mV of every ramp, so the first stage dominates the 100 nA
power, and 3 uA gave 2.29 uW at tt.

Recorded attempts on the dead-time row after the redesign (own runs of the
schematic without wiring estimates, trip to the pulse's end at 1 uA unless the
spiking bench is named):

1. NMOS common-source input (0.5/2 um) at 3 uA with the first cut's sense stage
   and 1.5 ns pulse. Lag 1.85 ns at tt and 2.04 ns at ss_cold at 1 uA, rate
   ratio 0.947 at both, but 2.29 uW at 100 nA (row 6 allows 2 uW). A plain
   inverter as the sense stage was slower (lag 2.4 ns at tt), because its Miller
   capacitance loads amp.
2. 2.5 uA, input 0.2/1 um, pulse width cut to 1.0 ns. Power 1.88 uW. Trip to the
   pulse's end 3.19 ns at tt and 3.91 ns at ss_hot, rate ratio 0.947 to 0.956
   at all five corners. The pulse stayed long because fire fell only 0.73 ns
   into the pulse at ss_hot, where the weak sense load discharges the sense
   node slowly.
3. An NMOS on pulse resets the sense node, so fire falls early and the
   feedback capacitor's down kick lands within the reset, and the one-shot's
   minimum width is about 0.8 ns at tt. Spiking bench: dead time 2.74 ns at tt
   (met), 3.85 ns at ss_hot and 4.31 ns at ss_cold. The worst case is now 10 nA,
   where the loop regenerates from a very slow ramp with a time constant of
   about 0.4 ns at ss. A sense load of 0.15/2 um gave 3.38 ns at ss_hot but
   2.12 uW at tt, and a 12 fF feedback capacitor gave 3.74 ns.
4. As built, after the design review of the redesign (cases D1 to D8). The
   reset level moved with temperature, because the width of attempt 3 left the
   node 18 mV above vreset at ss 70 C, and the charge drifted 4.3% from 0 to
   70 C. The minimum width is now about 1 ns, the input NMOS 0.15/1 um (trip
   0.46 V at ff 70 C, against the exact reference below) and the sense load
   0.15/4 um. Own runs at 1.2 V and 200 nA, code 8: drift at most 0.9% at tt,
   1.5% at ss and 0.6% at ff. Spiking bench at tt: dead time 3.15 ns at 10 nA
   and 2.84 ns at 1 uA, rate ratio 0.957, power 1.89 uW.

The row stays open. The lag, the one-shot's start and the reset's settling at
ss 70 C leave no room under 3 ns within the power and drift rows, and a faster
first stage needs more current than row 6 allows: the stage draws its trip
current over the last 30 to 80 mV of every ramp.

Wiring matters most on amp. An added 1.5 fF there lengthened the lag at 1 uA
by 0.9 ns in an own run, against 0.16 ns for the same on sense and 0.09 ns for
2 fF on firebar with 5 fF on fire. The layout keeps amp's wiring short.

Trip and leakage
----------------

In the first cut, a 0.15/0.26 um input NMOS was tried first. Its trip fell to
0.42 V at ff 70 C, vreset to 0.12 V, and the reset NMOS leaked 209 pA at the top
of the swing (leakage bench: 227 pA, against 100 pA). A 0.7 um input keeps the
trip at 0.47 V there; the leakage bench reads 46 pA at ff_hot, at the cost of
about 0.4 ns of lag.

Reset reference
---------------

The first cut's replica tied a copy of the first stage's input to its output,
so it sat where amp equals the node. The pixel trips where amp reaches the sense
stage's threshold, and with the short starving device the difference moved from
+3 to -5 mV over 0 to 70 C at tt and reached -22 mV at ff 70 C. The charge then
drifted 4.3% over temperature.

A first fix servoed a copy of the whole amplifier until its fire stood at half
the supply. Its loop saw the amplifier's gain from node to fire, 13000 to 50000,
and crossed unity at 30 to 40 MHz with a negative phase margin at ss (a 29.5 MHz
oscillation at ss_cold), and it took 45 us to settle after the supply ramp. The
reference now uses two loops, each around one stage. One holds a copy of the
sense stage at half the supply and so finds the level of amp at the sense
threshold; the other holds a copy of the first stage's output at that level, and
its node is the static trip. Each loop sees a gain of about 10, rings by under
0.1 mV between spikes and settles about 0.2 us after the supply ramp. vreset is
the trip less 0.30 V: 0.239 V at tt, 0.322 V at ss_cold and 0.165 V at ff_hot,
within 0.3 mV of the single-loop values. The copies are sixteen-fold (m=16),
which in the kit's models draws a quarter of one copy's threshold and mobility
mismatch, but not of the width and length offsets. A single copy added its own
mismatch to every sample (11% sigma of the charge over eight samples), against
4.3% with the sixteen-fold copy. A 100 Mohm hold across each loop's integrator
gives the operating point a DC path (see the trim bench's run time below).

Dead time and the lost time
---------------------------

The first cut's dead time ended at the node's entry into the 10 mV band while
the reset switch was still on, and read 2.77 ns at tt against 3.43 ns of time
lost per spike from the rates. The dead time now runs from the trip crossing
until the switch is off (pulse falling through vdd/2) and the node stays within
10 mV of the straight line that it follows once it integrates again. The spiking
bench prints ``dead_less_lost_ns``, the dead time at 1 uA less the lost time.
It reads 0.17 to 0.28 ns at tt and ff, 0.40 ns at ss_cold and 0.56 ns at
ss_hot. The difference is not a fault of the measure. While the switch is on,
the sensor current flows through it and holds the node I x R_on above vreset,
so the node is released about 2.7 mV higher at 1 uA than at 10 nA at ss_hot
(the level extended back to the switch's opening: 0.2658 V against 0.2631 V).
That charge is not lost, and the lost time falls short of the dead time by
about C_node x R_on, the switch's own time constant, which is largest at ss
70 C. The dead time is the larger of the two and judges row 1.

Reset charge at the end of the pulse
------------------------------------

The reset NMOS (2.5/0.35 um) leaves about 4.6 fC on the node as it turns off,
a step of -23 mV that took the node out of the 10 mV band at the pulse's end. A
half-size dummy on pulse_b cancelled the step to -5 mV, but its gate sits at
1.2 V over the node and its tunnelling current put 84 pA into the node at tt
(leakage bench). The dummy was removed. The step is reported on its own as
``reset_step_mv`` (-13 to -23 mV over the corners). It is a fixed part of the
charge per spike, which the trim absorbs, and its drift is held by the drift
row.

Trim switches leaking through floating plates
---------------------------------------------

With the trim switches' sources at vss, an off switch has Vgs = 0 and leaks a
few hundred pA at ff 70 C. Its floating bottom plate then follows the node only
until that leakage discharges it, so the off capacitors load the node through
their plates and the leakage bench read 731 pA at ff_hot. The switch sources now
sit on vreset: an off switch has its gate 0.17 V or more below its source and
leaks about 1% as much. The leakage bench reads 60 pA at ff_hot, most of it the
reset NMOS at the top of the swing.

Operating point of the whole pixel
----------------------------------

A DC sweep of the trip with the whole bench in place stopped with "too many
analog/event-driven solution alternations": in DC the arbiter's bridges and the
pixel's latches have no settled state. The trip is now read in the 10 nA
transient from a copy of the hillock whose node a source ramps at 25 mV/us.

The first transient fired a reset pulse at t = 0 because the one-shot's internal
nets started from an operating point that was not the idle state.
``benches/initial_state.spice`` sets the idle state explicitly.

An ``.ic`` on a net that the netlist does not have stops ngspice with ".ic
syntax error" after a warning about a non-existent node. It was met twice when a
run folder still held cells from before a net was added; the initial state names
only nets of the current blocks, and req_b, which follows state, is left out.

Bench references on a supply ramp
----------------------------------

The startup bench stopped at ss_cold with "timestep too small" at the amplifier
mirror. An ideal 3 uA into the mirror's diode while the supply is still near 0 V
drives the node far below ground. The references now scale with the bench supply
while it ramps. A first clamp that reached full current exactly at the settled
supply stopped the simulator at its corner 0.5 us after the ramp; full current
is now reached at 90% of the supply.

Controller against the transistor pixel
---------------------------------------

The first co-simulations ended on code 0: the controller counted no event,
although the pixel raised req 61 and 73 times in the first two windows. Two
faults of the bench caused it. The reset started low, so the controller never
saw a falling edge and its toggle flip-flop stayed unknown. And the input bridges
had two thresholds (0.4 and 0.6 vdd); between them a bridge reports an unknown
level, and 0 to unknown to 1 is two rising edges to a flip-flop, so each event
toggled twice. A bench with an ideal req at a non-aligned period and 170 ps edges
showed it: code 7 with two thresholds, code 15 with one. The reset now starts
high and the controller's input bridges have one threshold at vdd/2.

ngspice lowercases the .vvp path that d_cosim is given. A checkout whose path
holds capitals then runs with no controller, and the bench reports only that
the controller did not finish; a clean-clone run under /tmp/ci.vNQJ did just
that. The cosim bench and the yield draws now copy the .vvp into their run
folder and name it there in lowercase.

Run time
--------

A tran step of 100 ps capped the internal step at 100 ps, and the spiking bench
took 456 s. Steps of 1 ns (10 nA) and 0.2 ns (200 nA, 1 uA) bring it to about
50 s with the same figures.

A whole CI run of the first cut took 23.6 minutes on 8 cores for 80 CPU minutes,
bound by its longest bench. The table gives wall and CPU seconds per bench,
measured with other simulations running on the machine, before and after the
cuts below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (wall / CPU s)
     - After
     - What takes the time
   * - cosim
     - tt, ss_cold
     - 993 / 926, 1030 / 941
     - 797 / 752, 834 / 790
     - the transistor pixel over the five 64-spike windows
   * - startup
     - tt, ss_cold
     - 242 / 240, 200 / 198
     - 59 / 59, 57 / 57
     - the four 1 uA runs, which kept firing after the event
   * - startup
     - ss_hot, ff_cold, ff_hot
     - 219, 243, 209
     - 60, 59, 57
     - as above
   * - spiking
     - tt, ss_cold
     - 62, 58
     - unchanged
     - the 10 nA run, 17 us with a 1 ns step cap
   * - events
     - tt
     - 64
     - unchanged
     - the 10 nA and 100 nA runs
   * - trim, spread
     - tt
     - 139 / 519, 92 / 518
     - unchanged
     - 10 and 30 mismatch samples
   * - drift
     - tt
     - 103
     - unchanged
     - five 1.5 us runs at 0.2 ns

Each startup run now stops once its event has completed: a three-flop detector
in the deck sees the first handshake after the ramp that answers a reset, and
``stop when`` ends the run. The detector can only stop a run late, and the
measure still finds the event in the record or fails. The step cap went from
0.5 to 1 ns, which moves ``first_event_us`` by at most 0.24 ns. A 5 ns cap moved
it by up to 4 ns and stopped one run with "timestep too small".

In the cosim bench 77% of the time is the transistors' evaluation. The analog
50 MHz clock costs 25 to 30% of the run and the 1 ns step cap on the slow ramps
another third, while the event exchange with Icarus costs about 10%. The run now
saves only the five vectors it reads and stops when done rises, at about
98.8 us. A clock inside the Icarus wrapper with a 2 to 20 ns cap would save half
the run, but those runs stopped with "timestep too small" part way through the
search, and so does the pixel alone at about one spike in 100 to 200 with caps
from 1 to 20 ns, at the amplifier's sense stage switching after a large step.
We kept the stepping that has passed every full run. The controller's code is
read when done rises; the RTL holds it afterwards.

A clean-clone CI run with the model, the flow and the drawn pixel took 37.5
minutes on 8 cores (191 CPU minutes). The sign-off starts its runs in the order
of the locked rows, so the co-simulation, about 10 minutes on its own, started
only once the spiking, startup and 30 trim runs had passed through, and the drawn
pixel's configuration ran after the specification's. ``.ci/run`` now runs the
two configurations side by side, and the spiking bench's 10 nA run is 13 us
instead of 17 us, since the trip copy's two ramps now end by about 11 us. A
10 us run with the node started at 0.5 V instead of 0.3 V moved the 10 nA period
by 0.23% at ff_hot (6303.6 against 6318.1 ns) and the rate ratio from 0.9597 to
0.9573: the first period then starts about 1 us after the operating point, before
the node's surroundings have settled, so the node still starts at 0.3 V. The
clean-clone CI run of commit efacd1a took 24.9 minutes: the specification's
benches 19.1 minutes and its three planted faults 5.4 minutes, with the drawn
pixel's checks beside them.

One-shot and handshake
----------------------

On a supply ramp a long, weak keeper in the one-shot's C-element beat the PMOS
stack at low supply, and the block woke up firing. The keepers now connect
through the fire devices, and a 1.5 fF MIM from state_b to vdd starts the block
idle.

Driving req from the latch's state_b let a pulse that overlapped ack raise req
while ack was high. req now follows state, so ack wins.

Wiring of the drawn pixel
-------------------------

The first drawing put every net on a track of one routing channel between the
NMOS and PMOS rows. Its extraction loaded amp with 4.1 fF, sense with 6.0 fF,
firebar with 6.2 fF and fire with 10.7 fF, against 0.3 to 0.5 fF estimated, and
the spiking bench read 13 ns of dead time at tt. The amplifier is now drawn as a
compact core with a local channel of its own nets, its devices placed along the
signal and paired on shared diffusion, and the feedback capacitor above its
output end: amp 1.1 fF, cascode 0.13 fF, sense 1.4 fF, firebar 1.0 fF and fire
3.3 fF. ``signoff/pixel_layout.toml`` holds each of these under its target, so
that a change of the drawing that loads the amplifier fails the sign-off.

The one-shot is still drawn on the shared channel: state_b carries 10 fF of
wiring, width_pending 8 fF, ready 9 fF and width_ramp 4 fF. The ramp's wiring
alone stretched the pulse to 2.8 ns at tt and the dead time to 5.95 ns. The
width's starving device was widened from 0.4/2 to 2/2 um (12 uA from the 3 uA
diode) for the drawn ramp, which brought the extracted dead time at tt to
4.29 ns, with the pulse still ending about 1 ns after fire falls. On the
schematic, without the ramp's wiring, the pulse is now shorter than the reset
needs; only the extracted pixel is judged. A compact one-shot core like the
amplifier's is the next step for the dead time.

The drawn node carries 19 fF of wiring, and the charge at code 8 rose to
66.2 fC at tt against the 66 fC of the typical row; the switched wiring raised
the power at 100 nA to 2.10 uW against 2 uW. The main MIM is now the kit's
smallest (2 fF), the trim unit 2.2 um (7.3 fF, 3.4% of the drawn node) and the
first stage 2.2 uA (starving device 0.22/0.13 um, sense load 0.15/5 um): 63.0 fC
and 1.89 uW at tt. The lower current lowered the trip at ff 70 C to 0.445 V and
the node leaked 106 pA; a 2 um reset switch in place of 2.5 um leaks 84 pA.
Extracted spiking bench after these changes: dead time 4.73 ns at tt, 7.45 ns
at ss_cold, 7.02 ns at ss_hot and 3.93 ns at ff_hot, rate ratio 0.922 (ss_hot)
to 0.945.

Crossed corners
---------------

Each block's shortest bench (hillock, one-shot and handshake block benches, and
the spiking bench for the integrator and the whole pixel) was run once outside
CI at five crossings of the corners: ss at 1.14 V and 0 C with wcs passives, ff
at 1.14 V and 70 C with bcs passives, ss at 1.14 V and 70 C with bcs passives,
ff at 1.26 V and 0 C with wcs passives, and ss at 1.26 V and 0 C with wcs
passives. The runs used the extracted pixel as drawn before the last resizing
(first stage at 2.5 uA, 2.5 um reset switch). Every block worked at each
crossing except one bench: the hillock block bench did not find its operating
point at ff, 1.26 V, 0 C with wcs passives, because the reference's open servo
loops had no DC solution guess there. The bench now takes the bias mirrors
alone, and reads 2.60 uA at the locked ff_cold corner. Elsewhere the first stage
carried 2.10 to 2.54 uA at its trip, the one-shot block's pulse was 0.52 to
0.67 ns wide with the hold after fire between 0.28 and 0.51 ns, the handshake's
req rose in at most 0.23 ns with one request a pulse, the rate ratio was 0.926
to 0.955 and the amplifier gave two edges a spike. The dead time missed 3 ns at
every crossing (3.46 to 6.78 ns), as at the locked corners. These runs are not
part of CI.

Planted trim fault on the drawn pixel
-------------------------------------

The planted trim fault first moved the eight-unit switch's gate from trim3 to
trim2. Once the pixel is drawn from the netlists, trim3 then reached no device,
the layout script found no track on which to label the port and refused the
build, and the sign-off counted the fault as not caught. The fault now swaps the
gates of the one-unit and eight-unit switches, a slip that keeps every port
wired: the layout is drawn with it, LVS matches, and the charge at code 8 falls
to 47.1 fC at tt against the row's 54 fC.

Trim bench run time
-------------------

In the CI run of the drawn pixel one trim sample at ff_hot spent 22 minutes in a
fit: its operating point failed gmin and source stepping and ngspice fell back
to a transient operating point, once for each code. The nodeset of the reset
reference's loops (0.55 and 0.5 V) lies furthest from that corner's levels
(about 0.47 and 0.63 V). The specification's pass took 35 minutes on 8 cores
against the 30 minutes that CI aims at.

The fault was the nodeset. The same sample's deck, cut to the operating point and
0.4 ns of transient, fell back to the transient operating point for code 12 at
ff 1.2 V 27 C and at ff_cold, and without any nodeset it fell back at tt and
ss_hot and timed out at ss_cold. With a 100 Mohm hold across each integrator of
the reference's loops and no nodeset, gmin stepping converged in all 22 cases
(the five corners, ff at 0, 27 and 70 C on 1.2 V with mismatch samples, ss and
tt at 27 C with mismatch, codes 4 and 12). The loops keep a DC gain of 6000 and
more, so the trip moves by microvolts. Two trim samples at ff_hot then took 37 s
in all (`signoff sim ... trim --corner ff_hot --samples 2`), and the spiking
bench at tt gave the same figures as the CI run. With the model's benches, the
controller's testbench and flow added, a clean-clone CI run of commit aec3209
took 17.8 minutes on 8 cores (the specification's rows 746 s, its faults 268 s,
the layout configuration under a minute).

Charge per code of the drawn pixel
----------------------------------

The first fit of the pixel model took each trim group's charge as its code less
code 0 (codes 0, 1, 2, 4 and 8). On the extracted pixel the codes it found then
gave 57.4 fC at ff_hot and 58.9 fC at tt on the transistors (drift bench,
`signoff sim ... drift`), under or close to the 58.2 fC floor. The charge per
code is concave. A run of all sixteen codes at 200 nA on the extracted pixel at
tt gave steps of 2.73 fC from code 0 to 1, falling to 1.45 fC from code 14 to 15,
and groups taken from code 0 then overstate code 6 by 1.49 fC and code 15 by
5.59 fC. The schematic shows the same (3.9 fC at code 15), so the drawn wiring
does not cause it. We have not isolated the cause.

The model now takes bits 0 to 2 as each group's step up from code 8 (codes 9, 10
and 12), and bit 3 as the step from code 7 to code 8, so it holds codes 7 and 8
exactly. On the sixteen-code run its error is at most 0.45 fC over codes 3 to 13,
where the trim lands, and 1.74 fC at code 0. A least-squares fit over all
sixteen codes would give 0.64 fC over codes 3 to 13, for three times the runs.
With the new fit the drift bench's codes gave 60.97 fC at tt, 60.34 fC at
ss_cold and 59.18 fC at ff_hot on the transistors.

The fitted mean step (model.lsb_pct) fell from 3.9% to 3.3% of the charge at
code 8 at tt, and to 3.01% at ff_hot in the whole sign-off run of commit
8a0678e, against the 3% floor of the project's trim_step row, because the
middle steps are the small ones. The row is met with no margin at ff_hot.

Pixel trip under mismatch
-------------------------

The model's leakage run first held the node at 0.05, 0.15 and 0.25 V above
vreset. In the trim bench's mismatch samples at ss and 27 C, six of ten pixels
fired at the top level, 50 mV under the replica's trip, and four at tt stopped
with "timestep too small" after firing there. The pixel's own trip then lies
more than 50 mV under the replica's in many samples, which agrees with the 9.3%
sigma of the untrimmed charge (about 28 mV on the 0.3 V swing). The levels are
now 0.05, 0.125 and 0.2 V. The trim absorbs the spread; the stretch row on it
stays missed, and its source is not yet found.

Co-simulation clock
-------------------

After the reset reference's DC hold replaced its nodeset, the co-simulation
against the transistor pixel stopped at 84 us with "timestep too small", with
the 50 MHz clock from an analog pulse source through an input bridge. With the
clock from an XSPICE digital oscillator (d_osc) the same deck finished in 382 s
against about 800 s, because no analog time points fall on the clock's edges.
The trim yield runs use the same clock, which brought one draw from 146 s to
6 s.

Controller flow
---------------

The flow's own Verilog reader stopped at the controller's function that
returns a conditional expression; the flow reads the RTL through slang
(SYNTH_HDL_FRONTEND = slang) and the RTL is unchanged. With a clock-tree
buffer distance of 100 um all sixteen leaf buffers hung on the root buffer,
over the kit's fanout limit of 8; at 40 um the tree has a level more and no
fanout violation. req clocks the event toggle directly, so the constraints make
it a clock of its own at the pixel's fastest event rate (60 ns) and bound its
crossing into the synchroniser to a quarter of the controller's period.

Controller testbench
--------------------

Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so the
reset test checks each output on its own. The bench's pixel places its spikes
half a nanosecond off the clock edges, so every window count is exact; a
request that meets a clock edge is not targeted here. The co-simulation
against the transistor pixel runs with requests at no fixed phase to the clock.

Power at 100 nA by block
------------------------

Speed costs current, and the power row had 5% left, so we split the 100 nA
power by block before choosing where to spend. ``benches/power.sp`` puts each
block on a supply source of its own and splits the amplifier and the one-shot by
their devices' currents, so it runs on the schematic only
(`signoff sim signoff/keenspike.toml power --corner tt --schematic`). The
columns are own runs of the same deck, at code 8, on the circuits of commits
ce4fef0, e58e0c3 and 0fa514b and on the design as built (first stage resized for
the power at the trimmed code, below). All are schematics without wiring; the
extracted pixel adds about 0.08 uW.

.. list-table::
   :header-rows: 1

   * - Block, uW at 100 nA, tt
     - ce4fef0
     - e58e0c3
     - 0fa514b
     - As built
   * - First stage (starving device and pull-up)
     - 0.954
     - 0.693
     - 0.776
     - 0.679
   * - Sense stage
     - 0.178
     - 0.393
     - 0.417
     - 0.381
   * - Buffers
     - 0.083
     - 0.143
     - 0.151
     - 0.144
   * - One-shot, without the reset driver
     - 0.119
     - 0.105
     - 0.111
     - 0.110
   * - Reset driver
     - 0.044
     - 0.075
     - 0.078
     - 0.078
   * - Handshake with the 100 fF req line
     - 0.438
     - 0.370
     - 0.393
     - 0.392
   * - Total
     - 1.816
     - 1.779
     - 1.926
     - 1.783

The first stage spends half of it. Its input conducts over the last 100 mV or so
of every ramp, and the 0.15/1 um input of ce4fef0 was in strong inversion, so it
still drew 45% of its trip current 100 mV under the trip. The req line alone
takes 0.24 uW. The 1/0.5 um input of e58e0c3 is moderately inverted (gm/I 15.6 at tt and 17.1
at ss_cold at the static trip, operating points of the schematic hillock) and
its current falls by e about every 55 to 70 mV under the trip, which paid for a
27% higher trip current and a stronger sense stage.

Timing chain on a fixed trip
----------------------------

On the drawn pixel of commit ce4fef0 the regeneration set the dead time (review
case R13): trip to fire took 5.0 ns at ss_cold and 10 nA. Three things held the
old chain back. The trip, set by the 0.15/1 um input's threshold, moved 150 mV
over the corners and set vreset with it, so the off reset switch leaked most at
ff 70 C and could be only 2 um wide. The input needed strong inversion for that
trip, so it had little gm for its current. And the one-shot took four gate
delays from fire to the switch.

The chain as built:

- The input NMOS (1/0.5 um when the chain was built, 1.5/0.35 um since the
  power fix below) has its source on vsource, a line that the array servoes so
  that the amplifier trips at 0.55 V at every corner, and vreset is 0.26 V. In
  our own DC sweeps of the schematic the static trip sits within 0.12 mV of
  0.55 V at five corners. The 1/0.5 um input was moderately inverted (gm/I 16 to
  17 at the trip), with about three times the gate area of the old input.
- With vreset fixed, the off switch always has its gate 0.26 V under its source,
  and the leakage bench reads 6.4 pA at ff 70 C with a 4 um switch.
- The first stage carries 2.8 uA. The sense stage has no cascode and a 0.15/2 um
  load, and the first buffer (0.6/1.0 um) switches under half the supply. Its
  Miller part is most of the 15 fF that sense carries at the trip (below).
- One inverter drives the reset switch from the one-shot's C-element.

The dead time is measured on the extracted pixel from the node's first crossing
of the static trip of a copy of the drawn pixel (below), at 10 nA, 200 nA and
1 uA.

Recorded attempts on the new chain. Own runs of the schematic with estimated
wiring (amp 1.0 fF, sense 1.2 fF, one-shot nets 1.5 to 2 fF, node 17 fF) at
ss_cold, each the worst spike, as dead time (trip to fire, fire to switch on,
switch on to settled) in ns:

.. list-table::
   :header-rows: 1

   * - Attempt
     - 10 nA
     - 200 nA
     - 1 uA
   * - 1. Latch: an NMOS from amp to vss gated by sense, 3.3 uA, 0.3/0.3 um first
       buffer. Trip taken as its static fold, 1.8 mV under 0.55 V.
     - 8.21 (7.30, 0.23, 0.68)
     - 3.87 (2.95, 0.23, 0.68)
     - 2.87 (1.96, 0.23, 0.68)
   * - 2. The same NMOS gated by fire, 2.8 uA.
     - 6.40 (5.40, 0.31, 0.69)
     - 4.04 (3.06, 0.29, 0.69)
     - 3.00 (2.06, 0.25, 0.69)
   * - 3. No feedback NMOS, 2.8 uA, 0.6/1.0 um first buffer.
     - 4.96 (4.00, 0.29, 0.68)
     - 3.90 (2.95, 0.27, 0.68)
     - 2.99 (2.07, 0.25, 0.68)

As built, on the extracted pixel in the whole sign-off of commit e58e0c3, the
same figures at ss_cold are 5.12 (3.37, 0.31, 1.44) at 10 nA, 4.56 (2.82, 0.30,
1.44) at 200 nA and 3.70 (1.98, 0.27, 1.44) at 1 uA, and the worst at each corner
is 3.68 ns at tt, 5.12 ns at ss_cold, 4.64 ns at ss_hot, 3.02 ns at ff_cold and
3.11 ns at ff_hot. The first cut of the drawn one-shot on the shared channel
gave 6.75 ns at ss_cold (own run): its width ramp carried 8.6 fF of wiring and
the pulse lasted 3 ns.

The latch of attempt 1 switched amp and sense on their own small nets before fire
moved, but its hysteresis put the static trip 1.8 to 11.5 mV under the replica's
over the corners, and at slow inputs the node waits at the fold, where the latch's
loop gain is one: 7.3 ns at 10 nA. Gated by fire (attempt 2) it engaged too late
to help and its crowbar added 0.24 uW at 100 nA. The 0.68 ns of attempt 3's reset
was too short for the charge drift (below), so the pulse as built is about 1.2 ns
at ss.

Trip reference of the drawn pixel
---------------------------------

The spiking deck took its trip from a schematic copy of the amplifier, so the
sign-off judged the dead time, the rate ratio and the amplifier's edges on the
schematic. It now takes the trip from a second pixel in the deck, on array lines
of its own, whose node a source holds; the sign-off draws both pixels from the
same extraction. A first version let the copy fire on for the rest of the run,
which took minutes, and a step within 0.1 ns stopped the schematic runs with
"timestep too small".

At 10 nA the node climbs 0.05 mV/ns, so an error of 0.1 mV in the trip moves the
10 nA dead time by 2 ns. The copy was first ramped at 5 mV/us, and it fired
0.026 mV (tt) to 0.044 mV (ss_cold) above its DC trip (review case R17): the
amplifier lags a ramp by a fixed time, so the reference read late by that time
times the slope, and the 10 nA dead time read 0.5 to 0.9 ns short. The copy's
source now climbs at 0.5 mV/us from 4 mV under the array's trip level until the
copy fires, steps back to 0.6 mV under the level where it fired and climbs again
at 0.25 mV/us. The second crossing is the reference.
Since the lag is proportional to the slope, the second crossing's own lag equals
the difference between the two crossings, which the bench prints as
``trip_resolution_mv`` and, divided by the node's slope just under the trip at
10 nA, as ``trip_resolution_10na_ns``. With the new reference the spiking bench
(``signoff sim ... spiking`` at each corner, extracted, circuits of commit
7e4f5b2; the clean-clone CI run of commit efacd1a gave the same figures) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (V)
     - Resolution (mV, ns at 10 nA)
     - Dead time at 10 nA, 200 nA, 1 uA (ns)
     - Before (5 mV/us reference, worst)
   * - tt
     - 0.54993
     - 0.0008, 0.017
     - 3.36, 3.71, 3.15
     - 3.68
   * - ss_cold
     - 0.54997
     - 0.0027, 0.060
     - 6.00, 4.60, 3.71
     - 5.12
   * - ss_hot
     - 0.54994
     - 0.0021, 0.045
     - 4.88, 4.68, 3.84
     - 4.64
   * - ff_cold
     - 0.54991
     - 0.0006, 0.012
     - 2.60, 3.03, 2.67
     - 3.02
   * - ff_hot
     - 0.54987
     - 0.0017, 0.034
     - 2.69, 3.13, 2.80
     - 3.11

At ss_cold and 10 nA the segments are 4.25 ns from the trip to fire, 0.31 ns from
fire to the switch and 1.44 ns until the node has settled, against 3.37, 0.31 and
1.44 ns with the old reference. The 10 nA figure moved by 0.9 ns at ss_cold and
0.3 ns at tt, as R17 predicted; the 200 nA and 1 uA figures moved by under
0.05 ns.

Two faults of the new reference were met on the way. The first measure split the
copy's record wherever its node fell and looked for fire's rise inside each
rising run; at tt the rise fell on the first sample of the step and the bench
reported no crossing. It now reads the node at the time of each rise of fire and
requires the node to have risen steadily over the 100 ns before it. And the final
drop of 0.1 V, taken within a nanosecond, stopped the 10 nA run at ss_cold and
ss_hot with "timestep too small"; it now takes about 70 ns.

Dead time from the first trip crossing
--------------------------------------

The dead time began at the node's last rising crossing of the trip before the
pulse. With the latch of attempt 1, the node crossed the trip, then dipped back
under it by about 0.3 mV through the input's gate-drain capacitance as amp fell,
and crossed again on the feedback's kick, so the figure left out the wait at the
fold: 0.4 to 0.8 ns printed at 10 nA against 5.3 to 6.5 ns from the first
crossing (review case F1). It now begins at the first crossing after the previous
pulse has ended, and the bench prints each current's three segments.

Reset level and the charge per code
-----------------------------------

``benches/reset_level.sp`` prints the node's level, less vreset, where the
pulse's falling edge crosses 0.9 vdd, and the charge per spike at 200 nA, at
codes 0 and 15 (own runs; the circuits of commit ce4fef0 on the schematic, the
design as built on the extracted pixel of commit 8c5271b):

.. list-table::
   :header-rows: 1

   * - Design, corner
     - Code 0
     - Code 15
   * - ce4fef0, tt
     - 10.8 mV, 36.9 fC
     - 49.6 mV, 60.4 fC
   * - ce4fef0, ss_hot
     - 15.6 mV, 36.2 fC
     - 76.4 mV, 55.4 fC
   * - as built, tt
     - -5.6 mV, 46.3 fC
     - -4.1 mV, 78.8 fC
   * - as built, ss_hot
     - -5.4 mV, 46.2 fC
     - -3.3 mV, 81.7 fC

This is the cause of the concave charge per code. The old switch opened before
the node had reached vreset, and more so the larger the node's capacitance: at
code 15 the node stopped 50 to 76 mV short, so the swing, and with it each step,
shrank towards the top codes. The first cut of the new one-shot ended the pulse
about 0.35 ns after fire fell, 0.35 to 0.65 ns in all. That again left 20 to
25 mV at code 15, and the residue grew with the switch's resistance, so with
temperature: the drift bench read 4.1% at tt on the schematic against the 3% of
row 4. The width is now set by a starved current into a 2 fF MIM, about six
time constants of the node's reset at ss 70 C and code 15, and the node reaches
vreset at both codes (the few millivolts under it are the vreset line's own
dip). With the drawn ramp's wiring the same width needs 7.2 uA, which the
one-shot now has. The drift bench read 1.74% at tt and 1.55% at ff_hot on the
schematic with a shorter width, and 0.03 to 0.09% on the extracted pixel in the
whole sign-off of commit e58e0c3.

The array's source line
-----------------------

vsource carries the first stage's current, about 0.6 uA per pixel on average at
100 nA, and the trip moves about 1.2 mV per mV on it (review case F5, from the
reviewer's runs). One pixel on 200 ohm sees a fraction of a millivolt, but a
column of 256 pixels on a 475 ohm line fed from one end would put 44 mV, or
about 16% of the charge, between its ends. The array must therefore feed vsource
like a supply and servo it at the pixels: the line's resistance to the sense
point times the number of pixels on it under about 7 kohm keeps the trip's spread
along a column under 1% of the charge. The README states this with the ports;
the benches model one pixel and do not check it.

Array servo and the simulator
-----------------------------

The first servo of vsource found a false operating point at ff 70 C: the copy of
the sense stage had its gate at 43 V, where the model's gate tunnelling held its
output at the target, and vsource went to 650 V. Clamps on the copies' gate and
source lines remove that solution. The reference also now comes up with the
bench supply, as the mirrors' currents do; a fixed 0.55 V during a supply ramp
held vreset above a 0.1 V supply.

On the schematic without wiring, the latch of attempt 1 and the power deck
stopped with "timestep too small" where amp and sense switch, and so did the
extracted pixel at ff_cold in the spiking deck's 10 nA run (at 5.0 us, a spike)
and at tt in the co-simulation (at 42 us). In a cut-down copy of the ff_cold deck
a 0.2 ns step cap or rshunt=1e12 let the run through and maxord=2 did not; in the
co-simulation a 0.5 ns cap did and rshunt did not. The power deck caps its step
at 0.1 ns, the 10 nA runs of the spiking and events decks at 0.2 ns, and the
co-simulation at 0.5 ns; no run in the sign-off depends on rshunt.

Loads of the timing chain at the trip
-------------------------------------

The table gives each node of the amplifier at its static trip, from the AC
impedance at 30 MHz and the operating point of the schematic hillock with the
drawn wiring added as capacitors (amp 1.36 fF, sense 1.4 fF, firebar 1.0 fF, fire
3.3 fF), fire loaded by the feedback capacitor and the one-shot's fire gates, and
the node held at the trip (own runs). The AC load holds the Miller part of the
next stage, which a sum of gate capacitances leaves out.

.. list-table::
   :header-rows: 1

   * - Node
     - Load (fF)
     - Conductance (uS)
     - Time constant (ns)
     - Its driver at the trip
     - Time constant at tt (ns)
   * - amp
     - 4.0
     - 3.6
     - 1.10
     - input NMOS 2.51 uA, gm 42.9 uS (gm/I 17.1); starving PMOS gm 28.1 uS
     - 1.06
   * - sense
     - 15.3
     - 8.4
     - 1.83
     - sense PMOS 7.78 uA, gm 55.3 uS; its load gm 13.9 uS
     - 1.70
   * - firebar
     - 33.4
     - 6.4
     - 5.24
     - first buffer 2.60 uA, gm 37.7 and 51.5 uS
     - 2.95
   * - fire
     - 29.4
     - 7.6
     - 3.85
     - output buffer 3.24 uA, gm 60.5 and 51.4 uS
     - 1.83

At the static trip both buffers sit at their thresholds, so each carries the
Miller part of the stage after it: firebar carries 33 fF where its gates and
wiring come to about 5 fF, and sense carries 15 fF where they come to about
4 fF. The gain from the node is 11.9 at amp, 92 at sense, 1750 at firebar and
34000 at fire (ss_cold, 1 kHz), and the group delay to fire at 1 MHz is 12.9 ns.
At ss_cold the buffers draw only 2.6 and 3.2 uA at their thresholds, against 11
and 14 uA at tt, which is why firebar and fire are the slow nodes there.

Current feedback into the node
------------------------------

Three further attempts, each on the chain as built, added a current from vdd
into the node that the amplifier turns on as the node nears the trip. Unlike the
capacitor, a current keeps pushing the node for as long as it flows, and it
needs no swing of fire. The figures are own runs of the schematic blocks with
the drawn wiring added as capacitors (the table above, the node 12 fF and the
one-shot's nets 1.8 to 17 fF as extracted). Each dead time is one spike at
ss_cold, with the node started 2, 10 and 30 mV under the static trip at 10 nA,
200 nA and 1 uA and the trip taken from a DC sweep of the same schematic. The
rate ratio is the charge of one period at 10 nA over that at 1 uA at code 8. The
node current is taken with no input at 30 mV under the trip at ff_hot, the top
level of the leakage bench, and the power at 100 nA at tt. On the present design these runs give 6.79 ns at
10 nA, against 6.13 ns for the same deck on the extracted pixel and 6.00 ns from
the spiking bench, so they read about 0.7 ns long at 10 nA and 0.2 to 0.3 ns long
at 200 nA and 1 uA. Dead times are in ns, with the three segments at 10 nA
(trip to fire, fire to the switch, switch to settled).

.. list-table::
   :header-rows: 1

   * - Design
     - 10 nA
     - 200 nA
     - 1 uA
     - Rate ratio ss_cold, ff_cold
     - Node current (pA)
     - Power (uW)
   * - As built
     - 6.79 (4.97, 0.34, 1.49)
     - 4.89
     - 3.94
     - 0.945, 0.951
     - -7
     - 1.98
   * - 1. Stack of two 0.15/0.13 um PMOS, gated by firebar at vdd and by amp
       at the node
     - 6.75 (4.92, 0.34, 1.49)
     - 4.95
     - 3.98
     - 0.944, 0.950
     - 170
     - 2.00
   * - 1. Stack of two 0.3/0.13 um PMOS, the amp device at vdd
     - 6.26 (4.44, 0.33, 1.49)
     - 5.07
     - 4.07
     - 0.943, 0.946
     - 630
     - 2.00
   * - 1. Stack of 0.6 um, half-size first buffer, 2/0.5 um input
     - 10.77 (8.95, 0.34, 1.48)
     - 5.18
     - 4.05
     - 0.945, 0.947
     - 730
     - 1.92
   * - 2. One 0.15/0.13 um PMOS gated by amp
     - 2.85 (1.09, 0.28, 1.49)
     - 3.15
     - 3.18
     - 0.892, 0.886
     - 126000
     - 1.46
   * - 2. The same with a 0.56/0.26 um starving PMOS for more gain at amp
     - 2.88 (1.12, 0.28, 1.49)
     - 3.26
     - 3.31
     - 0.903, 0.897
     - 17000
     - 1.57
   * - 2. The same with a cascode on the input
     - 3.10 (1.34, 0.28, 1.49)
     - 3.81
     - 4.30
     - 0.902, 0.903
     - 3800
     - 1.47
   * - 3. A PMOS mirror driven by an NMOS on sense
     - 4.15 (2.37, 0.30, 1.48)
     - 4.95
     - 4.00
     - 0.926, 0.912
     - 2000
     - 1.92
   * - 3. The same mirror in series with a PMOS gated by amp
     - 4.40 (2.61, 0.31, 1.49)
     - 5.22
     - 4.24
     - 0.937, 0.924
     - 1950
     - 1.87

Attempt 1 is the review's candidate (case R18). The stack turns on only once
firebar has fallen, which at 10 nA happens about 2 ns after the trip crossing,
when fire is about to rise anyway, and its gates add load to amp and firebar, so
200 nA and 1 uA get slower. Its off current at ff 70 C is 170 to 730 pA, above the
100 pA of row 5 on its own. Attempt 2 meets 3 ns at ss_cold, because the loop
through amp alone has one fast pole, and it saves 0.5 uW, because the node
crosses the first stage's conducting range quickly. But amp falls over the last
30 mV or so under the trip, so the feedback takes over at a level that depends on
the input: the charge of a period falls to 57.7 fC at 10 nA against 64.7 fC at
1 uA (63.1 and 66.8 fC as built), and the rate ratio to 0.89 against 0.92. At the leakage bench's top level it puts
nanoamperes into the node, which would also make a dark pixel fire. A longer
starving device or a cascode makes amp steeper only where the cascode is
saturated, and the cascode's pole slows 1 uA. Attempt 3 takes the feedback from
sense, which is steeper, but a sense level that turns an NMOS on lies a millivolt
or two under the trip only at ss; at ff the NMOS's lower threshold turns it on
earlier, and its off current at 70 C leaks nanoamperes into the mirror.

Two resizings were also run: a 0.15/1 um sense load gave 5.72 ns at 10 nA and
2.66 uW, and twice the current in the first stage and the sense stage gave 5.03
(3.23, 0.32, 1.49) ns at 10 nA, 4.22 ns at 200 nA and 3.38 ns at 1 uA for 4.20 uW.

Local capacitive loop in the amplifier
--------------------------------------

A review of the attempts above (cases G1 to G5 in the design review) found a
fourth candidate: a 2 fF MIM from firebar to amp, which closes a capacitive loop
amp, sense, firebar and back to amp, so that the first three stages regenerate on
their own small nets before fire moves, with no DC hysteresis. In the runs with
the drawn wiring it cut the 10 nA dead time at ss_cold from 6.79 to about 3.0 ns
measured from a held copy, with a rate ratio of 0.939 and 1.84 uW. On the bare
schematic through the spiking bench (``signoff sim ... spiking --schematic``) it
gave 3.81, 3.12 and 2.89 ns at ss_cold at 10 nA, 200 nA and 1 uA, against 4.73,
3.32 and 2.49 ns as built.

It was not adopted, and a review of it on the schematic at five corners (cases H1
to H8) showed why. The loop regenerates whenever the stages sit in their high
gain region, so a held copy fires below the DC trip, and how far below depends on
how fast the node approaches: 0.6 to 0.9 mV at ss_cold, and 1.75 mV at tt on a
0.25 mV/us ramp, with 0.029 mV (0.54 ns at 10 nA) between the two ramps of the
spiking bench. At tt the free node at 10 nA (50 mV/us) passed that level and fired
8.5 ns later, a dead time of 9.08 ns against 2.37 ns as built on the same bare
schematic. At tt, ss_hot, ff_cold and ff_hot a node held 1.5 to 2.4 mV under the
DC trip makes the amplifier oscillate, at 1 uA the loop is 0.3 to 0.4 ns slower,
and one start-up case at ff_hot stopped with "timestep too small". This is the
fold of the old latch again, in a capacitive form. It could not
have been drawn either: a trial drawing with the plate over the core's channel
and the shortest legal path from the top plate down to amp's track put 2.13 fF of
wiring on amp against the 1.5 fF that ``signoff/pixel_layout.toml`` holds it to
(the kit's 1.15 um MIM alone puts 0.28 fF on its top plate), with DRC and LVS
clean. The first
run of the new reference also showed that such a copy can fire while its node is
still on the fast approach, so the reference's slow ramp now starts 4 mV under the
array's trip level and its second ramp starts just under the level of the first
crossing.

What bounds the chain at ss_cold
--------------------------------

A first version of this section took the growth rate of the four-stage loop from
the time constants of the table above and found 1.75 per ns at ss_cold. The review
showed that this counts the Miller part at the stages' DC gain, where at the
growth rate each next stage's gain is near one (case G1). A transient of the
amplifier at its trip with the node free and a 10 aC kick grows at 3.05 per ns at
ss_cold and 4.27 per ns at tt, so the 4.25 ns from the trip to fire at 10 nA is
about 13 growth times: regeneration does not set it.

The lag does. At 10 nA, when the node crosses the trip, firebar is at 0.90 V
against its static 0.59 V and falls at about 50 mV/ns, and fire does not move
until 2.75 ns after the crossing, so the feedback capacitor acts late (case G2).
At ss_cold the two buffers draw only 2.6 and 3.2 uA at their thresholds, because
their threshold voltages add up to nearly the 1.14 V supply, and firebar and fire
carry 33 and 29 fF with their Miller parts; at tt the same nodes are about twice
as fast. At 200 nA and 1 uA the node runs ahead of amp and sense, and their lag is
set by the first two stages' bias currents, which are much the same at every
corner (case G3). Twice the current in the first stage brought 200 nA and 1 uA to
2.89 and 3.27 ns (schematic with wiring, from the DC trip) for 2.31 uW at 100 nA,
where row 6 allows 2 uW, and the first stage's energy per spike grows with its
trip current because its input conducts over the last 55 to 70 mV of every ramp.
Faster buffers at ss_cold alone would bring the 10 nA case down but not 200 nA and
1 uA. The reset's segment can lose about 0.55 ns with twice the width ramp's current
(case G4), which was not taken because its drift at ss_hot and code 15 was not run.

We see no change of this chain that meets 3 ns at ss_cold at all three currents
within rows 2, 5 and 6: what moves the 10 nA case (a feedback taken early in the
chain, a local loop) makes the charge or the trip depend on the input, and what
moves 200 nA and 1 uA costs first-stage current beyond row 6. The row stays open
with the figures of the spiking bench. A trip comparator biased only while the
node is within a few millivolts of its trip, or a budget of about 2.5 uW, would be
the next step.

Drawn one-shot core
-------------------

The one-shot is now drawn as a compact core beside the amplifier's, in short rows
with a channel of its own, its devices along its signal from fire (C-element
stacks, reset driver, pulse_b inverter, then the width and refractory timers with
their starved devices) and its two small MIMs over its left end. A first try that
put both cores on one row and one channel needed eight or nine tracks, lengthened
every amplifier column (amp 1.81 fF) and took over 11 minutes to route, so each
core now has its own track search. Extracted wiring, before and after: state_b
11.9 and 5.7 fF, width_pending 7.6 and 5.0 fF, ready 8.8 and 5.9 fF, width_ramp
8.6 and 4.5 fF, pulse 24.0 and 17.2 fF, pulse_b 14.0 and 8.2 fF; amp fell from
1.55 to 1.36 fF once the input's source, not its drain, faced the node's gate
column. ``signoff/pixel_layout.toml`` holds each of the one-shot's nets under a
limit a little above these. The feedback nets ready and width_pending must run
the length of the core in signal order; a folded core would shorten them.

The 2.25 um trim units overhang their TopMetal1 by 35 nm on each side, so the
array's pitch now keeps the TopMetal1 space between units, and the column of the
other node capacitors stands 0.2 um further out. A 1.6 um feedback capacitor left
a TopMetal1 sliver under the minimum width where its strip ends, so it stays at
2 um (6 fF).

Charge, trim step and power
---------------------------

The node at code 8 is larger than before (the 1 um input's gate, the 4 um
switch), which raised the charge at code 8 to 67.5 fC at tt against the 66 fC of
the typical row, and lowered the fitted trim step at ff_hot to 2.79% against the
project's 3% (whole sign-off of the first drawing, own run). A swing of 0.26 V with
2.45 um units met both but raised the power at 100 nA to 2.10 uW: at 100 nA the
amplifier's energy per spike grows with the node's capacitance, the spike rate
with a smaller charge, so the power goes as one over the swing. As built, the
swing is 0.29 V, the units 2.25 um and the feedback capacitor 6 fF: 64.9 fC and
1.98 uW at tt, and a step of 3.10% at ff_hot. All three sit within 2% of their
limits. The power figure was taken at code 8 and missed at the trimmed code
(next section).

Power at the trimmed code
-------------------------

The power row was closed at code 8, where the typical pixel is untrimmed at
64.9 fC and fires 7.7% less often than a trimmed pixel. The trim sets every
pixel near 60 fC, so the row binds at the code nearest 60 fC. On the extracted
pixel of commit 0fa514b at tt that is code 6 (60.29 fC), and the pixel took
2.036 uW there against 1.982 uW at code 8. The events bench now walks from
code 8 towards 60 fC at 100 nA and takes the power at the nearer of the two
codes on either side of it.

Most of the power does not depend on the rate. Per spike at code 6 the supply
gave 1023 fC (own run of the extracted pixel): 379 fC through the starving
device, 205 fC through the sense PMOS, 53 fC through the first buffer's PMOS and
134 fC through the req driver, of which the 100 fF line takes 120 fC. The first
stage draws its current while the node approaches the trip, still 24% of its
trip current 100 mV under it, and the sense stage conducts into its load over
the last 20 mV, up to 9 uA at the trip. Both scale with the node's capacitance
over the spike's charge, not with the rate.

Attempts, each an own run of the extracted netlist of commit 0fa514b with the
device sizes edited and the layout not redrawn: power at code 6 and 100 nA at tt
(with the charge where it moved), and the worst dead time of the spiking bench
at tt and ss_cold. A dead time that grows by more than a tenth at any corner is
not taken.

.. list-table::
   :header-rows: 1

   * - Change
     - Power (uW)
     - Dead time tt (ns)
     - Dead time ss_cold (ns)
   * - None
     - 2.035
     - 3.71
     - 6.00
   * - Sense load 0.15/3 um, and 0.15/4 um
     - 1.826, 1.725
     - not run
     - 6.71, 7.33
   * - Sense load 0.15/2.3 um
     - 1.952
     - 3.79
     - 6.23
   * - Starving device and the array's diode 0.26 um long
     - 1.969
     - not run
     - 6.39
   * - Input 2/0.5 um
     - 1.975 (61.08 fC)
     - 3.75
     - 6.04
   * - Input 2/0.5 um, starving device 0.25/0.13 um
     - 1.878 (61.07 fC)
     - 3.85
     - 6.21
   * - Input 1.5/0.35 um
     - 2.015 (60.51 fC)
     - 3.59
     - 5.80
   * - Sense PMOS 0.45 um, and 0.6 um
     - 1.922, 1.855
     - 3.81, 3.92
     - 6.12, 6.28
   * - Input 1.5/0.35 um, sense PMOS 0.45 um
     - 1.892 (60.46 fC)
     - 3.66
     - 5.89
   * - Input 1.5/0.35 um, sense PMOS 0.6 um
     - 1.819 (60.44 fC)
     - 3.75
     - 6.01
   * - Input 2/0.25 um, sense PMOS 0.45 um
     - 1.898 (60.68 fC)
     - 3.60
     - 5.76

A weaker sense load or a weaker or stiffer starving device saves power only by
slowing the chain. The shorter, wider input (same gate area) is more weakly
inverted, so its current falls faster under the trip (0.44 uA against 0.64 uA
100 mV under it) and its gm at the trip is higher, which also shortens the dead
time. The wider sense PMOS reaches the buffer's threshold at a higher amp (0.54 V
against 0.47 V), so the sense stage conducts over less of the ramp and the
starving device carries 2.64 uA at the trip instead of 2.72 uA. Together they
keep the dead time. We took the 1.5/0.35 um input with the 0.45 um sense PMOS;
the 0.25 um input was faster still, but with a 0.25 um channel and 0.2 fC more
at code 8, where the typical row has 1.4% left.

As drawn and extracted, the events bench at tt reads 1.894 uW at code 6
(60.46 fC) and 65.08 fC at code 8, and the spiking bench's dead time is 3.69,
5.92, 4.81, 3.04 and 3.11 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot
(against 3.71, 6.00, 4.88, 3.03 and 3.13 ns), with amp's wiring at 1.42 fF (own
runs of commit 102191f). The first stage carries 2.42 to 2.89 uA at its trip on
the schematic hillock. In the start-up deck, two runs at ff_cold then stopped
with "timestep too small" where the amplifier first fires on the supply ramp,
with the 1 ns step cap; at 0.5 ns every run completes.

The co-simulation stopped the same way, at 6.27 us, with its 0.5 ns cap. Whole
co-simulation runs at tt with caps of 0.45, 0.5, 0.55 and 0.6 ns (own runs) stopped
at 32.8, 6.27 and 39.0 us and completed at 0.55 ns on the present pixel, and on
the pixel of commit 0fa514b stopped at 94.1 and 21.4 us at 0.45 and 0.55 ns and
completed at 0.5 and 0.6 ns. Every stop fell where the amplifier switches after
a long step, so the earlier pixel passed at 0.5 ns by chance of its time grid.
With a 0.25 ns cap the run took over 18 minutes and was stopped; with backward
Euler a part run took 169 s to 6.6 us, against 44 s to 6.27 us with the
second-order method. With the retry the co-simulation at tt completed at 0.55 ns
in 17.5 minutes (own run), with the controller's code 5 against the model's 6.
Codes 5 and 6 give 59.0 and 60.8 fC on the transistors at 200 nA, about one count
either side of the target in a 64-spike window, so the two codes are close to a
tie for the controller. The co-simulation now runs again with
the next of 0.55, 0.6 and 0.45 ns when a run stops with "timestep too small",
prints the cap that completed, and fails on any other error or when every cap
stops.

Model over the trim codes
-------------------------

The model bench compared the model with the transistors at code 8 only, which
its fit held exactly. Compared at every code at 100 nA, the model fitted about
code 8 (groups from codes 7, 8, 9, 10 and 12) read -3.05% at code 0 at ss_hot
and -2.73 to -2.88% at code 0 at the other corners (own runs of the model bench
on commit 52f69a7). In the trim bench of the same circuits one ss_cold sample
landed at 61.82 fC against 61.8 fC: the model put code 5 at 61.11 fC and code 4
at 58.78 fC, where the transistors gave 61.82 and 59.30 fC.

Runs of all sixteen codes at 200 nA (own runs, extracted pixel of commit
62784ea at the five corners and six trim samples, and the schematic at tt) show
two things. The schematic's steps fall smoothly from 2.18 fC (code 0 to 1) to
1.79 fC (code 14 to 15), and groups plus a term in the code squared follow it
within 0.02 fC. We have still not isolated the cause of this curvature. The extracted
steps are irregular (2.45, 2.25 and 1.76 fC from codes 3, 4 and 5 at tt, 2.52 fC
from 7 to 8) with the same pattern at every corner and sample. The extraction
couples the groups' bottom plates to one another (3.3 fF between the two- and
four-unit groups, 3.8 fF between the four- and eight-unit groups), and a
floating plate takes part of that coupling as node capacitance only while the
other group is on. With the curvature taken, what is left is mostly a charge
for bits 1 and 2 both set (-0.80 fC on the sixteen-code run at tt).

The model's charge per spike is now q0, each set group's charge, a curvature
times the code squared and a charge for bits 1 and 2 together, fitted by least
squares over codes 0, 2, 5, 6, 8, 9, 12 and 15 at 200 nA. Over the eleven
sixteen-code runs this leaves at most 0.18 fC, and 0.11 fC over codes 3 to 9,
where the trim lands. Groups and curvature alone left 0.35 fC with all sixteen
codes and 0.47 fC with nine. The code set was chosen on those eleven runs among
sets of eight that hold codes 0, 8 and 15.

The fit needs eight runs at 200 nA against five, and the model bench sixteen at
100 nA. Each charge run now stops at its fourth spike, counted by XSPICE flip-
flops on the pulse, so the fit takes about 110 s a sample and the model bench
about 7 minutes a corner at tt (own runs). With the new fit the model bench
reads -0.30 to -0.31% at worst, at code 13, at every corner, the trim bench
58.86 to 60.91 fC over its thirty samples, the drift bench 0.006 to 0.064% and
the co-simulation a code offset of -1 (own runs of the fit before the
fourth-spike stop; the model bench at tt with the stop reads the same within
0.001%). The trim weights now compare each group's
charge with its binary share of the four groups' total, since the curvature is
not a group's: 3.97 to 4.81%. The mean step is the model's charge from code 0 to
15 over fifteen codes, 3.07% of code 8's charge at ff_hot against the project's
3% floor.

The clean-clone CI run of commit 55c521f took 49.9 minutes on 8 cores: the
specification's rows 31.2 minutes and the planted faults 17.8 minutes. The
co-simulation, the longest bench (15.9 minutes with its step caps), started only
at 15.3 minutes, once the spiking, events, start-up and thirty trim runs ahead of
it in the rows' order had gone through, and the trim bank's planted fault reran
the whole model bench at five corners, two at a time. The rows on the trim step
and groups now read a command bench of their own, ``model_fit``, which runs the
fit alone, so the fault reruns about 2 minutes a corner instead of 6 to 9.
