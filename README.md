# spequad

spequad is the synchronous demodulator of the bioimpedance channel of a
wearable monitor. It is a current-mode quarter-square four-quadrant
multiplier that multiplies the electrode voltage x by a 250 kHz sine
carrier y, on IHP SG13G2 sg13_lv devices, one supply of 1.08 to 1.32 V and
0 to 85 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The two V-I converters each deliver two copies (a, b) of both output
currents. The carrier's converter (vi_carrier) runs at a larger current
than the x converter (vi_conv), for a lower third harmonic. The adder-subtractor for the sum takes x and y straight, the one
for the difference takes y crossed, and the output stage turns the
difference of the two squarer currents into a voltage.

```
 xp,xn --> vi_conv x --+-- a copies ------------------> add_sub sum  --> squarer 1 --sq1--+
                       +-- b copies ----------+                                          +--> out_stage --> out
 yp,yn --> vi_carrier --+- a copies ----------|-------> (sum)                             |
                       +-- b copies, crossed -+-------> add_sub diff --> squarer 2 --sq2--+
 bias_ref --> pbias, nbias, vcg, nsink, ncent to every block
```

The demodulator pair spequad_iq gives both products that a bioimpedance
channel needs, in phase (resistance) and in quadrature (reactance). It
holds two copies of the signal path, each with its own x converter,
y converter and core. The electrode pins drive both x converters, yi
carries the sine carrier and yq the cosine, and one bias_ref feeds both
channels, so both gains follow one current.

```
 xp,xn ---+--> vi_conv x, I ------------+--> spequad_core I --> outi
          |    yip,yin --> vi_carrier I -+
          |
          +--> vi_conv x, Q ------------+--> spequad_core Q --> outq
               yqp,yqn --> vi_carrier Q -+
 bias_ref --> pbias, nbias, vcg, nsink, ncent, psq to both channels
```

## 2. Results

The figures below come from one sign-off run of each configuration
(signoff 1.6c, `signoff run signoff/NAME.toml`, on the netlists of the
present design). spequad_iq.toml and spequad_core.toml end in SIGNOFF
PASS, and spequad.toml and crossings.toml in SIGNOFF OPEN, each with one
measured miss on the open list. In spequad.toml and spequad_iq.toml the
multiplier cores are simulated from their drawn and extracted layout,
with the bias reference and the V-I converters as schematics, which is
why signoff marks these rows "on the schematic". The model rows compare
the Verilog-A model with those transistors. Corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C, wcs) and fast (ff, 1.32 V, 85 C, bcs).

The figures of spequad are given in the next table.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| In-phase output (mV) | at least 55 | 94.2 | 117.6 | 61.6 |
| In-phase output over FS | 0.47 to 0.53 at typical | 0.507 | | |
| Full-scale output FS (mV) | none, design target 210 at typical | 185.7 | 230.1 | 122.5 |
| Quadrature rejection (dB) | at least 30 | 41.0 | 41.4 | 38.9 |
| THD, x 100 kHz full scale (%) | at most 2 (stretch 1 at typical) | 0.77 | 1.26 | 0.41 |
| x-path bandwidth (MHz) | at least 20 (stretch 50) | 32.2 | 29.0 | 35.1 |
| Harmonic rejection, x at 2 and 3 times the carrier, worst phase (dB) | at least 40 | 46.1 | 43.4 | 53.1 |
| Harmonic error over mismatch, mean + 3 sigma of 30 samples (%) | at most 1 at slow and fast | | 1.21 (open) | 0.71 |
| Supply current (uA) | at most 300 at typical | 295.4 | | |
| TIA phase margin (deg) | at least 45 | 63.4 | 62.7 | 63.8 |
| Centring servo phase margin (deg) | at least 45 | 65.1 | 67.5 | 65.4 |
| Start-up time after a 10 us ramp (us) | at most 20 | 11.0 | 14.0 | 10.6 |
| Quiescent output less VDD/2 (mV) | within 50 | -6.6 | 1.4 | -20.8 |
| Quiescent output sigma, 30 samples (mV) | at most 20 | 17.6 | 17.2 | 16.1 |
| x signal on vcg (V/V) | at most 0.025 | 0.0006 | 0.0007 | 0.0006 |
| Model against transistors, 8 phases (% of FS) | at most 3 at typical | 0.490 | 0.504 | 0.506 |
| Model x and y offsets (mV) | within 5 | 0.000 | 0.000 | 0.000 |
| rppd share of x-path noise power (%) | at least 1 at typical | 4.8 | | |
| Power-down current, pd at 90 % of vdd (uA) | at most 1 | 0.034 | 0.018 | 0.48 |
| Wake time from pd falling (us) | at most 20 | 4.0 | 6.4 | 3.7 |

Over 100 fixed-seed mismatch samples at slow and at fast every sample
keeps quadrature rejection above 30 dB (33.8 dB least). Feedthrough at
slow, 1.08 V, over 100 samples: 100 of 100 stay below 5 % of FS for x
and for y at 0 and 85 C, against at least 95. The three circuit faults
are caught: the start-up detector on pbias by the startup row, a V-I
tail source one finger short by the x offset of the fitted model, and
the start-up pull-up gated by pdb instead of pdr by the wake row. The
50 MHz bandwidth stretch goal is missed.

The power-down pin pd (active high, CMOS levels) stops either top. In
power-down out rests at the level of its load, and the IP draws the
current in the table from vdd and from that load. A channel that
measures for 10 ms in every second draws 3.0 uA on average at typical.

The figures of the demodulator pair spequad_iq are given in the next
table. Its rows are the project's own.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| In-phase output, weaker channel (mV) | at least 55 | 94.1 | 117.5 | 61.5 |
| Quadrature rejection, worse channel (dB) | at least 30 | 49.3 | 46.0 | 46.0 |
| Phase error, atan2(Q, I) less the phase of x (deg) | within 1 | 0.18 | 0.22 | 0.28 |
| Gain balance FS_Q / FS_I - 1 (%) | within 0.2 | 0.000 | 0.000 | 0.000 |
| Gain balance sigma, 30 samples (%) | at most 1 at slow and fast | | 0.71 | 0.63 |
| Crosstalk from yi into outq (% of in-phase) | at most 1 | 0.0000 | 0.0000 | 0.0000 |
| Supply current, zero input (uA) | at most 540 at typical | 520.8 | | |
| Start-up time after a 10 us ramp (us) | at most 20 | 12.8 | 14.6 | 12.1 |
| x signal on vcg (V/V) | at most 0.025 | 0.0007 | 0.0008 | 0.0007 |
| Centring servo phase margin (deg) | at least 45 | 69.1 | 71.1 | 69.4 |
| Power-down current, pd at 90 % of vdd (uA) | at most 1 | 0.067 | 0.036 | 0.85 |
| Wake time from pd falling (us) | at most 20 | 6.1 | 7.3 | 6.1 |
| I/Q model against transistors, 8 phases (% of FS) | at most 3 at typical | 0.49 | | |

The planted fault of the pair, its Q channel's y converter on the
in-phase carrier pins, is caught by the gain balance row (-100 %).

The drawn core (signoff/spequad_core.toml), 406.42 um by 96.6 um with
every power-down device, has no DRC error in the kit's KLayout deck,
matches its netlist in LVS, keeps every N+ area within 10.63 um of a
substrate tie and every space beside wide metal 0.06 um above its rule,
by the project's own measurement. Both layout faults are caught. The
schematic rows at the locked corners and seven crossings of process,
supply, temperature and passives (signoff/crossings.toml) are met, with
a bandwidth of 26.7 MHz or more, saturation margins of 53.6 mV or more
and wake times of 6.4 us (spequad) and 8.2 us (pair) or less, except
the quiescent sigma at ff, 1.32 V, 0 C, bcs (20.8 mV against 20 mV).
The pair's phase error there is +0.14 deg. The datasheet gives the
whole set, the model's records and the noise estimate. signoff/pending
lists what is open: that quiescent sigma, the harmonic error over
mismatch at slow, and the parts not built yet (the layout of the other
blocks and of both tops).

## 3. Use

`make` alone builds the netlists from xschem, the layout, the compiled
model and a Python environment in build/venv from requirements.txt. After
it, the `signoff sim` and `signoff run` commands that the datasheet gives
work in any shell, since every script of the configurations runs
build/venv/bin/python. The make targets below do the same set-up
themselves.

| Command | What it does |
|---|---|
| `make demod` | Main job: the demod testbench at the typical corner, printing its figures |
| `make layout` | Draws the leaves and the core with Magic into build/layout, and writes the netlist that LVS compares with |
| `make crossings` | Each block's shortest bench, the wake bench, and the start-up, servo, demodulation and wake benches of the pair, once at every crossing of signoff/crossings.toml, outside CI |
| `make model` | Compiles model/spequad.va with OpenVAF into build/model/spequad.osdi |
| `make records` | Fits the model at typical, then its phase sweep (64 phases), DC grid and x-path spectrum, and THD against amplitude on the transistors, into doc/records and doc/figures |
| `make iq-sweep` | Fits the I/Q model of the demodulator pair at typical, then sweeps it over 64 phases into doc/records and doc/figures |
| `make plots` | Datasheet plots from the last whole run of signoff/spequad.toml and a schematic bandwidth run |
| `bash .ci/run` | Installs what CI uses, runs `make demod` as a new user would, `make` and one `signoff sim` in its own shell, then `make check`: netlists, layout, pytest, `signoff run` on each configuration in signoff/ (all four at once), and the open items of signoff/pending |

`make check` is the test command. It fails when pytest fails or when a
sign-off run ends in SIGNOFF FAIL.

## 4. Tools

The project needs the sign-off command `signoff` (`signoff help`), with
ngspice, OpenVAF, xschem, Magic, KLayout and the IHP SG13G2 kit in `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open
items in signoff/pending. Every package named by the specification is
served here, so none stands in for another.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_ref, vi_conv, vi_carrier, add_sub, squarer, out_stage |
| spice/ | spequad_core, spequad and the demodulator pair spequad_iq, hand-written |
| layout/ | Magic scripts of the leaves and of the core, their shared helpers, and KLayout scripts for EXTBlock and the layout picture |
| model/ | Verilog-A model of spequad, used twice for the pair |
| benches/ | ngspice testbenches run by signoff; benches/model holds the decks of the model testbench, benches/dev the development benches of the blocks |
| spequad/ | Python measurements (post scripts of the benches), the model testbench and its fit, the own layout rule measurement, records and plots |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations (spequad, spequad_iq, spequad_core, crossings), the locked limits and corners, the open items |
| doc/ | datasheet, design review, design notes, plots (figures), tables of the model records (records) |
