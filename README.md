# REBAR

REBAR is a low-noise differential readout channel for a current-biased bolometer pair, made as
SKY130 analog IP for a wearable body-temperature chip. Two cascoded PMOS sources bias an active
and a blind bolometer at 20 uA each, and the difference of their voltages is amplified by 26 dB
with no feedback network. The gain stage is a PMOS-input folded cascode loaded by low-gm
composite PMOS transistors, so the gain is set by device and current ratios and the mobility
cancels. A common-mode servo holds the composite loads' gates at the level of a replica, which
keeps the loads' differential current linear and sets their current as a share of the tail's.
Two followers drive the 2 pF loads.

The circuits are hand-written ngspice netlists on the sky130A kit. The gain stage's core (input
pair and composite loads) is drawn by a klayout.db script and signed off with DRC, LVS and
extraction. The other leaves are schematics with estimated wire loads. A Verilog-A model of the
channel (model/rebar.va), set at each corner from runs of the gain stage and one follower,
carries the long records and the error budget in kelvin.

## Block diagram

```
              vdd
               |
   iref --> [rebar_bias] ---- vbp vbpc vbn vbnc ifolp ifoln ------+
               |  ibolo                                           |
        [rebar_bolo_bias]                                         |
           |            |                                         |
       bolo_act     bolo_blind      (pins, bolometers to vss)     |
           |            |                                         |
          inp          inn                                        |
        [rebar_gain_core]  drawn: lvt PMOS pair, composite loads, |
           |            |         replica of the sense device     |
        [rebar_gain_bias]  tail, folding sinks, cascodes, level   |
           |            |  shift, load servo, output capacitors   |
          gn           gp                                         |
           |            |                                         |
   [rebar_follower] [rebar_follower] <----------------------------+
           |            |
         outn         outp          (2 pF each)
```

| Cell | File | Job |
|---|---|---|
| rebar_bias | circuit/rebar_bias.spice | cascode bias voltages and bias currents from the 10 uA reference, no self-biased loop |
| rebar_bolo_bias | circuit/rebar_bolo_bias.spice | two 20 uA cascoded, degenerated PMOS sources with one shared replica |
| rebar_gain_core | circuit/rebar_gain_core.spice, layout/rebar_gain_core.py | input pair and composite PMOS loads, drawn |
| rebar_gain_bias | circuit/rebar_gain_bias.spice | tail, folding sinks, cascodes, level shifters, common-mode load servo, output capacitors |
| rebar_follower | circuit/rebar_follower.spice | unity follower, loop closed through a diode-connected twin of the input device |

circuit/rebar_gain.spice wires the two gain-stage leaves, and circuit/rebar_channel.spice wires
the blocks and holds the estimated wire loads between them. Neither is a cell of its own, and
every bench includes both.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground, also the return of both bolometers |
| iref | input | 10 uA pushed into the pin |
| bolo_act | analog | 20 uA out to the active bolometer, sensed by the amplifier |
| bolo_blind | analog | 20 uA out to the blind bolometer |
| outp, outn | output | differential output, 2 pF each, common mode 1.12 to 1.41 V |

outp - outn = +G (v(bolo_act) - v(bolo_blind)), so a warmer active bolometer steps the output
negative.

## Results

Figures from `signoff run signoff/rebar.toml` on 2026-12-25, at the five corners of the
specification (tt 1.8 V 27 C, ss and ff at 1.71 and 1.89 V, -20 and 85 C). Every row ran with the
gain-stage core extracted from its layout (build/gds/rebar_gain_core.gds) and the other leaves in
schematic with estimated wire loads. The worst corner is the one nearest the limit.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain | 25.5 to 26.5 dB | 26.27 dB (25.81 to 26.27) | ff_cold | met |
| gain_tight (stretch) | 25.8 to 26.2 dB | 26.27 dB | ff_cold | missed |
| bandwidth | at least 1 MHz | 2.93 MHz | ss_hot | met |
| noise_1k | at most 30 nV/rtHz | 24.6 nV/rtHz | ss_hot | met |
| noise_100k | at most 12 nV/rtHz | 11.92 nV/rtHz | ss_hot | met |
| noise_1k_low (stretch) | at most 15 nV/rtHz | 24.6 nV/rtHz | ss_hot | missed |
| offset | within 4.5 mV, 3 sigma | 1.71 mV | ss_hot, 30 samples | met |
| thd | at most -46 dB | -54.2 dB | ff_cold | met |
| step_typical | at most 2 % | 0.46 % | tt | met |
| step | at most 8 % | 2.99 % | ff_cold | met |
| supply_current | at most 520 uA | 490.6 uA | tt | met |
| follower_pm | at least 45 deg | 102.9 deg | ff_hot | met |
| startup | at most 50 us | 3.6 us | ss_cold | met |
| model_gain | within 0.2 dB | 0.0001 dB | ss_cold | met |

The project adds rows of its own, from the design review and for the model:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_mismatch | 25.5 to 26.5 dB, 30 samples a corner | 26.34 dB (25.68 to 26.34) | ff_cold | met |
| gain_supply_ends | 25.5 to 26.5 dB at 1.71 and 1.89 V | 25.64 dB (25.64 to 26.30) | ff_hot, 1.71 V | met |
| thd_supply_ends | at most -46 dB at 1.71 and 1.89 V | -54.2 dB | ff_cold, 1.89 V | met |
| bolometer_current_active | 19.8 to 20.2 uA | 19.91 uA | ss_cold | met |
| bolometer_current_blind | 19.8 to 20.2 uA | 19.91 uA | ss_cold | met |
| composite_ring | at most 23 % | 19.8 % | ff_cold | met |
| servo_ring | at most 23 % | 6.0 % | ff_hot | met |
| model_bandwidth | within 10 % of the transistors | -4.4 % | ff_hot | met |
| model_noise_1k | within 5 %, tt and ss_hot | -0.15 % | tt | met |
| model_noise_100k | within 5 %, tt and ss_hot | 0.15 % | tt | met |
| model_hd3 | within 2 dB, tt and ss_hot | 0.10 dB | tt | met |

`signoff run signoff/rebar_gain_core.toml` judges the drawn core alone: KLayout and Magic DRC
clean, LVS matched (21 devices, 12 ports), 1995 fF of extracted wiring, and the channel's gain
with the core extracted 25.81 to 26.27 dB over the five corners. The model rows compare the
Verilog-A model with the transistor channel (extracted core) at the same corner, in one command
bench (rebar_measure.model_bench) that first sets the model from the gain stage and a follower
run alone.

Sign-off cannot see placement, so tests/test_layout.py builds the core's GDS into a temporary
folder, traces it back to devices and nets, and compares the finger order of every matched row
with the intended pattern. It also fails on uneven metal cover between the devices of a row and
on any via with fewer than two cuts (four on the tail, the folding nodes and the supplies). A copy
of the script with the pair's rows drawn AABB (tests/cases/pair_rows_aabb.patch) must be rejected.

Four faults are planted, each a patch in tests/faults/ applied to a copy: the level-shift
diodes tied on the output side (caught by the gain row), one composite unit of each mirror wired
to the other side in the layout script (caught by LVS), the followers' inputs crossed in the
channel wiring (caught by model_gain, since the model set from the blocks keeps its sign) and
the model reading its gain parameter as decibels (caught by model_gain).

The last line of `signoff run signoff/rebar.toml` reads SIGNOFF PASS, and so does the last line
of `signoff run signoff/rebar_gain_core.toml`.

signoff/pending lists the gain's random budget (sigma 0.052 to 0.065 dB against 0.05 dB), which
no row gates but the plan asks for. The error budget in kelvin is in doc/error_budget.md, and
the datasheet gives it with the model's records.

![Gain from the bolometer sources at the five corners](doc/img/ac_gain.png)

![Output for a -2 % step of the active bolometer at tt](doc/img/step_tt.png)

![The drawn gain-stage core, made by layout/rebar_gain_core.py](doc/img/rebar_gain_core.png)

The first two plots come from the same run, drawn by `make plots`. The noise spectrum and the
linearity of the model against the transistors are in the datasheet (doc/datasheet.md).

## Running it

The project needs ngspice, the sky130A kit under PDK_ROOT, Magic, netgen, KLayout, OpenVAF (the
Verilog-A compiler), Python 3.11 or later, and `signoff`, the sign-off command installed on the
design machine. The system python3
refuses a system-wide pip install, so the Python packages (numpy, spicelib, pytest, and klayout for
the layout script) are installed into a virtual environment in build/venv. `make venv` creates it,
every target that runs Python creates it first, and everything Python runs as
build/venv/bin/python, the benches' post scripts included.

signoff runs every bench at every corner and judges the figures against signoff/rebar.limits.toml,
the locked copy of the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed
off.

```
make sim     # step bench at tt, prints its figures
make test    # pytest, the gain core's GDS, then signoff run on every configuration in signoff/
```

`make test` runs every signoff/*.toml except the locked *.limits.toml files, and fails if any of
them fails. It compiles the model first (`make model`, OpenVAF into build/osdi/rebar.osdi), which
every simulation of signoff/rebar.toml loads. CI runs .ci/run with an empty HOME. It installs
make, python3-venv and KLayout from Debian where they are missing, and netgen as Debian's
netgen-lvs. Magic and OpenVAF have no Debian package, so a machine without them fails with a
message. Then it runs `make venv`, `make layout`, `make model` and `make test`.

Other targets run one bench at one corner (`make bench BENCH=noise CORNER=ss_hot`) and the
operating point (`make op CORNER=ss_cold`). `make headroom` and `make gain-table` type out
doc/headroom.rst and doc/gain_table.rst from op and gain_terms runs at the five corners, and
`make crossings` runs each block's shortest bench at the crossings of the specified ranges
(study/crossings.toml), once, outside CI. `make plots` draws the datasheet's curves from the last
sign-off run, with matplotlib installed into the venv for that target alone.

The model's long records run outside CI at one corner (CORNER=tt by default). `make linearity`
writes the DC transfer of the model and the transistor channel out past the channel's clipping
and the model's THD against amplitude with three transistor points, and `make noise-spectrum` the
model's input noise from 0.1 Hz to 10 MHz with the transistor .noise beside it and the bias
sources apart. Each copies its CSV files into doc/records and draws its plot into doc/img. The
budget needs the noise record at tt, ss_cold and ss_hot. `make ocm` runs the output common mode
over supply and temperature.

The error budget in kelvin is made in two steps, both outside CI. `make budget-runs JOBS=2`
writes three signoff run folders under build/budget: the ac bench at every corner and both
supply ends with 30 mismatch samples each (gain), the ac bench at tt over -20, 15, 27, 45 and
85 C and 1.71, 1.8 and 1.89 V (drift), and the offset row's 30 samples at tt, ss_cold and
ss_hot (offset). It takes a few minutes. `make budget` then reads those folders and the records
in doc/records, and writes doc/error_budget.md and the budget summary in doc/datasheet.md. It
fails when a run or record is missing or unreadable, when two samples of one number ran with
different seeds, or when the span does not fit the linear range.

The benches are plain ngspice decks in bench/. The ac, thd and step decks write raw files, and
their post scripts in rebar_measure/ read them with spicelib's RawRead and print the judged
figures: the signed pin-to-pin gain at 1 kHz and the -3 dB frequency from the sources (ac_post),
THD at 400 mVpp (thd_post) and the step error (step_post). The thd deck sizes its sine from the
small-signal gain, then once more from the fundamental of a first transient, and thd_post gives no
THD when the output fundamental is not 400 mVpp within 0.5 %. The noise post reads the noise
bench's print files. The model bench (rebar_measure.model_bench) is a command: it runs the decks
in bench/model/ for the gain stage and a follower alone, fits the model's card, then runs the ac,
noise and thd decks of bench/ on both the transistor and the model channel. The tests are in
tests/, with the decks they simulate in tests/cases/.

## Documents

- doc/design_review.rst: the findings on the plan, their fixes and the runs that cover them
- doc/design-notes.md: design failures met so far, each with its cause and fix
- doc/headroom.rst: Vds - Vdsat of every device at the five corners
- doc/gain_table.rst: each term of the gain at the five corners and both supply ends
- doc/datasheet.md: the channel's figures for a user of the IP, with the model and its records
- doc/error_budget.md: the error budget in kelvin, generated by `make budget`
- doc/records/: the model's linearity record at tt and noise records at tt, ss_cold and ss_hot,
  written by `make linearity` and `make noise-spectrum`
