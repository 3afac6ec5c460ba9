# keenspike

keenspike is the pixel front end of a direct-electron detector for 4D-STEM, in IHP SG13G2 at 1.2 V. The sensor current charges an integrating node; each time the node has taken 60 fC an axon-hillock amplifier fires, a one-shot resets the node locally, and a request latch raises an address event on a four-phase handshake. At 1 uA the pixel fires at 16.7 MHz. A 4-bit MIM trim sets the charge per spike, and a SystemVerilog controller in the array periphery finds the trim code from a 200 nA reference current.

```
             vbias_amp            vbias_oneshot
                 |                      |
 sensor   +------+-------+  fire  +-----+------+  pulse  +-----------+
 current  |   hillock    |------->|  oneshot   |-------->| handshake |--> req
 -------->| starved stage|        | C-element, |         |  latch    |<-- ack
    |     | + sense stage|<-------| width and  |         +-----------+
    |     +--Cfb---------+ pulse_b| refractory |
  node -------+                   +-----+------+
    |                                   | pulse
    +--- integrator: main MIM, reset NMOS to vreset
    +--- trim_bank: 1/2/4/8 MIM units, switches to vreset, trim[3:0]
```

## Results

Figures from the schematic (estimated wiring, no layout yet), produced by `signoff run signoff/keenspike.toml`; where a row is judged at several corners the table gives the worst. The full per-corner table is written to `build/signoff/keenspike/spec/table.md` by each run.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
RESULTS_TABLE

Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help` is its manual). `signoff run signoff/keenspike.toml` simulates every bench at every corner of the specification and holds each figure to the locked limits in `signoff/keenspike.limits.toml`, an exact copy of the locked file. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list; that is not a sign-off.

## Building and testing

```
make test          # unit tests of the measurements and the trim search, and the co-simulation build
make               # the whole sign-off on every configuration in signoff/
make sim BENCH=spiking CORNER=tt   # one bench at one corner while designing
```

`.ci/run` installs the Python packages it needs, runs `make test`, then `signoff run` on each configuration, and prints `signoff/pending`.

Tools expected on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library (d_cosim, ivlng), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make, and Python 3.11 with numpy and pytest.

## Pixel ports

| Port | Direction | Description |
|---|---|---|
| node | analog | sensor electrode and integrating node |
| vreset | bias | reset level: the array's replica of the first stage less 0.30 V |
| vbias_amp | bias | PMOS gate from the array's 3 uA mirror, starves the first stage |
| vbias_oneshot | bias | NMOS gate from the array's 3 uA mirror, starves the one-shot delays |
| trim0 to trim3 | input | trim code, static, trim3 is the MSB |
| req | output | request, active high, four-phase |
| ack | input | acknowledge, active high |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |

vreset must track the trip voltage of a replica of the first stage (starving PMOS 0.5/0.5 um from the vbias_amp mirror, input PMOS 0.3/0.13 um, input NMOS 0.4/2 um, input tied to output) less a temperature-stable 0.30 V, with a source impedance that lets the node settle within the pulse (the benches use 200 ohm and 1 pF).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | the pixel, one block a file: integrator, hillock, oneshot, handshake, trim_bank, and the top in pixel.spice |
| benches/ | ngspice decks, the array-side bench models and the pixel's bench setting |
| keenspike/ | Python measurements, trim search and the command benches |
| rtl/ | the trim controller and its d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests, test cases and planted faults |
