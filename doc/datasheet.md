# REBAR readout channel, datasheet

REBAR amplifies the voltage difference of an active and a blind bolometer, each 10 kohm and
biased at 20 uA by the channel itself, by a fixed 26 dB. The gain has no feedback network and no
trim. It is set by device and current ratios of one PMOS type in a folded cascode with composite
loads, whose current a common-mode servo holds at a share of the tail current. With a bolometer
TCR of -2 %/K, one kelvin gives 4 mV at the input and about -80 mV at the output at 27 C. The
bolometers follow the die, so that figure is 10.2 mV/K at -20 C and 1.25 mV/K at 85 C.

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
| Bolometers | 10 kohm each at 27 C, -2 %/K, from bolo_act and bolo_blind to vss |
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

The bolometers sit on the die, so their resistance, and with it the channel's responsivity,
follows the die temperature: 20 uA times 2 %/K times R(T) gives 10.2 mV/K at -20 C, 4 mV/K at
27 C and 1.25 mV/K at 85 C. `make budget` refers every error to the bolometer temperature
difference through the responsivity at its own die temperature. It writes the whole budget,
with the run behind each figure, into doc/error_budget.md and the summary below into this
datasheet.

The signal span is the temperature difference that the channel passes linearly. The linear
range is read from the transistor channel's DC transfer at tt (`make linearity`, core
extracted). It ends where the output leaves the straight line through its slope at zero by 5 %,
which is inside the specification's 0.5 dB gain window, and the departure within the range is a
budget item of its own. The worst three-sigma offset is taken off that range. The responsivity is
largest at the cold end, so the span that fits at -20 C is the budget's span, and the budget
refuses a larger one.

Offset and gain are not static. We assume that every part is calibrated once, at 27 C and 1.8 V,
and that a worn device keeps its die between 15 and 45 C. The budget carries what the calibration
leaves: the gain's drift from ac runs at tt over temperature (-20, 15, 27, 45 and 85 C) and supply
(1.71, 1.8 and 1.89 V), and the offset's drift from the 30 mismatch samples of the offset row at
ss_cold and ss_hot, where each sample has the same seed at both corners. The untrimmed gain error
is taken per sample, over the five corners at both supply ends with 30 samples each, so the
corner spread and the mismatch are never added as two terms.

The readout band is 0.1 to 10 Hz, since body temperature changes over seconds, so a reading
averaged for 0.1 s loses nothing, and anything slower than 10 s is drift, which the
calibration items carry. The wide band runs to the noise bandwidth of the ac bench's recorded
curve at the same corner. The noise figures are the Verilog-A model's (`make noise-spectrum` at
tt, ss_cold and ss_hot), compared with the transistor .noise in the section on the Verilog-A
model. The other figures come from `make budget-runs`: the ac and offset benches on the channel with
the gain-stage core extracted and the other blocks in schematic. These runs use the bench
bolometers that follow the die, which the sign-off run at the top of this datasheet predates.

<!-- budget summary: generated by make budget (python -m rebar_measure.budget), do not edit -->

The input range is +-20.4 mV between the bolometer pins: the channel leaves its straight line by 5 % at 467 mV of differential output, less the worst three-sigma offset of 2.61 mV. The budget's span is 2 K, the bolometer temperature difference that still fits at -20 C. After a one-point calibration at 27 C and 1.8 V, the gain moves 1.26 mdB/K between 27 and 15 C, -0.511 mdB/K between 27 and 45 C and 0.738 dB/V with the supply at 27 C, and the offset drifts 15.5 uV/K (three sigma). Errors are in kelvin of bolometer temperature difference.

The noise bandwidth of the recorded ac curve is 2.72 MHz at -20 C, 4.13 MHz at 27 C, 3.85 MHz at 85 C (1.01, 1.18, 1.21 times the -3 dB frequency).

| Item | -20 C | 15 C | 27 C | 45 C |
|---|---|---|---|---|
| Responsivity | 10.2 mV/K | 5.08 mV/K | 4 mV/K | 2.79 mV/K |
| Linear span | 2 K | 4.02 K | 5.11 K | 7.33 K |
| Untrimmed offset, 3 sigma | 255 mK | not run | 467 mK | not run |
| Gain error, worst sample, corners and supply ends | 65.7 mK | not run | 74.7 mK | not run |
| Departure from a straight line | 52.9 mK | not run | 4.28 mK | not run |
| Offset drift after calibration | 71 mK | 36.5 mK | calibrated | 99.8 mK |
| Gain drift after calibration | 70.9 mK | 19.8 mK | 15.4 mK | 16.8 mK |
| Noise, readout band | 0.0953 mK | not run | 0.257 mK | not run |
| Noise, to the noise bandwidth | 3.42 mK | not run | 5.67 mK | not run |

At the hot end, 85 C, a millivolt at the input is 0.8 K:

| Item | 85 C |
|---|---|
| Responsivity | 1.25 mV/K |
| Linear span | 16.3 K |
| Untrimmed offset, 3 sigma | 1.37 K |
| Gain error, worst sample, corners and supply ends | 94.6 mK |
| Departure from a straight line | 1.46 mK |
| Offset drift after calibration | 715 mK |
| Gain drift after calibration | 59.1 mK |
| Noise, readout band | 0.83 mK |
| Noise, to the noise bandwidth | 12.3 mK |

<!-- end of budget summary -->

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

`make linearity` runs the DC transfer of the model and of the transistor channel (core
extracted) out to +-1.2 V of differential output, past the point where the transistor channel
stops (693 mV at tt), and the model's THD from 50 to 600 mVpp at tt with the transistor channel
at 200, 400 and 600 mVpp. The model's THD is -69.99, -57.92 and -50.84 dB at those three points,
and the transistors' -69.89, -58.02 and -51.28 dB. Within 300 mV of zero the model departs
3.2 mV from the straight line through its slope at zero, the transistors 2.7 mV. The model has
no clipping, so the budget takes the linear range from the transistor column alone.
`make noise-spectrum` runs the model's input noise from 0.1 Hz to 10 MHz at tt with the
transistor .noise (core extracted) from 1 Hz at half-decade points. The two agree within 0.9 % from 1 Hz to
1 MHz and within 2.3 % at 3.2 MHz. At 10 MHz, past the channel's poles, the model reads 8 % low.
At 1 Hz the model reads 428.6 nV/rtHz against 432.4 for the transistors. The same command at
ss_cold and ss_hot (`make noise-spectrum CORNER=ss_hot`) gives the records that the budget uses
at -20 and 85 C. The records are in doc/records.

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

![Input noise at tt, model and transistors, bias sources apart (make noise-spectrum)](img/noise_spectrum_tt.png)

![Linearity at tt, model and transistors (make linearity)](img/linearity_tt.png)

![Output for a -2 % step of the active bolometer at tt (sign-off run, extracted)](img/step_tt.png)

## Limitations

The gain's sigma over mismatch is 0.052 to 0.065 dB, above the 0.05 dB that the design's error
budget allots, although every sample lies inside the gain window. The stretch rows (gain within
0.2 dB, 15 nV/rtHz at 1 kHz) are not met. The iref pin rises above 1.2 V at tt and at the slow
corners.

The gain stage was centred for bolometers of 10 kohm at every temperature. The budget runs,
made with bolometers that follow the die (3.13 kohm and 63 mV of input common mode at 85 C),
put the gain below its window at 85 C, which shows as the gain items at the hot end of the
budget summary.
