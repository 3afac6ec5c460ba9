Design notes
============

Each design failure met while building the pixel, with its cause and the fix
taken. Figures are from the schematic at tt unless a corner is named, and name
the bench that gave them.

Amplifier lag
-------------

The plan puts the second stage's threshold near vdd - 0.15 V, so that the
feedback engages after a small swing of the first stage's output, where that
output is still fast. With sg13_lv PMOS devices (|Vt| about 0.45 V) an inverter
on amp cannot switch that high: a weak pull-down only slows the output, and the
threshold stops near 0.77 V. The lag is then set by the first stage's time
constant at its trip, r1 x C_amp, because amp follows a slow ramp one time
constant late. An AC run at the trip gave r1 = 1.36 MOhm and C_amp = 5.9 fF
(8 ns) for the second attempt below; most of C_amp was the Miller capacitance of
the sense inverter, whose gain at its threshold is about 15.

The trip reference matters as much: the copy of the hillock that gives the trip
lags its own sweep by the same time constant, so a sweep at 25 mV/us read the
trip 0.1 mV high, which hides 2 ns of lag at 10 nA. The spiking bench sweeps at
13 mV/us, a quarter of the node's slope at 10 nA.

Recorded attempts on the dead-time row (row 1, 3 ns):

1. Two inverters, the second with a 0.15/4 um pull-down for a high threshold.
   The long gate loaded amp with about 8 fF; lag 3.6 to 5 ns at 1 uA in a
   hillock-only run.
2. Second stage as a minimum inverter with a stacked pull-down, followed by two
   inverters that drive the feedback capacitor; first stage at 3 uA with a
   0.4/2 um input. Spiking bench: 4.6 ns at tt, 6.7 to 8.6 ns over the other
   corners (whole sign-off run).
3. Sense stage cascoded (PMOS on amp, PMOS cascode with its gate at vss, 1 uA
   NMOS load), which removes the Miller capacitance (C_amp 1.9 fF); first stage
   at 5 uA with short starving devices, r1 about 0.75 MOhm at the trip. Spiking
   bench: 2.77 ns at tt, which meets the row; about 5 ns at ss_cold (with the
   0.26 um input, before it was lengthened for leakage).

The row stays open at the slow corners.

Trip and leakage
----------------

The first version of attempt 3 had a 0.15/0.26 um input NMOS. Its trip fell to
0.42 V at ff 70 C, vreset to 0.12 V, and the reset NMOS leaked 209 pA at the top
of the swing (leakage bench: 227 pA, against 100 pA). A 0.7 um input keeps the
trip at 0.47 V there; the leakage bench reads 46 pA at ff_hot, at the cost of
about 0.4 ns of lag.

Reset charge at the end of the pulse
------------------------------------

The reset NMOS (2.5/0.35 um) leaves about 4.6 fC on the node as it turns off,
a step of -23 mV that took the node out of the 10 mV band at the pulse's end. A
half-size dummy on pulse_b cancelled the step to -5 mV, but its gate sits at
1.2 V over the node and its tunnelling current put 84 pA into the node at tt
(leakage bench). The dummy was removed. The dead time now ends at the node's
last entry into the band before the pulse starts to fall (0.9 vdd), and the step
that follows is reported on its own as ``reset_step_mv`` (-17 mV). The step is
a fixed part of the charge per spike, which the trim absorbs; its drift is held
by the drift row.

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

Run time
--------

A tran step of 100 ps capped the internal step at 100 ps, and the spiking bench
took 456 s. Steps of 1 ns (10 nA) and 0.2 ns (200 nA, 1 uA) bring it to about
50 s with the same figures.

One-shot and handshake
----------------------

On a supply ramp a long, weak keeper in the one-shot's C-element beat the PMOS
stack at low supply, and the block woke up firing. The keepers now connect
through the fire devices, and a 1.5 fF MIM from state_b to vdd starts the block
idle.

Driving req from the latch's state_b let a pulse that overlapped ack raise req
while ack was high. req now follows state, so ack wins.
