# REBAR readout channel, datasheet

REBAR amplifies the voltage difference of an active and a blind bolometer, each 10 kohm and
biased at 20 uA by the channel itself, by a fixed 26 dB. The gain has no feedback network and no
trim. It is set by device and current ratios of one PMOS type in a folded cascode with composite
loads, whose current a common-mode servo holds at a share of the tail current. With a bolometer
TCR of -2 %/K, one kelvin gives 4 mV at the input and about -80 mV at the output.

Unless another run is named, every figure comes from `signoff run signoff/rebar.toml` of
2026-12-25 (build/signoff/rebar), whose last line read SIGNOFF PASS. In that run the gain-stage
core is extracted from its layout and the other blocks are schematic with estimated wire loads.
Figures of the Verilog-A model say so. Where a range is given it spans the five corners.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Reference iref | 10 uA pushed into the pin (the pin sits at 1.11 to 1.32 V) |
| Bolometers | 10 kohm each, from bolo_act and bolo_blind to vss |
| Load | 2 pF on each of outp and outn |

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V,
-20 C), ff_hot (1.89 V, 85 C). The slow corners take the high resistor and capacitor values of
the kit, the fast corners the low ones.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | vss is also the return of both bolometers |
| iref | input | 10 uA bias reference |
| bolo_act, bolo_blind | analog | 20 uA out, and the amplifier inputs |
| outp, outn | output | outp - outn = G (v(bolo_act) - v(bolo_blind)), common mode 1.12 to 1.41 V |

## Electrical characteristics

| Parameter | Conditions | tt | Range | Limit |
|---|---|---|---|---|
| Differential gain | 1 kHz, pin to pin | 26.05 dB | 25.81 to 26.27 dB | 25.5 to 26.5 dB |
| Gain at the supply ends | 1.71 and 1.89 V at every corner | 25.98, 26.11 dB | 25.64 to 26.30 dB | 25.5 to 26.5 dB |
| Gain with mismatch | 30 samples a corner | sigma 0.059 dB | 25.68 to 26.34 dB, sigma 0.052 to 0.065 dB | 25.5 to 26.5 dB |
| -3 dB bandwidth | from the 10 kohm sources | 3.51 MHz | 2.93 to 4.08 MHz | at least 1 MHz |
| Input noise, 1 kHz | bolometers noiseless | 23.6 nV/rtHz | 24.6 at ss_hot | at most 30 |
| Input noise, 100 kHz | bolometers noiseless | 11.27 nV/rtHz | 11.92 at ss_hot | at most 12 |
| Input offset | 3 sigma about the mean, 30 samples | | within 1.71 mV (ss_hot) | within 4.5 mV |
| THD | 10 kHz, 400 mVpp differential out | -58.0 dB | -62.7 to -54.2 dB, both supply ends | at most -46 dB |
| Step error | -2 % step of the active bolometer | 0.46 % | 0.46 to 2.99 % | 2 % at tt, 8 % |
| Bolometer current | each source | 19.97 uA | 19.91 to 20.04 uA | 19.8 to 20.2 uA |
| Supply current | bolometer current excluded | 490.6 uA | | at most 520 uA |
| Follower phase margin | 2 pF, worse of the two | 106.2 deg | 102.9 to 109.8 deg | at least 45 deg |
| Start-up | 10 us supply ramp, outputs within 1 mV | 1.7 us | 0.3 to 3.6 us | at most 50 us |

At tt the gain falls from 26.19 dB at -20 C to 25.81 dB at 85 C (ac bench at 1.8 V,
`--at temp=-20,27,85`). doc/gain_table.rst splits the gain at every corner and both supply ends
into its terms.

The input noise at 100 kHz and ss_hot splits into 9.25 nV/rtHz from the two bolometer sources,
7.36 from the gain stage (0.73 of it from the load servo) and 0.95 from each follower. The
sources' share is the noise that a bolometer bias costs in any readout, so the kelvin budget
below counts it apart.

With the reference missing, the channel draws 0.03 to 0.59 uA and stays off. When the reference
arrives 30 us after the supply ramp, the outputs settle within 3.3 to 4.9 us at their normal
level.

## Sign-off rows

Every row of the sign-off, its worst corner and what was simulated. "Extracted" means the
channel with the gain-stage core extracted from its layout and the other blocks in schematic.
A model row compares the Verilog-A model with that channel at the same corner.

| Row | Limit | Worst figure | Corner | Netlist |
|---|---|---|---|---|
| gain | 25.5 to 26.5 dB | 26.27 dB | ff_cold | extracted |
| gain_tight (stretch) | 25.8 to 26.2 dB | 26.27 dB, missed | ff_cold | extracted |
| bandwidth | at least 1 MHz | 2.93 MHz | ss_hot | extracted |
| noise_1k | at most 30 nV/rtHz | 24.6 nV/rtHz | ss_hot | extracted |
| noise_100k | at most 12 nV/rtHz | 11.92 nV/rtHz | ss_hot | extracted |
| noise_1k_low (stretch) | at most 15 nV/rtHz | 24.6 nV/rtHz, missed | ss_hot | extracted |
| offset | within 4.5 mV, 3 sigma | 1.71 mV | ss_hot, 30 samples | extracted |
| thd | at most -46 dB | -54.2 dB | ff_cold | extracted |
| step_typical | at most 2 % | 0.46 % | tt | extracted |
| step | at most 8 % | 2.99 % | ff_cold | extracted |
| supply_current | at most 520 uA | 490.6 uA | tt | extracted |
| follower_pm | at least 45 deg | 102.9 deg | ff_hot | extracted |
| startup | at most 50 us | 3.6 us | ss_cold | extracted |
| model_gain | within 0.2 dB | 0.0001 dB | ss_cold | model against extracted |
| gain_mismatch | 25.5 to 26.5 dB, every sample | 26.34 dB | ff_cold, 30 samples | extracted |
| gain_supply_ends | 25.5 to 26.5 dB at 1.71 and 1.89 V | 25.64 dB | ff_hot, 1.71 V | extracted |
| thd_supply_ends | at most -46 dB at 1.71 and 1.89 V | -54.2 dB | ff_cold, 1.89 V | extracted |
| bolometer_current_active | 19.8 to 20.2 uA | 19.91 uA | ss_cold | extracted |
| bolometer_current_blind | 19.8 to 20.2 uA | 19.91 uA | ss_cold | extracted |
| composite_ring | at most 23 % | 19.8 % | ff_cold | extracted |
| servo_ring | at most 23 % | 6.0 % | ff_hot | extracted |
| model_bandwidth | within 10 % | -4.4 % | ff_hot | model against extracted |
| model_noise_1k | within 5 %, tt and ss_hot | -0.15 % | tt | model against extracted |
| model_noise_100k | within 5 %, tt and ss_hot | 0.15 % | tt | model against extracted |
| model_hd3 | within 2 dB, tt and ss_hot | 0.10 dB | tt | model against extracted |

`signoff run signoff/rebar_gain_core.toml` judges the drawn core alone and read SIGNOFF PASS:
KLayout and Magic DRC clean, LVS matched, 1995 fF of extracted wiring, and the channel's gain
with the core extracted 25.81 to 26.27 dB.

## Error budget in kelvin

The channel's figures referred to the bolometer at 4 mV/K, typed out by `make budget` into
doc/error_budget.md from the sign-off run and the model's noise record at tt
(doc/records/noise_spectrum_tt.csv, made by `make noise-spectrum`). The gain items take a 10 K
scene. Noise is in rms kelvin; the readout band runs from 0.1 Hz to pi/2 times the tt
bandwidth (5.5 MHz).

| Item | Figure | Kelvin |
|---|---|---|
| Untrimmed offset, 3 sigma | 1.71 mV at ss_hot | 429 mK |
| Gain error over the corners and supply ends | -0.36 dB at ff_hot, 1.71 V | 409 mK |
| Gain error from mismatch | -0.15 dB at ss_cold | 174 mK |
| Channel noise, 0.1 to 10 Hz | 0.93 uV rms (model) | 0.23 mK |
| Channel noise, readout band | 25.8 uV rms (model) | 6.5 mK |
| of which the bias sources, 0.1 to 10 Hz | 0.14 uV rms (model) | 0.035 mK |
| of which the bias sources, readout band | 21.4 uV rms (model) | 5.3 mK |
| Bolometers' own thermal noise, 0.1 to 10 Hz | 57 nV rms | 0.014 mK |
| Bolometers' own thermal noise, readout band | 42.7 uV rms | 10.7 mK |

Offset and gain dominate, and both are static, so a one-point calibration against the blind
bolometer removes the offset and a two-point one the gain. In a 10 Hz readout the channel's 1/f
noise is about 16 times the bolometers' thermal noise. Across the full band the white floor
sits below the bolometers' own noise, and most of it is the bias sources'. The model's spectrum
below 1 Hz extends its 1/f fit, since the transistor .noise starts at 1 Hz.

## Output common mode

`make ocm` (idle bench at tt process, supply and temperature swept, gain-stage core extracted)
gives the output common mode below. It follows the supply one to one and falls about 1 mV/K.

| Temperature | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| -20 C | 1.233 V | 1.323 V | 1.413 V |
| 27 C | 1.179 V | 1.269 V | 1.358 V |
| 85 C | 1.122 V | 1.212 V | 1.302 V |

Over the five corners of the sign-off run it spans 1.136 V (ss_hot) to 1.395 V (ff_cold).

## Supply ends and crossings

The rows gain_supply_ends and thd_supply_ends hold at both supply ends of every corner (15
points each, table above). At the crossings that the corners skip (study/crossings.toml,
schematic, `make crossings`, run once outside CI), the gain is 26.30 dB at ss, 1.89 V, -20 C,
25.64 dB at ff, 1.71 V, 85 C, and 25.99 and 26.04 dB at tt with high and low passives, and every
block's shortest bench passed.

## Verilog-A model

model/rebar.va is the channel as a behavioural model with the transistor channel's pins, for a
system designer's ngspice runs. Compile it with `make model` (OpenVAF, into
build/osdi/rebar.osdi), load it with `pre_osdi` or `osdi`, and instantiate
model/rebar_channel.spice, which wraps it as the subcircuit rebar_channel. The model bench
(`signoff sim signoff/rebar.toml model --corner CORNER`) writes the corner's .model card into
its run folder as rebar_model.spice.

The model holds the gain stage's gain, its third-order term (taken at 10 kHz), its output as
rstage plus lstage in parallel with cstage, two followers with their gain, second- and
third-order terms, output resistance and the part of their input capacitance that the output
bootstraps (cbootstrap), the input capacitance, the bolometer bias currents,
the supply current, and input noise of white plus 1/f shape with the amplifier and the bias
sources apart. It has no mismatch offset, no supply or common-mode rejection and no start-up.
Its output stage is set with the 2 pF load, so other loads move its pole only through rout.

| Parameter | Meaning | tt | ss_hot |
|---|---|---|---|
| gain | gain stage, V/V | 20.39 | 19.85 |
| cubic | third-order term, 1/V^2 | -50.2 | -28.0 |
| rstage, lstage, cstage | stage output, each side | 13.9 kohm, 0.57 mH, 4.94 pF | 15.4 kohm, 0.71 mH, 5.36 pF |
| follow | follower gain | 0.9839 | 0.9832 |
| rout, cout | follower output | 2.53 kohm, 5.79 pF | 2.99 kohm, 6.21 pF |
| cin | each bolometer pin | 2.85 pF | 2.95 pF |
| vn_white, kf_flicker, af_flicker | amplifier noise | 6.04 nV/rtHz, 1.79e-13 V^2, 0.874 | 6.98 nV/rtHz, 1.93e-13 V^2, 0.874 |
| vb_white, kb_flicker, ab_flicker | bias sources' noise | 9.12 nV/rtHz, 4.11e-15 V^2, 0.88 | 9.24 nV/rtHz, 3.22e-15 V^2, 0.88 |
| vocm | output common mode | 1.269 V | 1.136 V |
| idd | supply current | 490.6 uA | 488.2 uA |

The cards come from the model bench of the sign-off run. The follower's second-order term
cancels in the difference and shows only in the common mode.

`make linearity` runs the model's DC transfer over ±300 mV differential out and its THD from 50
to 600 mVpp at tt, with the transistor channel (core extracted) at 200, 400 and 600 mVpp. The model's THD is
-69.99, -57.92 and -50.84 dB at those three points, and the transistors' -69.89, -58.02 and
-51.28 dB. At 300 mV out the model departs 3.5 mV from a straight line, the transistors 3.0 mV.
`make noise-spectrum` runs the model's input noise from 0.1 Hz to 10 MHz at tt with the
transistor .noise (core extracted) from 1 Hz at half-decade points. The two agree within 0.9 % from 1 Hz to
1 MHz and within 2.3 % at 3.2 MHz. At 10 MHz, past the channel's poles, the model reads 8 % low.
At 1 Hz the model reads 428.6 nV/rtHz against 432.4 for the transistors. Both records
are in doc/records.

## Supply current at tt

| Block | Current |
|---|---|
| rebar_bias | 30.2 uA |
| bolometer replica | 10.0 uA |
| gain stage (both leaves, servo included) | 388.2 uA |
| rebar_follower, each | 31.1 uA |
| Sum, bolometers excluded | 490.6 uA |

## Layout

The gain-stage core (input pair, composite loads and the servo's replica) is 31279 um2, drawn by
layout/rebar_gain_core.py. The other blocks have no layout yet.

Every matched set is drawn about one centre. The input pair is ABBA over BAAB, M3 with M4 and M5
with M1 are interleaved unit by unit, and M2n, M2p and the replica share one mirrored row. Each
degeneration resistor is two segments placed diagonally in a two-row array, so the series jumper
of side n is the mirror image of side p's and has the same length. Every MOS row ends in a dummy
on its supply, and every resistor row in a dummy strip on vss. The third-metal trunks run in two
channels beside the arrays (side n's on the left, side p's on the right, shared nets in both), so
no trunk crosses a gate or a resistor body, and every device of a row carries the same metal
cover. Every via has at least two cuts, and the tail, folding nodes and supplies have arrays of
four or more on wider tracks and trunks.

![The drawn gain-stage core](img/rebar_gain_core.png)

## Curves

![Gain from the bolometer sources at the five corners (sign-off run, extracted)](img/ac_gain.png)

![Input noise at tt, model and transistors, bias sources apart (make noise-spectrum)](img/noise_spectrum.png)

![Linearity at tt, model and transistors (make linearity)](img/linearity.png)

![Output for a -2 % step of the active bolometer at tt (sign-off run, extracted)](img/step_tt.png)

## Limitations

The gain's sigma over mismatch is 0.052 to 0.065 dB, above the 0.05 dB that the design's error
budget allots, although every sample lies inside the gain window. The stretch rows (gain within
0.2 dB, 15 nV/rtHz at 1 kHz) are not met. The iref pin rises above 1.2 V at tt and at the slow
corners.
