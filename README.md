# REBAR

REBAR is a low-noise differential readout channel for a current-biased bolometer pair, made as
SKY130 analog IP for a wearable body-temperature chip. Two cascoded PMOS sources bias an active
and a blind bolometer at 20 uA each, and the difference of their voltages is amplified by 26 dB
with no feedback network. The gain stage is a PMOS-input folded cascode loaded by low-gm
composite PMOS transistors, so the gain is set by device and current ratios and the mobility
cancels. Two followers drive the 2 pF loads.

The circuits are hand-written ngspice netlists on the sky130A kit, at schematic level with
estimated wire loads. No block is drawn yet.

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
        [rebar_gain]  lvt PMOS pair, folded cascode,              |
           |            |  composite PMOS loads with level shift  |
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
| rebar_gain | circuit/rebar_gain.spice | folded cascode with composite PMOS loads, gain 20 |
| rebar_follower | circuit/rebar_follower.spice | unity follower, loop closed through a diode-connected twin of the input device |

circuit/rebar_channel.spice wires the leaves and holds the estimated wire loads. It is not a cell
of its own, and every bench includes it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground, also the return of both bolometers |
| iref | input | 10 uA pushed into the pin |
| bolo_act | analog | 20 uA out to the active bolometer, sensed by the amplifier |
| bolo_blind | analog | 20 uA out to the blind bolometer |
| outp, outn | output | differential output, 2 pF each, common mode 1.1 to 1.3 V |

outp - outn = +G (v(bolo_act) - v(bolo_blind)), so a warmer active bolometer steps the output
negative.

## Results

Figures from `signoff run signoff/rebar.toml` on the schematic with estimated wire loads, on
2026-12-25, at the five corners of the specification (tt 1.8 V 27 C, ss and ff at 1.71 and
1.89 V, -20 and 85 C). The worst corner is the one nearest the limit.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain | 25.5 to 26.5 dB | 25.58 dB (25.58 to 26.22) | ff_hot | met |
| gain_tight (stretch) | 25.8 to 26.2 dB | 25.58 dB | ff_hot | missed |
| bandwidth | at least 1 MHz | 2.80 MHz | ss_hot | met |
| noise_1k | at most 30 nV/rtHz | 25.0 nV/rtHz | ss_hot | met |
| noise_100k | at most 12 nV/rtHz | 11.91 nV/rtHz | ss_hot | met |
| noise_1k_low (stretch) | at most 15 nV/rtHz | 25.0 nV/rtHz | ss_hot | missed |
| offset | within 4.5 mV, 3 sigma | 2.29 mV | ss_hot, 30 samples | met |
| thd | at most -46 dB | -46.16 dB | ff_cold | met |
| step_typical | at most 2 % | 0.58 % | tt | met |
| step | at most 8 % | 4.59 % | ff_hot | met |
| supply_current | at most 520 uA | 494.7 uA | tt | met |
| follower_pm | at least 45 deg | 102.8 deg | ff_hot | met |
| startup | at most 50 us | 0.48 us | ss_cold | met |
| model_gain | within 0.2 dB | not measured | | open, no model yet |

The project adds rows of its own from the design review:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_mismatch | 25.5 to 26.5 dB, 30 samples a corner | 25.14 dB | ff_hot, sample 14 | missed, 15 of 150 outside |
| bolometer_current_active | 19.8 to 20.2 uA | 20.11 uA | ff_hot | met |
| bolometer_current_blind | 19.8 to 20.2 uA | 20.11 uA | ff_hot | met |
| composite_ring | at most 23 % | 12.9 % | ff_cold | met |

Every figure above comes from the schematic. signoff/pending lists what is open, with its reason.

![Gain from the bolometer sources at the five corners](doc/img/ac_gain.png)

![Output for a -2 % step of the active bolometer at tt](doc/img/step_tt.png)

The plots come from the same run, drawn by `python3 scripts/plots.py build/signoff/rebar`.

## Running it

The project needs ngspice, the sky130A kit under PDK_ROOT, Magic, netgen and KLayout, Python 3.11
or later, and `signoff`, the sign-off command installed on the design machine. The system python3
refuses a system-wide pip install, so the Python packages (numpy, spicelib, pytest, and klayout for
the layout script) are installed into a virtual environment in build/venv. `make venv` creates it,
every target that runs Python creates it first, and everything Python runs as
build/venv/bin/python, the benches' post scripts included.

signoff runs every bench at every corner and judges the figures against signoff/rebar.limits.toml,
the locked copy of the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed
off. Today the last line reads SIGNOFF OPEN, because the rows in signoff/pending are not met yet.

```
make sim     # step bench at tt, prints its figures
make test    # pytest, the gain core's GDS, then signoff run on every configuration in signoff/
```

`make test` runs every signoff/*.toml except the locked *.limits.toml files, and fails if any of
them fails. CI runs .ci/run with an empty HOME. It installs make, python3-venv and KLayout from
Debian where they are missing, and netgen as Debian's netgen-lvs. Magic has no Debian package, so a
machine without it fails with a message. Then it runs `make venv`, `make layout` and `make test`.

Other targets run one bench at one corner (`make bench BENCH=noise CORNER=ss_hot`) and the
operating point (`make op CORNER=ss_cold`). `build/venv/bin/python scripts/headroom_table.py RUN`
types out doc/headroom.rst from the op bench of a run.

The benches are plain ngspice decks in bench/. The ac, thd and step decks write raw files, and
their post scripts in rebar_measure/ read them with spicelib's RawRead and print the judged
figures: the signed pin-to-pin gain at 1 kHz and the -3 dB frequency from the sources (ac_post),
THD at 400 mVpp (thd_post) and the step error (step_post). The thd deck sizes its sine from the
small-signal gain, then once more from the fundamental of a first transient, and thd_post gives no
THD when the output fundamental is not 400 mVpp within 0.5 %. The noise post reads the noise
bench's print files. The tests are in tests/, with the decks they simulate in tests/cases/.

## Documents

- doc/design_review.rst: the findings on the plan, their fixes and the runs that cover them
- doc/design-notes.md: design failures met so far, each with its cause and fix
- doc/headroom.rst: Vds - Vdsat of every device at tt and ss_cold
- doc/datasheet.md: the channel's figures for a user of the IP
