# keenspike

keenspike is the pixel front end of a direct-electron detector for 4D-STEM, in IHP SG13G2 at 1.2 V. The sensor current charges an integrating node; each time the node has taken 60 fC an axon-hillock amplifier fires, a one-shot resets the node locally, and a request latch raises an address event on a four-phase handshake. At 1 uA the pixel fires at 16.7 MHz. A 4-bit MIM trim sets the charge per spike, and a SystemVerilog controller in the array periphery finds the trim code from a 200 nA reference current. The controller is clocked at 50 MHz, since its window of 15 clock cycles per expected spike sets the 60 fC target with the 200 nA reference.

```
           vbias_amp  vsource     vbias_oneshot
                 |       |              |
 sensor   +------+-------+  fire  +-----+------+  pulse  +-----------+
 current  |   hillock    |------->|  oneshot   |-------->| handshake |--> req
 -------->| starved stage|        | C-element, |         |  latch    |<-- ack
    |     | + sense stage|<-------| width and  |         +-----------+
    |     +--Cfb---------+ pulse, | refractory |
  node -------+            pulse_b+-----+------+
    |                                   | pulse
    +--- integrator: main MIM, reset NMOS to vreset
    +--- trim_bank: 1/2/4/8 MIM units, switches to vreset, trim[3:0]
```
The first stage is a wide, weakly inverted input NMOS against a PMOS current source that copies the array's mirror, so it carries 2.4 to 2.9 uA at its trip over the corners and its current falls steeply under the trip. The input's source is the array's line vsource, which the array servoes so that the stage trips at a node level of 0.55 V at every corner; the node resets to 0.26 V. A sense stage and two inverters drive the 6 fF feedback capacitor. The pulse resets the node, pulls the first stage's output up and resets the sense node, so the feedback capacitor's down kick lands while the switch is on. One inverter drives the reset switch from the one-shot's C-element, and the pulse lasts at least its starved minimum width, about six time constants of the node's reset at ss 70 C, and never ends while fire is high.

![Layout of the pixel, 75 x 19 um](doc/pixel_layout.png)

The layout (drawn by `layout/pixel.py` with the kit's PCells) has the transistors in two rows with the amplifier and the one-shot as compact cores in the middle, each in short rows with a local channel of its own, the trim bank's 15 units and a dummy as a 4x4 common centroid over the trim switches and integrator, and the other MIM capacitors over the rest. The node runs on its own track between grounded tracks.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row at every corner with its source, the plots and the trim yield; `make datasheet` writes it from the last whole sign-off and the yield records. The table below gives the worst figure of each row from the clean-clone `.ci/run` of commit 55c521f (49.9 minutes on 8 cores, with an empty HOME and the clone under a path with capitals), on the extracted layout (capacitance only) unless the row says otherwise; the datasheet is made from that run. It ended SIGNOFF OPEN for the specification's rows (the dead time alone is pending), caught all four planted faults, and ended SIGNOFF PASS for `signoff/pixel_layout.toml`.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| Charge per event at 100 nA, code 8 (fires_typical) | 54 to 66 fC | 65.1 fC | tt | extracted | met |
| Handshakes per node reset at 10 nA, 100 nA and 1 uA | exactly 1 | 1 | every corner | extracted | met |
| Handshakes per node reset, ten mismatch samples | exactly 1 | 1 | tt | extracted | met |
| Amplifier edges per spike at 10 nA, 200 nA and 1 uA | exactly 2 | 2 | every corner | extracted | met |
| First-stage current just under the trip (2.8 uA design) | 2.24 to 3.36 uA | 2.42 to 2.89 uA | ss_cold to ff_cold | schematic | met |
| First event after the supply ramp | at most 1 us | 0.57 us | ss_hot | extracted | met |
| 1. Dead time, worst of 10 nA, 200 nA and 1 uA | at most 3 ns | 5.92 ns (3.69 ns at tt) | ss_cold | extracted | open, missed at every corner |
| 2. Rate at 1 uA over 100 times the rate at 10 nA | 0.92 to 1.08 | 0.950 | ss_hot | extracted | met |
| 3. Trimmed charge per spike, ten samples a corner | 58.2 to 61.8 fC | 58.86 to 60.91 fC | tt, ss_cold, ff_hot | extracted, code from the model | met |
| 3. Controller's code less the model's | -1 to 1 | -1 | tt | extracted and RTL | met |
| 4. Drift of the trimmed charge, 0 to 70 C | at most 3% | 0.06% | ss_cold | extracted, code from the model | met |
| 5. Node leakage with no input | at most 100 pA | 5.9 pA | ff_hot | extracted | met |
| 6. Supply power at 100 nA, at the code nearest 60 fC (code 6, 60.46 fC) | at most 2 uW | 1.89 uW | tt | extracted | met |
| 7. Model rate at 100 nA against the transistors, worst of all sixteen codes | within 3% | -0.31% (code 13) | ss_cold | model against extracted | met |
| Mean trim step over the charge at code 8 | 3 to 5% | 3.07% | ff_hot | model fit | met |
| Trim groups against their binary shares | at most 15% | 4.8% | ff_cold | model fit | met |
| Charge noise per spike over 60 fC | at most 1% | 0.22% (838 e rms) | ss_hot | estimate from .noise | met |
| Controller's bench and reset test | no failure, 100 checks | 0 of 326 | | RTL | met |
| Controller's flow at 50 MHz, slow and fast, 5% derate | no negative slack, no violation | setup 4.51 ns, hold 0.073 ns, 0 violations | | routed controller | met |
| (a) Dead time, stretch | at most 2 ns | 5.92 ns | ss_cold | extracted | missed |
| (b) Charge spread before trim, stretch | sigma/mean at most 3% | 2.96% over 30 samples | tt | extracted | met |

The dead time runs from the node's first rising crossing of the static trip, taken in the same deck from a second extracted pixel whose node a source holds and ramps at 0.25 mV/us near the trip; the bench prints the reference's resolution (at most 0.003 mV, 0.06 ns at 10 nA). The earlier reference, ramped at 5 mV/us, read 0.03 to 0.04 mV late and so the 10 nA dead time up to 0.9 ns short. At ss_cold and 10 nA the dead time splits into 4.18 ns from the trip to fire, 0.30 ns from fire to the reset switch on and 1.44 ns until the switch is off with the node settled. The design notes give the loads of the timing chain at its trip, three attempts with current feedback into the node, and the bound that keeps 3 ns at ss_cold out of reach within the power, leakage and rate rows. The first-stage current comes from the hillock block bench on the schematic. The supply power is taken at the code that the events bench finds nearest 60 fC on the transistors at 100 nA, walking from code 8, and code 8 itself gives 65.1 fC there.

The charge noise per spike is an estimate from `.noise` (ngspice's devices are silent in transient): the first stage's input-referred noise over its bandwidth at the static trip, on the extracted node's capacitance, with the node's kT/C at the reset.

### Pixel model

`model/pixel.va` (OpenVAF, built by `make model`) integrates the spike phase at f = I / (Q(code) + I T), with I the input less the node leakage, clamped smoothly at zero, and T the time lost per spike (printed as model.lost_time_ns, from 200 nA and 1 uA, like the spiking bench's lost_time_ns; not the dead time of row 1). Q is the charge of code 0 plus each set trim group's charge, a curvature times the code squared (the charge per code is concave) and a charge for trim bits 1 and 2 both set, which takes the coupling between the groups' floating bottom plates in the drawn bank. req rises once per whole cycle of phase. The model bench fits it at each corner from the extracted pixel: codes 0, 2, 5, 6, 8, 9, 12 and 15 at 200 nA by least squares, code 8 at 1 uA for T, and the node held at three levels with no input for the leakage. It then agrees with the transistors at 100 nA within 0.31% at every one of the sixteen codes at every corner, worst at code 13.

The trim, drift and co-simulation benches fit the model to each sample's own transistor runs, find the code with the controller's nearest-code search on the model (windows of 1024 expected spikes) and then measure the transistors at that code.

### Trim yield

`make yield` runs the trim bench's ten mismatch samples at tt, ss_cold and ff_hot, draws 100 model pixels a corner from their mean and covariance, and lets the controller (RTL through d_cosim) trim each one. In the run recorded in `doc/trim_yield.csv` (commit 3c48d5f, run with `--jobs 8`), all 300 draws landed within 3% of 60 fC (58.72 to 61.31 fC); the controller's code equalled the Python search's in 297 of 300 draws, and in the other 3 (ss_cold and ff_hot) it took the code one above, with 60.79 to 61.28 fC; those draws were not examined one by one for ties between windows.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help` is its manual). `signoff run signoff/keenspike.toml` simulates every bench at every corner of the specification and holds each figure to the locked limits in `signoff/keenspike.limits.toml`, an exact copy of the locked file. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list; that is not a sign-off.

## Building and testing

On a fresh clone, two commands set up and check the project: `make test` installs the Python packages that the project imports (`make deps`, from `requirements.txt`), builds the co-simulation and the model and runs the unit tests, and `make` runs the whole sign-off.

```
make test          # Python packages, unit tests, with the co-simulation and model builds
make               # Python packages and the whole sign-off on every configuration in signoff/
make deps          # the Python packages alone
make model         # build/model/pixel.osdi from model/pixel.va
make layout        # build/layout/pixel.gds from layout/pixel.py and circuits/
make layout-plot   # doc/pixel_layout.png
make sim BENCH=spiking CORNER=tt   # one bench at one corner while designing
make flow          # the controller through OpenROAD-flow-scripts into build/flow
make yield         # trim yield on the model, doc/trim_yield.csv and .png
make datasheet     # doc/datasheet.rst and its plots, from the last make and make yield
```

`.ci/run` installs make where it is missing and the Python packages (`make deps`), builds the co-simulation, the model and the layout, runs `make test`, then `signoff run` on each configuration side by side, each into its own log (`build/signoff/NAME.log`, printed when both have ended), and prints `signoff/pending`. The sign-off runs the controller's flow and testbench as command benches of its own. The model bench compares the model with the transistors at all sixteen codes; a second command bench, `model_fit`, runs the fit alone for the rows on the trim step and groups, so that the planted fault on the trim bank reruns only the fit. `signoff/keenspike.toml` holds every row of the specification and simulates the extracted pixel; `signoff/pixel_layout.toml` (kind analog) holds the pixel's DRC, LVS, area and the wiring of the amplifier's and the one-shot's nets. `benches/noise.sp` estimates the charge noise per spike from `.noise` (a project row holds it under 1% of 60 fC). Two decks serve design work and judge no row: `benches/power.sp` splits the supply power at 100 nA by block on the schematic (`signoff sim signoff/keenspike.toml power --corner tt --schematic`), and `benches/reset_level.sp` prints the node's level at the reset switch's opening and the charge at codes 0 and 15.

Tools expected on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library (d_cosim, ivlng), OpenVAF, Icarus Verilog 13, KLayout 0.30 with the kit's PCells, Magic and Netgen (used by `signoff` for extraction and LVS), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (slang front end), the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make, and Python 3.11 with pip.

## Pixel ports

| Port | Direction | Description |
|---|---|---|
| node | analog | sensor electrode and integrating node |
| vreset | bias | reset level, 0.29 V under the trip level (0.26 V in the benches), from a temperature-stable reference |
| vsource | bias | source of the first stage's input, servoed by the array so that the amplifier trips at 0.55 V; carries the first stage's current |
| vbias_amp | bias | PMOS gate from the array's 5 uA mirror (0.5/0.13 um diode), sets the first stage's 2.8 uA |
| vbias_oneshot | bias | NMOS gate from the array's 3 uA mirror (0.5/2 um diode), starves the one-shot delays |
| trim0 to trim3 | input | trim code, static, trim3 is the MSB |
| req | output | request, active high, four-phase |
| ack | input | acknowledge, active high |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |

After power-up the first request can come with no spike, and until the one-shot's bias line has settled one reset can raise two requests, so the array counts events from 1 us after the supply is up.

The array holds the amplifier's trip at a fixed node level and resets the node 0.29 V under it, both from a temperature-stable reference, with source impedances that let the node settle within the pulse (the benches use 200 ohm and 1 pF for each). It finds the level of vsource with three servo loops on sixteen-fold copies of the amplifier's devices: a self-biased copy of the first buffer gives its threshold, a copy of the sense stage held at that threshold gives the level of amp there, and a copy of the first stage with its gate at the trip level is held at that level of amp by moving its source line. vsource carries the first stage's current, about 0.55 uA per pixel on average at 100 nA, and the trip moves 1.2 mV for each mV on it, so the array must feed and sense it like a supply: its resistance to the sense point times the number of pixels on it should stay under about 7 kohm, which keeps the spread of the trip along a column under 1% of the charge.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | the pixel, one block a file: integrator, hillock, oneshot, handshake, trim_bank, and the top in pixel.spice |
| benches/ | ngspice decks, the array-side bench models and the pixel's bench setting |
| keenspike/ | Python measurements, trim search, model fit, the command benches, trim yield and datasheet generators |
| model/ | the pixel's Verilog-A model |
| rtl/ | the trim controller and its d_cosim wrapper |
| tb/ | the controller's self-checking testbench and its behavioural pixel |
| flow/ | the controller's OpenROAD flow configuration, constraints and run script |
| layout/ | the klayout.db script that draws the pixel, its plot and a wiring report |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, trim yield records and plots |
| tests/ | unit tests, test cases and planted faults |
