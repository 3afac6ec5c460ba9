# keenspike

keenspike is the pixel front end of a direct-electron detector for 4D-STEM, in IHP SG13G2 at 1.2 V. The sensor current charges an integrating node; each time the node has taken 60 fC an axon-hillock amplifier fires, a one-shot resets the node locally, and a request latch raises an address event on a four-phase handshake. At 1 uA the pixel fires at 16.7 MHz. A 4-bit MIM trim sets the charge per spike, and a SystemVerilog controller in the array periphery finds the trim code from a 200 nA reference current.

```
             vbias_amp            vbias_oneshot
                 |                      |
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

The first stage is an input NMOS against a PMOS current source that copies the array's mirror, so it carries 2.2 uA at its trip at every corner. A cascoded sense stage and two inverters drive the 6 fF feedback capacitor. The pulse resets the node, pulls the first stage's output up and resets the sense node, so the feedback capacitor's down kick lands while the switch is on; the pulse lasts at least its starved minimum width and never ends while fire is high.

![Layout of the pixel, 76 x 18 um](doc/pixel_layout.png)

The layout (drawn by `layout/pixel.py` with the kit's PCells) has the transistors in two rows with the amplifier as a compact core in the middle, the trim bank's 15 units and a dummy as a 4x4 common centroid over the trim switches and integrator, and the other MIM capacitors over the rest. The node runs on its own track between grounded tracks.

## Results

All figures below are from the extracted layout (capacitance only) and come from the whole `.ci/run` made on a clean clone of commit 9f2cfdd, which differs from this one only in the planted fault's patch and in documents. Where a row is judged at several corners the worst is given, with its corner; the per-corner figures of every run are written to `build/signoff/keenspike/spec/table.md` and `values.csv`. That run ended SIGNOFF OPEN for the specification's rows and SIGNOFF PASS for `signoff/pixel_layout.toml` (zero DRC errors, LVS match, 1416 um2), while its fault check failed on the old form of the trim fault, which is mended here.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Charge per event at 100 nA, code 8 (fires_typical) | 54 to 66 fC | 63.0 fC | tt | met |
| Handshakes per node reset at 10 nA, 100 nA and 1 uA | exactly 1 | 1 | every corner | met |
| Handshakes per node reset, ten mismatch samples | exactly 1 | 1 | tt | met |
| Amplifier edges per spike at 10 nA and 1 uA | exactly 2 | 2 | every corner | met |
| First-stage current at the trip (2.2 uA design) | 1.76 to 2.64 uA | 1.78 to 2.37 uA | ss_cold to ff_cold | met |
| First event after the supply ramp, node and latch from either rail | at most 1 us | under 0.65 us | every corner | met |
| 1. Dead time | at most 3 ns | 7.45 ns (4.73 ns at tt) | ss_cold | open, missed at every corner |
| 2. Rate at 1 uA over 100 times the rate at 10 nA | 0.92 to 1.08 | 0.9224 | ss_hot | met |
| 3. Trimmed charge per spike | 58.2 to 61.8 fC | stand-in only | tt, ss_cold, ff_hot, 10 samples | open, the model does not exist yet |
| 3. Controller's code less the model's | -1 to 1 | stand-in only | tt | open, the model does not exist yet |
| 4. Drift of the trimmed charge, 0 to 70 C | at most 3% | stand-in only | tt, ss_cold, ff_hot | open, the model does not exist yet |
| 5. Node leakage with no input | at most 100 pA | 83.9 pA | ff_hot | met |
| 6. Supply power at 100 nA | at most 2 uW | 1.89 uW | tt | met |
| 7. Model rate against the transistors | within 3% | not built | | open |
| (a) Dead time, stretch | at most 2 ns | 7.45 ns | ss_cold | missed |
| (b) Charge spread before trim, stretch | sigma/mean at most 3% | 9.3% over 30 samples | tt | missed |

The stand-in code comes from a straight line through the sample's own charge at codes 4 and 12 at 200 nA, searched with the same nearest-code rule as the controller; those figures are printed as `fit_*` and judge no row. The controller's own bench and reset test and its OpenROAD flow are not built yet. The dead time is set by the first stage's lag, which the power row holds to 2.2 uA, and by the one-shot's drawn wiring (design notes).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help` is its manual). `signoff run signoff/keenspike.toml` simulates every bench at every corner of the specification and holds each figure to the locked limits in `signoff/keenspike.limits.toml`, an exact copy of the locked file. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list; that is not a sign-off.

## Building and testing

```
make test          # unit tests of the measurements and the trim search, and the co-simulation build
make layout        # build/layout/pixel.gds from layout/pixel.py and circuits/
make layout-plot   # doc/pixel_layout.png
make               # the whole sign-off on every configuration in signoff/
make sim BENCH=spiking CORNER=tt   # one bench at one corner while designing
```

`.ci/run` installs the Python packages it needs, builds the co-simulation and the layout, runs `make test`, then `signoff run` on each configuration, and prints `signoff/pending`. `signoff/keenspike.toml` holds every row of the specification and simulates the extracted pixel; `signoff/pixel_layout.toml` (kind analog) holds the pixel's DRC, LVS, area and the amplifier's wiring.

Tools expected on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library (d_cosim, ivlng), Icarus Verilog 13, KLayout 0.30 with the kit's PCells, Magic and Netgen (used by `signoff` for extraction and LVS), the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make, and Python 3.11 with numpy and pytest.

## Pixel ports

| Port | Direction | Description |
|---|---|---|
| node | analog | sensor electrode and integrating node |
| vreset | bias | reset level: the amplifier's static trip, found on the array's replica, less 0.30 V |
| vbias_amp | bias | PMOS gate from the array's 5 uA mirror (0.5/0.13 um diode), sets the first stage's 2.2 uA |
| vbias_oneshot | bias | NMOS gate from the array's 3 uA mirror (0.5/2 um diode), starves the one-shot delays |
| trim0 to trim3 | input | trim code, static, trim3 is the MSB |
| req | output | request, active high, four-phase |
| ack | input | acknowledge, active high |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |

vreset must track the amplifier's static trip (the node voltage at which fire crosses half the supply) less a temperature-stable 0.30 V, with a source impedance that lets the node settle within the pulse (the benches use 200 ohm and 1 pF). The benches' array model finds the trip with two servo loops on sixteen-fold copies of the amplifier's devices: one holds a copy of the sense stage at half the supply, the other holds a copy of the first stage's output at the level that loop finds. A copy of the first stage with its input tied to its output misses the trip by up to 22 mV at ff 70 C and drifts 8 mV over temperature.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | the pixel, one block a file: integrator, hillock, oneshot, handshake, trim_bank, and the top in pixel.spice |
| benches/ | ngspice decks, the array-side bench models and the pixel's bench setting |
| keenspike/ | Python measurements, trim search and the command benches |
| rtl/ | the trim controller and its d_cosim wrapper |
| layout/ | the klayout.db script that draws the pixel, its plot and a wiring report |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests, test cases and planted faults |
