# Design notes

These notes describe the gain stage as it is built, how its gain adds up, and the work that
brought it to the whole input range and the passive crossings, then keep the failures met on the
way, each with its cause and fix. Figures are from `signoff sim` or `signoff run` of
signoff/rebar.toml, named with each entry, with the gain-stage core, the followers and the
bolometer sources extracted from their layouts and the other leaves in schematic unless the entry
says schematic.

## The gain stage as built

Each side of the stage is one folded-cascode branch. MD (the input device of the pair) folds its
current into the folding node, where an NMOS sink and the load servo's injector take current out
and an NMOS cascode passes the rest, IL, up to the output node. A booster holds each folding node
still, so the cascode passes MD's whole signal current. The output node gn is loaded by the
composite, a sense device M2 whose gate sits one level-shift diode below gn, followed by two
unity mirrors (M3 to M4, M5 to M1) that return M2's current to gn. A common-mode servo holds the
mean of M2's gates (lsn, lsp) at the gate of a replica M2r fed with a fixed NMOS current, so the
composite current I2 is set by the replica and the injectors carry whatever IL misses.

```
         vdd                     vdd        vdd           vdd
          |                       |          |             |
        [XMT+XMTC] tail          M2 -+      M5 ---+-- M1 --+
          |                       |  |       |    |   |    |
   inp -| MD                      |  lsn --ML-+   m5n  |   gn --> follower
          |                       |            (diode)   |    |
        foldn -+--XMCN (vbcn)-----+---------------------+---- gn
          |    |     ^              M3 -> M4 (a1 = 1)
          |    +-| XMBn (booster, load XMBLn, 0.4 pF)
      XMJN (vy)  XMSN (vbn)
          |        |
         22k      ssn
          |        |  0.57 kohm
         vss      tapn --- XMBn's source
                   |  0.85 kohm
                  vss
```

| Device | Size (W/L in um) | Current at tt | What sets it |
|---|---|---|---|
| MD (XMDN, XMDP), drawn | 400/2, pfet_01v8_lvt, body on vdd | 119.5 uA | half the tail, gm/ID 12.4 /V |
| Tail XMT, cascode XMTC | 1536/2 and 1152/1 | 239 uA | 24 copies of the 64/2 unit XMPT, 33 mV of degeneration |
| Folding sinks XMSN, XMSP | 213/2 | 130 uA | vbn family, 0.2 V of degeneration, tapped at 0.6 of it |
| Folding cascodes XMCN, XMCP | 51.2/1, nfet_01v8_lvt | IL = 16.7 uA | the boosters |
| Boosters XMBN, XMBP | 100/1, nfet_01v8_lvt | 1.37 uA | XMBLn, an eighth of the PMOS bias unit; 0.4 pF MIM at the cascode gate |
| Injectors XMJN, XMJP | 32/4 on 22 kohm | 6.1 uA | the servo's output vy |
| M2, drawn | 10/4 | I2 = 18.0 uA | the servo, against M2r fed by XMRS (1.8 bias units) |
| M3, M4 and M5, M1, drawn | 80/4 on 6.7 kohm, 96/2 on 9.2 kohm | 18.0 uA | a1 = a2 = 1 |
| Level shift ML, sink MK | 64/4, 8.5/2 | 1.36 uA | a local diode fed from a vbp copy |
| Output capacitors XCN, XCP | 40 x 40 MIM, 1.6 pF each | | output pole near 4 MHz |
| Servo capacitor XCC | 70 x 70 MIM, 9.8 pF | | the servo's dominant pole |

Figures from `signoff sim signoff/rebar.toml op --schematic --corner tt`.

Each booster is a common-source NMOS with its gate on the folding node and its source on a tap
of its sink's degeneration resistor, 0.6 of the way up. It holds the folding node one of its own
Vgs (0.3 to 0.45 V in weak inversion) over the tap, so the node follows the sink's own resistor
drop at every resistor corner, and its 37.5 to 44.3 dB of loop gain at 1 kHz (boost bench, five
corners and crossings) divides whatever MD's and the sink's output conductance would otherwise take
from the signal. Its loop closes through the cascode as a follower. The 0.4 pF at the cascode gate
is its dominant pole, which puts the unity-gain frequency at 5.9 to 11.2 MHz with 65 to 69 deg of
margin (booster_pm, Tian's
probe at the booster gate, which rebar_gain.spice brings out as bgn and bgp). The cascodes are
low-threshold devices so that the booster's output, one cascode Vgs over the folding node, leaves
the booster's PMOS load room at ss_cold with 512 mV in.

## How the gain adds up

The stage's gain is G = gmD / g'm, with g'm = a1 a2 gm2 the composite's conductance. Written
with the gm/I values it is

    G = r x (ID / I2) / (a1 a2),   r = (gm/I of MD) / (gm/I of M2)

and the channel's gain is G with the terms of the folding and output nodes, and the two
followers' gain. At tt (`signoff sim signoff/rebar.toml gain_terms --schematic --corner tt`):

| Term | Value | dB |
|---|---|---|
| gm/I of MD at ID = 119.5 uA | 12.37 /V | |
| gm/I of M2 at I2 = 18.04 uA | 4.19 /V | |
| r | 2.951 | 9.40 |
| ID / I2 | 6.62 | 16.42 |
| a1 a2 (I1 / I2) | 1.0015 | -0.01 |
| Ideal stage gain | | 25.81 |
| Folding and output nodes | | +0.39 |
| Followers | 0.984 | -0.14 |
| Channel | | 26.06 |

With the folding nodes boosted, the term of the folding and output nodes is positive: M2's gate
sees a little less than the output's swing, because the level-shift diode's 1/gm (about 25 kohm
at 1.36 uA) works against the servo's 1 Mohm sense resistors and MK's output conductance, so the
composite's conductance is a few percent under a1 a2 gm2. Before the boosters, the folding node
took about as much again, and the term was near zero at tt and -0.2 dB at the hot corners.

doc/gain_table.rst gives the same terms at every corner and both supply ends (`make
gain-table`). Over the five corners the channel spans 25.76 to 26.10 dB, and 25.73 to 26.16 dB
with both supply ends (signoff run, extracted blocks). ID / I2 hardly moves, so what is left is
r, the devices' own process, supply and temperature terms, and the term of the output node.

## The gain over the passive crossings

The specification holds the gain across process, and the kit's resistor and capacitor corners are
independent of its MOS corners. signoff/rebar_crossings.toml runs the gain at nine crossings (MOS
corners against the other passive corner and the other supply end) and 30 mismatch samples at the
lowest and the highest of them. Before the boosters, the gain at ff, 1.71 V, 85 C with high
passives was 25.17 dB. A study of the unboosted stage at that point and at the same point with low
passives (gain_terms and a bench printing each conductance at the folding node, schematic) found
the folding node 58 mV higher with high passives (0.428 against 0.370 V), so MD had 103 mV over
Vdsat instead of 161 and its gds was 42.7 uS instead of 24.3 uS, against the cascode's 380 uS of
gm and gmb. The loss term was -0.75 dB against -0.32 dB, and r lost another 0.11 dB as MD
neared the edge. Across that point the room for MD and the sink together is only 172 mV, and MD
needs about 160 mV for the loss of the low-passive case, so no bias level alone gives it back.
Two more ways were open: less output conductance at the folding node (a longer MD, which the input
capacitance budget of 5 pF a side does not allow, or a boosted cascode) or more gm in the cascode
(more IL, which moves the gain law and costs supply current). We boosted the cascodes.

Each attempt below was run on the schematic with today's benches (`signoff sim` of a study
configuration with the five corners and nine crossings, gain_terms, op, boost, noise, thd and
idle), except the design as built, whose figures are from the sign-off runs.

**Booster on the sink's source node.** An NMOS booster (nfet_01v8_lvt 20/4 at 1.25 uA) with its
source on the sink's own source node regulates the sink's Vds to its own Vgs, 0.47 V at tt. The
folding node rose by 60 mV at tt and by more at 85 C, where MD went into triode: the gain was
26.44 dB at tt, 24.35 dB at ff, 1.71 V, 85 C and 21.58 dB there with high passives. Nothing else
was run. A low-threshold device in weak inversion still needs 0.30 to 0.48 V of Vgs (a one-device
deck at 1.25 uA), so the booster's source has to sit lower than the sink's source.

**Booster on a tap, no compensation.** With the booster's source on a tap at half the sink's
drop and a 200/2 booster, the gain over the fourteen points was 26.23 to 26.61 dB, but two
faults showed. The two halves of the split resistor each carry the kit's head resistance, so the
sinks' resistance rose by 5 %, the sinks lost 5.6 uA and the servo's injectors stood at 11.7 uA
instead of 6. And the idle transient oscillated at 6.4 MHz, 0.43 Vpp at the folding node at tt,
because the booster's output node had no capacitance of its own and the folding node's pole came
first. The ring bench read 270 to 2400 % overshoot. The resistors were made 1.3 um shorter than
one resistor of the same value, and the booster got a MIM at the cascode gate as its dominant
pole.

**Tap at 0.6, first commit.** With the tap at 0.6 of the drop, a 100/1 booster, 0.8 pF at the
cascode gate (a 20 x 20 MIM) and the tail feed cut to 15/16 of a bias unit to bring the gain back
to 26 dB, every row of the sign-off and the crossings was met. The design review of this commit
found the step error at tt, 1.89 V, low passives at 2.15 % (the gain was 26.19 dB there), the
booster's load 17 mV over Vdsat at ss_cold, and the MIM twice the 0.4 pF its comment named, which
slowed the booster's recovery from overdrive. XMPTC had also fallen to 41 mV over Vdsat at ff_hot,
because its room is Vsg of XMPT less Vsd of XMPT, and the smaller tail feed lowered XMPT's Vsg.

**As built.** The cascodes became nfet_01v8_lvt (the booster's output sits about 0.1 V lower, and
its load keeps 146 mV at ss_cold), the MIM 14 x 14 (0.4 pF), the tail feed went back to a whole
unit and the tail to 24 units, the sinks to 213/2 so that the injectors stand at 6.1 uA, and the
replica current came down 1 % so that the gain sits about 0.06 dB over 26 dB at tt.

| Figure | Before the boosters | Tap at 0.6, first commit | As built |
|---|---|---|---|
| Gain tt, ss_cold, ss_hot, ff_cold, ff_hot (dB) | 26.08, 25.84, 25.99, 25.92, 25.83 | 26.11, 25.82, 26.13, 25.95, 26.14 | 26.06, 25.76, 26.07, 25.91, 26.10 |
| Gain over the crossings (dB) | 25.17 to 26.08 | 25.76 to 26.27 | 25.73 to 26.21 |
| Gain with 30 samples at the lowest and highest crossing (dB) | not run | 25.65 to 26.41 | 25.57 to 26.37 |
| MD at ff, 1.71 V, 85 C, high passives (mV over Vdsat) | 103 | 89 | 87 |
| ss_cold, 512 mV in: MD, sinks, booster load, XMT (mV over Vdsat) | 832, 88, none, 53 | 662, 258, 17, 62 | 659, 260, 146, 53 |
| ff_cold, 512 mV in: MD, sinks, booster load (mV over Vdsat) | 780, 77, none | 622, 234, not printed | 621, 236, 490 |
| noise_100k at tt (sources, gain stage), nV/rtHz | 11.49 (9.13, 6.85) | 11.57 (9.13, 6.98) | 11.55 (9.08, 7.01) |
| THD at ff_cold, 1.89 V (dB) | -53.8 | -54.3 | -54.2 |
| Bolometer currents (uA) | 19.84 to 20.08 | 19.84 to 20.08 | 19.84 to 20.08 |
| Supply current at tt (uA) | 514.8 | 500.6 | 497.4 |
| Booster phase margin (deg) | none | 73.2 to 78.0 | 65.5 to 69.1 |

The first column is the landed design's sign-off run with the bench bolometers that follow the
die (core extracted), its crossing from the crossing study of that design (schematic). The other two come from
`signoff run` of signoff/rebar.toml and signoff/rebar_crossings.toml: the first commit with the
core extracted, the design as built with the three drawn blocks extracted. The op figures are
from `signoff sim ... op --schematic` of each netlist.

Three things are left. The gain at the five corners spans 0.34 dB, more than the unboosted stage's
0.26 dB, because the loss that the boosters removed had grown at 85 C and so partly cancelled r's
rise with temperature. The stretch row gain_tight (25.8 to 26.2 dB) therefore misses at ss_cold
(25.76 dB). Centring 0.04 dB higher would meet it with no margin and put the step error at tt,
1.89 V, low passives at 2.0 %, so the gain was centred for the step. A replica sink at a quarter of
the bias unit's density (115.2/2) would give I2 a temperature coefficient that cancels most of r's,
and it brought the five corners to 0.26 dB, but its current then followed the resistor corner:
tt with low and high passives read 25.94 and 26.21 dB, a wider spread over the crossings than
before, so it was not kept. noise_100k at tt with low passives is 12.25 nV/rtHz (12.19 before the
boosters): low passives lower every degeneration resistor, so the sources' and the sinks' noise
currents grow, and the sources alone give 9.74 nV/rtHz there.
The gain's random sigma over 30 samples is 0.063 to 0.076 dB at the five corners. Over 100
samples at tt it is 0.0646 dB with the boosters and 0.0604 dB without (study run of the design
review, core extracted), so the 0.045 to 0.055 dB that the landed design reported over 30
samples was a low draw, and the boosters add little. All three are listed in signoff/pending.

## The input range from 63 to 512 mV

This work came before the boosters, and its sizes and figures are of that time (tail at 26
units, sinks at 229/2, folding cascodes on vbnc). The replica bias of vbnc now serves only the
cascodes of the tail feed and the bolometer replica sink.

The bench bolometers follow the die (bench/bolometer.inc, 10 kohm at 27 C and -2 %/K, so
25.6 kohm at -20 C and 3.13 kohm at 85 C), and at 20 uA the pins sit at 512 mV when cold and at
63 mV when hot. The tail node follows the pins, one Vsg of MD above them, so at 85 C and 1.71 V
the fast corner leaves only about 0.71 V for MD, the folding node and the sink below it, and at
-20 C the slow corner leaves only 0.35 V above the tail for its source and cascode.

Three things hold the stage over that range.

- The folding cascode's gate vbnc is a replica of the sinks' own need: a resistor carrying the
  sinks' 0.2 V drop at 2.5 uA, plus one Vgs of a narrow NMOS diode (0.8/2), so the folding nodes
  sit 75 to 115 mV over the sinks' Vdsat at every corner, and MD gets what is left. With 0.3 V of
  sink degeneration there was no room for both at 85 C.
- The tail has its own reference unit (XMPT, 64/2, eight times the area of the 16/1 bias unit) at
  10 uA from an NMOS copy of vbn, with 33 mV of degeneration and a cascode gate from a diode of
  its own, so at ss_cold, 1.71 V and 512 mV in the tail and its cascode keep 53 and 67 mV over
  Vdsat. The other copies of vbp keep their 0.2 V.
- The injectors stand at 5.5 to 6.3 uA over the corners and both supply ends, and at 3.4 to
  8.3 uA over the 30 mismatch samples of every corner and supply end, so the servo holds in every
  sample.

Every saturated device keeps at least 50 mV over Vdsat at the five corners (doc/headroom.rst,
`make headroom`, schematic), the least being XMPTC at ff_hot with 50 mV.

What the stage did not hold was MD's output conductance at the hot end. At ff, 85 C and 1.71 V,
MD had 161 mV over Vdsat and its gds was about three times what it is at tt, so the folding node
lost 0.3 dB more of MD's current than at tt. That set the low end of the gain (25.62 dB there),
and at the crossing with high passives the gain was 25.17 dB. The boosters (section The gain
over the passive crossings) took that loss away.

### Attempts

Each attempt below was run with today's benches and drawn core and the circuit files of the
commit named: ac at the five corners and both supply ends (`--samples 0 --at vdd=1.71,1.89`),
noise at tt and ss_hot, thd at ff_cold at both supply ends, idle at tt and op (schematic) at
ss_cold, ss_hot and ff_hot with 1.71 V. Gains are in dB, margins are Vds over Vdsat in mV, and
noise_100k is in nV/rtHz with the bolometer sources' and the gain stage's shares.

| Figure | Landed design (2822ee1) | First attempt (89b2d6f) | As built |
|---|---|---|---|
| Gain tt, ss_cold, ss_hot, ff_cold, ff_hot | 26.05, 25.58, 24.84, 25.94, 25.03 | 26.14, 25.90, 26.05, 25.96, 25.89 | 26.08, 25.84, 25.99, 25.92, 25.83 |
| Gain at the other supply end (tt at 1.71 and 1.89 V) | 25.98, 26.11, 25.99, 25.37, 25.75, 24.36 | 26.08, 26.21, 26.07, 26.17, 25.78, 25.67 | 26.02, 26.15, 26.02, 26.11, 25.73, 25.62 |
| MD at ff_hot, 1.71 V, and at ss_hot | 60, 79 | 155, 227 | 161, 240 |
| XMTC (XMT) at ss_cold, 512 mV in | -141 (-14) | 47 (54) | 67 (53) |
| Injectors at ss_cold (512 mV) and ff_hot, 1.71 V (63 mV), uA | 0.48, 5.60 | 4.85, 5.68 | 5.49, 6.07 |
| noise_100k at tt (sources, stage) | 11.27 (9.13, 6.49) | 11.48 (9.13, 6.85) | 11.49 (9.13, 6.85) |
| noise_100k at ss_hot (sources, stage) | 8.33 (2.90, 7.63) | 8.31 (2.90, 7.63) | 8.32 (2.90, 7.63) |
| THD at ff_cold, 1.71 and 1.89 V, dB | -54.7, -54.3 | -54.2, -53.8 | -54.1, -53.8 |
| Supply current at tt, uA | 490.6 | 512.6 | 514.8 |

The other-supply row lists tt at 1.71 and 1.89 V, then ss_cold at 1.89 V, ss_hot at 1.89 V,
ff_cold at 1.71 V and ff_hot at 1.71 V. The landed design missed the gain row at both hot
corners and the supply ends, because MD ran out of room at 63 mV in, and the tail's cascode sat
141 mV in triode at -20 C, where the servo's injectors fell to 0.48 uA.

**Folding node moved by hand (study).** With an ideal source lowering vbnc by 0, 50 and 100 mV
(gain_terms, 1.71 V, schematic), ff_hot's gain went 24.36, 24.99, 24.78 dB: MD's margin rose
from 60 to 141 mV, but the 0.3 V sinks lost theirs (84 to 1 mV). The loss is MD's gds against
the cascode's input conductance: at tt MD has 13 uS and the cascode about 380 uS, at ff_hot with
60 mV of room MD has 75 uS. With 0.3 V of degeneration there was room for MD or the sinks, not
both.

**Sinks at 0.2 V.** With the whole vbn family's degeneration cut from 0.3 to 0.2 and 0.15 V, the
gain at ff_hot and 1.71 V rose to 25.52 and 25.51 dB and ss_hot to 25.88 and 25.95 dB, while
noise_100k at tt went from 11.28 to 11.52 and 11.76 nV/rtHz and noise_1k from 23.7 to 26.4 and
29.1 nV/rtHz (schematic). We took 0.2 V.

**First attempt.** The replica bias of vbnc, a tail of its own (then 32/2 with 75 mV) and the
0.2 V sinks, at first with the 40 kohm injectors, put the injectors at 9.5 uA and into triode
under the lower folding node (gds 311 uS at tt, a loss of 0.38 dB). The sinks were raised by
3.3 % to bring the injectors back to about 5.5 uA and their resistor cut to 30 kohm, the size
that fits 9 uA at high resistance under the folding node at ff_hot. The tail at 75 mV left XMT
and XMTC 14 and 26 mV over Vdsat at ss_cold; the 64/2 unit with 50 mV gave 54 and 47 mV. That is
the first attempt of the table, which met every row.

**Every device 50 mV over Vdsat.** Four devices still sat under 50 mV (XMFSC at ss_hot, -26 mV; XMNO at the fast
corners, 47 mV; XMPTC at ff_hot, 45 mV; XMTC at ss_cold, 47 mV). The vbnc source lost its
cascode (vbnc reaches 1.2 V at ss_hot, and a few percent of current moves the diode by
millivolts), the bolometer replica's cascode XMNCO doubled in width, the tail's degeneration went
to 33 mV, and XMPTC became 144/3, whose higher Vsg leaves it room at ff_hot while XMPT sits
about 15 mV under XMT's Vsd. Widening XMNCO moved the bolometer currents 0.5 % up, so
XMB went back to twice XMBD (it had been 0.5 % wide). The diode XMFD went from 0.7/2 to 0.8/2,
which moved about 12 mV of margin from the sinks to MD at tt and lowered the tt gain by 0.035 dB,
away from the step row's limit.

**Linear output range.** With the 30 kohm injectors, the transistor channel's DC transfer left
its straight line by 5 % at 467 mV of differential output at tt (`make linearity`), against
about 690 mV for the landed design. A large differential output draws more common-mode current
from the square-law loads, which the servo supplies through the injectors, and under the lower
folding node (0.39 V at tt) the injectors stopped near 10.8 uA. At 22 kohm they reach further,
and `make linearity` puts the 5 % point at 567 mV (a DC sweep of the schematic at tt, 28 mV in,
gave 525 mV out with 30 kohm, 543 mV with 22 kohm and 547 mV with 16.7 kohm, against 567 mV on
the line). noise_100k rose by 0.01 nV/rtHz. The faster servo then rang by 16.5 % at ff_hot with
7.2 pF, so its capacitor went to 9.8 pF (9.1 %).

**Tried and dropped.** A resistor from lsr to vss (540 kohm and 1 Mohm), to make I2 rise with
the supply, cut the supply term at tt from 0.12 to 0.04 dB but moved I2 with Vsg2 as well, so
the fast corners fell further (ff_hot at 1.71 V minus tt grew from 0.47 to 0.54 dB). The
replica sink XMRS and the tail's NMOS feed at four times the area left the gain's sigma at
0.059 dB at tt (schematic, 30 samples). Folding cascodes two and three times as wide raised the
tt gain as much as the hot corners' and were not kept.

**Centring.** The gain then spanned 25.67 to 26.21 dB over the corners and supply ends, and a run
of every bench at both supply ends (`signoff sim signoff/rebar.toml ac noise thd step idle loop
ring startup offset --at vdd=1.71,1.89`) found one miss: the step row's 2 % at tt with 1.89 V
(2.33 %), a point the row itself does not run. The step error follows the gain at tt, and the
gain with mismatch at ff_hot and 1.71 V had 0.075 dB left, so the replica current I2 went up by
about 1 % (XRRS from 33.33 to 32.84 um), which lowers the gain by 0.05 dB everywhere. The same
run on the result met every row at both supply ends but the two stretch rows: step 1.66 % at tt
with 1.89 V, and the gain with mismatch 25.52 dB at ff_hot with 1.71 V. That is the design as
built, the last column of the table.

The gain's random sigma is 0.045 to 0.055 dB over 30 samples at every corner (signoff run),
against the architecture's 0.05 dB budget, and is listed in signoff/pending. The servo's sense
pair at four times the area (160/8, with its NMOS mirror at 8/16) brought it to 0.039 to
0.047 dB (`signoff sim signoff/rebar.toml ac`, five corners), but the pair's gate capacitance on
the 1 Mohm sense node put a pole near 30 kHz into the servo's loop: servo_ring read 31 to 40 %
and the noise at ff_cold 24 nV/rtHz at 100 kHz. The mirror alone at four times the area gave
0.043 to 0.053 dB. Neither was kept. Every gain row is
met, the closest being gain_mismatch_supply_ends, 25.52 dB at ff_hot and 1.71 V.

## Earlier work on the gain stage and bias

The entries below come from the first cut and from the gain-accuracy work that followed, made
with bench bolometers held at 10 kohm at every temperature. Sizes and figures in them are those
of their time; the sections above give the design as it is. The follower, bench and model
entries after them still describe the design.

### First cut

**Level-shift diode drawn backwards.** The first netlist had the level-shift device ML with
drain and source swapped. Its gate was then tied to its source on lsn, so it was off, and the
small sink MK pulled M2's gate far below the output. ML was then diode-connected from lsn to the
output (gate and drain on lsn, source and well on gn), so it lowered M2's gate by its own Vsg at
a constant current.

**Distortion at ss_cold.** The first thd runs gave -41.0 dB at tt and -16.4 dB at ss_cold. The
load_sweep bench, which pushes a current into gn and fits a cubic to v(gn), reproduced it
(-39.4 dB at tt, -14.4 dB at ss_cold). A transient with the inner nodes saved showed M2's drain
rising to 1.42 V on the negative half at ss_cold, so M2 went into triode, the composite stopped
taking current and the swing grew to 330 mVpp a side. Under M2 sat the NMOS diode M3 (0.78 V)
and 0.33 V of degeneration, which left M2 only 0.16 V over Vdsat at rest. We made a1 = 1, cut the
M3 and M4 degeneration to 0.16 V, and moved M3 and M4 to nfet_01v8_lvt, which gives M2 another
0.2 V. The thd figure at ss_cold went from -16.4 dB to -47 dB.

**Level-shift sink in triode.** With more overdrive on M2, M2's gate (lsn) sits only 0.34 V above
vss at ss_cold. The level-shift sink MK took vbn with 0.3 V of degeneration, so it ran in triode on
the swing and its current followed the signal. The level shift then added its own HD3 (-45 dB
between lsp and lsn). MK has since mirrored a local diode with 0.1 V of degeneration, fed from a small
PMOS copy of the bias unit.

**Noise traded for headroom.** To give M2 more room we first cut the M3 and M4 degeneration to
0.11 V (5 kohm) and the M5 and M1 degeneration to 0.12 V. THD at ss_cold improved to -45.9 dB, but
noise_100k at ss_hot rose to 12.06 nV/rtHz, because the composite's mirrors then added about 11 % of the
output noise power instead of about 6 %. We put 0.21 V back on M5 and M1, whose drains have room, set M3
and M4 to 0.16 V and doubled their width for a lower Vgs. The low-threshold NMOS under
M2 then gave the headroom that the resistors could not. noise_100k was 11.91 nV/rtHz at ss_hot.

**HD3 against gain tracking.** The remaining HD3 is the square law of M2, about
(0.1 V x gm/ID)^2 / 32 with a few dB more in simulation. It is worst at the cold corners, where
M2's gm/ID is highest. A lower gm/ID helps HD3 but moves M2 away from MD's inversion level, and
then the gain no longer tracks over process. M2 at W/L = 6/4 gave -46.2 dB at ff_cold with the
gain spread over 0.64 dB; M2 at 1.625/1 or 0.9/0.5 gave better HD3 but a gain spread of 1.2 dB;
6.5/4 kept the spread at 0.5 dB but gave -45.4 dB at ff_cold. We kept 6/4. One run with ML at
5/4 gave -52 dB everywhere, but only because M1 was in triode and shared the load with a resistor,
so we widened ML to 12/4 to give M1 0.1 V of margin at ss_cold.

**Gain with mismatch.** The gain_mismatch row (30 samples at every corner) failed. At ff_hot the
gain's sigma is 0.21 dB, and a regression over the samples puts 99 % of it on the tail current
against the folding sinks. The tail's sigma is 0.63 %, the sinks' 0.23 %, and the load current,
their difference, moves by about 33 dB per unit of tail error, or 0.33 dB per percent. We tried
three fixes.

1. Bias units of larger area, on the first gain stage. The tail's sigma fell from 0.7 % to 0.4 %, but the gain's sigma
   stayed at 0.21 dB, because the wider units moved the operating point of the mirrors.
2. The reference devices of rebar_bias at 16 times the area, with the resistors four times as
   wide. At 10 uA the wider references sit in weak inversion, their Vgs drops, and the tail fell
   from 255 uA to 102 uA. Matching the current density needs 16 times the reference current,
   which the supply row has no room for.
3. A loop on the load current. Two sense devices copied M3's current at 1/8 into a node fed by
   a PMOS copy of the reference, and that node drove a small trim sink beside each folding sink.
   The gain's sigma at ff_hot fell to 0.049 dB. But the loop held I2 constant over the corners,
   where the open-loop stage lets I2 rise at the slow and cold corners and so follows the
   changing gm/ID ratio of MD and M2. The corner spread grew from 0.64 dB to 0.94 dB, the gain
   row failed at ss_cold (26.59 dB) and THD at ff_cold (-45.0 dB).

The first cut kept the open-loop stage. The corners work below replaced it.

### Gain accuracy

The first cut's gain spanned 25.37 to 26.54 dB over the five corners at 1.71, 1.8 and 1.89 V
(gain_terms bench, `signoff sim --at vdd=1.71,1.8,1.89`), its sigma over 30 samples was 0.21 dB,
and the thd bench, once it held 400 mVpp, gave -45.97 dB at ff_cold. The gain table
(doc/gain_table.rst) splits each point into r, ID/I2, the loss to output conductance and the
follower. The figures below are from that bench and from `signoff sim` of ac, thd, noise and
idle at the corners named, all on the schematic.

**The probe's floor was too low.** The gm/I probe that came with the architecture uses the kit's ngspice library,
while signoff simulates the combined library. Run on the combined models, the spread of r with
every current held is 1.19 dB for the first cut's devices (not 0.80), and 0.91, 0.74, 0.62 and
0.46 dB for M2 at W/L 2, 2.5, 3 and 4. The process part vanishes near W/L 3, where M2's gm/I
follows MD's, and about 0.25 dB of temperature and 0.18 dB of supply remain. A fixed source-body
voltage on MD (0.3 to 0.7 V) brings those figures to 0.70, 0.53, 0.43 and 0.29 dB for about 2 %
of MD's gm, but needs a well bias above the tail that 1.71 V leaves no room for. So the open-loop
stage cannot meet the 0.7 dB budget, because M2 at W/L 3 costs about 2.3 dB of HD3 and THD had
none to give.

**Attempt 1, an ideal common-mode hold.** A study deck held the mean of M2's gates at the gate of
a replica M2 fed with a fixed share of the tail current, through an integrator and ideal
injectors into the folding nodes. Over the 15 points the spread was 1.36 dB at M2 W/L 1.5,
1.03 dB at 2 and 0.89 dB at 3 (with the level-shift diode widened to 64/4 for M1's room), because
the first cut's load current had drifted in a direction that partly cancelled r, and the hold
takes that drift away. A coefficient of -0.1 %/K on the replica current brought it to 0.42 dB.
At W/L 3 the loss to output conductance grew from -0.5 dB at tt to -0.9 dB at ff_hot. The deck
was removed once the real servo was built, and THD was not run on it.

**Attempt 2, the servo in transistors at M2 W/L 3.** The servo as it was then built (replica M2
in the core, 1 Mohm sense resistors on lsn and lsp, a PMOS sense pair, degenerated NMOS injectors
standing at 4.6 to 5.5 uA) held the servo error to 2 to 3 mV and made ID/I2 flat within
0.05 dB. The spread was 0.98 dB. Three faults were met on the way. The first folding sinks were
sized from a wrong resistor formula, so IL alone exceeded the target and the injectors sat at
zero with the loop against its rail. The replica current came from a PMOS copy turned by an NMOS
mirror, whose cascode had no room at the slow corners, so I2 moved by 8 % with the supply at
ss_cold. It became 1.65 NMOS bias units straight from vbn (1.8 units today). The sense pair's tail was 100 mV in
triode until the pair's wells were tied to their source. What remained was the folding node:
at W/L 3, I2 falls to 13.6 uA, the NMOS cascode runs at 9.5 uA in weak inversion, and the share
of MD's current lost to MD's own gds and the sink grows from 6 % at -20 C to about 13 % at
85 C. The loss term then spans 0.5 dB, more than r gains.

**Attempt 3, M2 between the two.** With the same servo, M2 at W/L 2 gave 0.91 dB (THD -56.3 and
-55.7 dB at ff_cold at 1.71 and 1.89 V, noise_100k 11.80 nV/rtHz at ss_hot, 498.7 uA at tt), and
W/L 2.5 gave 0.81 dB, which we kept. Two side trials did not help. MD at L = 2.5 cut the loss by
0.08 dB everywhere but worsened r, for 0.85 dB. A temperature coefficient built as a density
mismatch between the replica sink and the NMOS reference moved I2 the wrong way with a density
ratio of 8 and made the loss term worse with a ratio of 1/4 (1.41 and 1.16 dB). Such a
coefficient also carries the resistor corner into I2 one for one, since it is a voltage over a
poly resistor. The composite's degeneration resistors were then widened (R3, R4 to 2/40,
R5, R1 to 4/110) because their mismatch set most of the remaining sigma: the gain's sigma went
from 0.08 to 0.061 to 0.073 dB.

**Attempt 4, less level-shift current.** The level-shift diodes draw their bias from gn, so the
NMOS cascode carries I1 less that current. Cutting it from 4 uA to 2 uA, and then to 1.33 uA
(MK at a third of its diode, with three times the resistor), raised the cascode's current and
gm by a fifth and took most of the temperature term out of the loss, which then spanned -0.02 to
-0.18 dB. The spread fell to 0.71 and then 0.66 dB over the 15 points. The cost is noise and
settling. ML's own noise grows as its gm falls, so noise_100k at ss_hot went from 11.79 to
11.92 nV/rtHz once the folding sinks were raised to bring the injectors back to 5 uA, and the
composite's overshoot at ff_cold went from 15 to 20 % against the 23 % row, because lsn now sits
behind 1/gm of a diode at 1.33 uA.

Two trials on the sigma, on the schematic at tt and ff_cold, were not kept. M2 and its replica
at four times the area (20/8) cut the gain's sigma by 7 %, and the sense pair at four times the
area by 8 %. Neither brings it to 0.05 dB on its own, and M2's size is drawn in the core.

**The servo rang.** A common-mode current step of 0.5 uA into gn and gp (ring bench) made the
injector current overshoot by 19 to 28 %, worst at ff_hot, with the first 2.9 pF at the sense
pair's output. At 7.2 pF it overshot by 2 to 6 %, and THD at ff_cold stayed near -54 dB,
because the servo's hold at DC, not its bandwidth, is what straightens the loads at 10 kHz. The
row servo_ring now holds that overshoot to 23 %.

As kept then, on the extracted core and with the bench bolometers held at 10 kohm, the design
spanned 25.64 to 26.30 dB over the 15 points (0.66 dB, centred 0.03 dB under 26 dB), inside the
0.7 dB budget, and its sigma over 30 samples was 0.052 to 0.065 dB, over the 0.05 dB budget. MD's
gm at ss_hot was 0.997 of the first cut's, THD at ff_cold was -54.2 dB at 1.89 V, and the supply
current was 491 uA at tt.

**The level-shift diode, backwards.** For the planted fault we checked the slip recorded above.
Swapping only the drain and source of ML changes nothing, because the device is symmetric and
its gate still sits on the lower terminal, so it stays a diode from gn to lsn. The fault that
breaks the stage ties the diode's gate to the output side (gn) instead, which turns ML off. The
level-shift sinks then pull M2's gates down and the gain falls to 17 to 21 dB.

### Bias and bolometer sources

**Bias devices at the edge of saturation.** The first cut's headroom table had the cascode XMNC2
of the branch that feeds the PMOS reference 104 mV in triode at ss_cold, because it hung from
vbpc, 0.2 V under vbp. At ff_hot the PMOS reference and every copy under vbpc sat up to 32 mV
below Vdsat, because the Vsd of XMP and its cascode add up to Vsg of XMP alone. The NMOS copy now
drains into vbp, and vbpc comes from a diode of its own (XMPB, a narrow 1/1.2 device with 30 kohm
of degeneration at 5 uA). A narrow diode alone left vbpc too low at ff_hot and a degenerated wide
one too high at ss_cold, so we took half of each. The PMOS cascodes are three units wide, and
the NMOS reference cascode and the folding cascodes are twice as wide, for lower Vgs. Every bias
device then kept at least 55 mV over Vdsat at the five corners.


**Replica sink in triode at ss_cold.** The ibolo pin sits at only 0.27 to 0.29 V at ss_cold.
A sink taken from vbn, with the 0.3 V degeneration of the folding sinks, had no Vds left, so
the first cut gave it its own low-degeneration mirror.

**Bolometer currents off by 2 %.** The new bolometer-current rows read 19.63 uA at ss_cold and
20.26 uA at ff_hot. Three causes added up. The replica device XM1 ran without a cascode, so it
saw its own Vsg as Vds while the output devices saw about 0.17 V. The sink was a single NMOS
whose current moved by 1.5 % as the pin went from 0.27 V (ss_cold) to 0.96 V (ff_hot). And the
sink was fed from vbp and vbpc, whose PMOS reference reads 0.8 % low at ss_cold and has a
device in triode at ff_hot. The replica now carries a half-size cascode, and the sink is a
cascoded half-current copy of the NMOS reference turned round twice, with matched Vds in every
mirror. The currents then stayed within -0.38 % and +0.53 % over the corners.

**Weak-inversion source devices.** Pushing the bolometer source devices into weak inversion
(L = 1, W/L = 400) gave the most room for the degeneration resistor, but at ff_hot the replica
cascode was left at about 0.09 V of Vsg, 8 mV above Vdsat. A cascoded replica needs about
0.26 V of Vsg on the source device at ff_hot, which caps W/L near 200.

**A cascoded sink with both gates on one line.** The short NMOS cascode has a higher threshold
than the long mirror device, so with both gates on vbo the mirror device sat in triode by 30 to
80 mV. A 30 kohm resistor (XRZ) now lifts the cascode gates 0.15 V above vbo.

## Drawn follower and bolometer sources

Both blocks are drawn by their own klayout.db scripts (layout/rebar_follower.py and
layout/rebar_bolo_bias.py) with the drawing helpers of layout/sky130_draw.py, which the core's
script shares. Their configurations (signoff/rebar_follower.toml and rebar_bolo_bias.toml) pass
DRC, LVS and their one row with the block extracted, and every bench of the channel now runs all
three drawn blocks extracted.

**No common unit in the follower's bias mirror.** The tail, sink and bias diode are 76, 19 and
8 um wide at L = 8, and their resistors 9.5, 2.375 and 1 um wide. No unit divides all three above
1 um, and the resistor unit would be under the kit's 0.35 um minimum width. The tail and sink,
whose ratio sets the currents in MI and MF, are drawn as 8 and 2 fingers of one 9.5 um unit, and
their resistors as 4 and 1 parallel chains of one 2.375 um strip. The bias diode and its resistor
keep their own widths at the centre of their rows, with dummies of their own. Each resistor is
8 series strips of 30 um, and every strip adds a head resistance in simulation, so the extracted
resistors read about 3.8 % above the schematic's, with the ratios exact.

**Via rows past the track ends.** The follower's first DRC run flagged m2.4_a (KLayout) and
met2.2 and met2.5 (Magic): the guard rings' via rows ran past second-metal tracks that ended at
the ring's inner edge. The tracks now span each ring's whole width.

**One well per source unit.** Every PMOS of the bolometer sources has its well on its own source
(XM3 on sact, XM4 on dact and so on), so a common-centroid array needs a well per unit, tapped on
both sides, on a 3.75 um pitch that keeps wells of different nets 1.27 um apart. Wells shared by
the units of one device would put that device's units side by side and break the centroid. The
end dummies take the source net of their neighbour, in their own wells, so no vdd line crosses the
rows.

**A resistor merged by the tracer.** The replica's two resistors in series (XR1, XR2) meet at
rep1, which nothing else touches, so the layout test's tracer merged them into one resistor and
then found no match for the schematic's two. rep1 carries a label now, as a port-like name for the
tracer; LVS was not affected.


**No loop gain with a 1:1 mirror.** With the mirror load of the input pair at 1:1, the loop gain
seen at sense stayed near one and the loop bench found no unity crossing. The mirror now returns
1.5 times the input device's current to the output (MPL and MO at 2:3), and the output sink takes
a quarter of the tail so that both pair devices still carry half the tail.

**Mirror length.** The mirror devices set a pole inside the loop and the output conductance. At
L = 4 a 10 mV step rang by 13 %, and at L = 1 the follower gain fell from 0.983 to 0.978.
L = 1.5 sits between them.

**Input device length.** MI at L = 3 added too much capacitance at the gain-stage outputs. It
is L = 2, W = 600, which still gives 1200 um2 against flicker.

**Flicker from the bias mirror.** With an undegenerated bias mirror, the output sink MS added
about 20 nV/rtHz at 1 kHz. Every source of the bias mirror, the tail and the sink now carries
0.2 V of poly degeneration.

**No Miller capacitor.** The architecture first gave the follower Miller compensation. With the loop gain at
sense near 1.5 there is no high-gain node to split, so a 5 pF capacitor at the output (XCO) damps
the step instead. The phase margin then reads above 100 deg at every corner. Because the loop
gain is so low, that figure says less than usual, and the ring and step benches are the better
check of the settling.

## Benches

**Idle current counted twice.** The idle bench splits the supply current with a second copy
of the channel that has one supply source per block. In its first version the second copy hung
from the same supply as the channel, so idd_ua read 1017 uA. It now has its own supply, and the
bench prints the sum of the blocks beside idd_ua, so that a difference between the two copies
shows.

**No max() of two values in ngspice.** The control language's max() takes one vector, so
max(a, b) in the startup bench was an error. The bench picks the later of the two settling
times with an if.

## Channel model

The figures below come from the model bench (`signoff sim signoff/rebar.toml model`, model
against the channel with the extracted core) while it was being built.

**Third-order term from a DC sweep.** The first model took the gain stage's cubic term from a
DC sweep of the stage alone. Its HD3 at 400 mVpp then read 1.3 dB low at tt and 4.9 dB low at
ss_hot against the transistor channel. The load servo does not hold the common mode at twice the
signal frequency the way it does at DC, and the stage's common mode mixes back into the
difference. The model bench now takes the term from a 10 kHz record of the stage alone at the
amplitude that gives 400 mVpp at the outputs, with its sign from the phase of the third
harmonic. HD3 now agrees within 0.1 dB at tt and ss_hot. The price is that the model's DC curve
bows more than the transistors' at the ends of the sweep, 3.5 mV against 3.0 mV from a
straight line at 300 mV out (make linearity at tt, model against the extracted core).

**Stage output as R parallel C.** With the stage's output taken as rstage in parallel with a
capacitor, the model's bandwidth read 11 to 14 % low at every corner. The stage alone peaks by
about 3 dB near 3 MHz, because the diode-connected composite load has an inductive output. The
model then took the load as rstage plus lstage in parallel with cstage, both found from the
output admittance at 1 MHz (3 MHz today, below), and its bandwidth came within 2.8 to 4.4 % of the
transistors'.

**OpenVAF dropped a capacitor.** Written as one contribution, `I(stage) <+ -drive/rstage +
V(load_current) + ddt(cstage*V(stage))`, the compiled model had no cstage in its small-signal
response, and the bandwidth read 290 % high. OpenVAF had turned the sum into an implicit
equation. Each ddt now sits in a contribution of its own, which matches a SPICE RLC exactly, and
tests/test_model_va.py checks the stage's response against the closed form.

**Noise shares read as powers.** The first noise fit took the device columns of the swept
.noise as powers and found 48 uV/rtHz of white noise. They are densities in V/rtHz, and the fit
squares them before it sums. ngspice writes the device columns of a swept .noise only when the
analysis is given a summary count, and the spectra are then the plot before the integrated one.

**Bandwidth low at the cold corners.** Once the bench bolometers followed the die, the model's
-3 dB bandwidth read 14.8 % low at ff_cold and 12.0 % low at ss_cold (3.9 % at tt, 1.2 to 1.7 % at
the hot corners). The input pole was not at fault: the ratio of the pins to the sources agreed
within 0.02 dB up to 10 MHz. The stage and followers were. At ff_cold the transistor channel
peaks by 1.77 dB at 2.5 MHz from the pins, and the model by 0.68 dB. At -20 C the 25.6 kohm
bolometer and 2.9 pF put the input pole near 2.1 MHz, under that peak, so the -3 dB point depends
on how much droop the peak makes up. At 85 C the input pole is near 17 MHz and the peak matters
less.

The follower alone, driven stiff at ff_cold, shows why. Its input conductance is -1.5 uS at
1 MHz, -14 uS at 3.2 MHz and -74 uS at 10 MHz, and its input capacitance grows from 1.69 pF to
3.2 pF at 10 MHz. Part of the input device's capacitance is bootstrapped by the output. Past the
follower's pole the output lags, so that part comes back, with a negative conductance that
raises the stage's peak. The admittance fits s Ca + s Cb (1 - A) with Cb near 2.0 pF at every
frequency, A being the follower's own gain. The composite load is not a plain R + sL either
(L reads 457 uH at 1 MHz and 485 uH at 3.2 MHz, and its conductance turns negative from 10 to
25 MHz).

The model now has cbootstrap, a current ddt(cbootstrap (follow V(stage) - V(outp, outn))) into
the stage node alone, as the follower's response measured with its input driven already holds
the current's effect on its output. The follower deck prints its input conductance and the
imaginary part of its gain at the probe, and cbootstrap is their ratio over omega. The probe for
both blocks moved from 1 MHz to 3 MHz, near the channel's -3 dB frequency. With the card edited
by hand at ff_cold, cbootstrap alone (probe at 1 MHz) gave -6.2 % and a 3.2 MHz probe alone
-11.3 %.

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 3.507 MHz | 3.424 MHz | -2.34 % |
| ss_cold | 2.693 MHz | 2.648 MHz | -1.68 % |
| ss_hot | 3.180 MHz | 3.137 MHz | -1.35 % |
| ff_cold | 2.907 MHz | 2.815 MHz | -3.16 % |
| ff_hot | 3.693 MHz | 3.598 MHz | -2.59 % |

These come from `signoff sim signoff/rebar.toml model -j 2 --out build/mall`, the model against
the channel with the extracted core and the other leaves in schematic. Gain, noise and HD3 kept
their agreement in the same run (at most 0.0001 dB, 0.30 % and 0.09 dB). Past 3 MHz the model's
phase still leads the transistors' (the stage's transconductance adds about 5 degrees at 5 MHz,
and the follower has more than one pole), which no row checks.
