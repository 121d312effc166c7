# Plate-rail tracker

The tracker drives VSR, the low rail of the plate drivers, to the soft-start law
VSR = VDD - A with A = min(VDD, max(0, offset - VNEG)). It is the schematic of subcircuit
`tracker` in tracker.spice, built from sky130_fd_pr__nfet_01v8 and pfet_01v8 alone. The
offset is 2 VDD / 15, which is 0.216 V at 1.62 V, 0.240 V at 1.8 V and 0.260 V at 1.95 V
before device errors.

| port | type | description |
| --- | --- | --- |
| VDD | supply | also biases the deep n-wells |
| VSS | ground | substrate |
| VNEG | input | pump output, sensed and the reference of the deep n-well devices |
| EN | input | high enables the boost amplifier, the rail follows the law either way |
| VSR | output | plate-driver low rail |

No bias input is needed.

## Design

A divider of 15 equal nfets, each in its own p-well tied to its source, sets ref = 2 VDD / 15.
The replica pair (xreplica_n, an nfet diode from VDD, and xreplica_p, a pfet with its gate on
ref) draws the current I at which one nfet Vgs plus one pfet Vsg equals VDD - ref. The same
pair is hung from VNEG (xsense_p with its n-well on its source, xsense_n in a deep n-well) and
fed with I from a mirror, so node sense sits at VNEG + VDD - ref whatever the thresholds. The
pfet follower xout, with its gate on the midpoint of the stack and its n-well on VSR, carries
the rail at 13 times the sense density while xfeed supplies 16 times I, so that any error
raises the rail. I is 2.2 nA at ss_cold, 0.137 uA at tt and 1.17 uA at ff_hot.

Coupling capacitors to VNEG carry sense, the stack midpoint and VSR through a fast rise of
VNEG, because I alone would take microseconds to move them. A boost amplifier compares VSR with
sense through two nfet followers and turns on the pull-up xboost while VSR is below sense by
more than its offset. Its inputs are shifted down one nfet Vgs, so it works in the upper part
of the range, which covers the fast rise after a short.

A detector compares sense with VSS (xdetect, tripping at Vgs(I/2) - Vgs(I/4) above VSS) and
sets hold. Hold turns on xhold (10/0.15 um) from VSR to VSS, turns off xfeed and stops the
amplifier. Hold is released by the detector, or at once by xrelease when sense rises past an
nfet threshold.

Devices that need a deep n-well because a terminal goes below VSS: xsense_n and the three
coupling capacitors xcap_sense, xcap_gate and xcap_rail, all with the p-well on VNEG. The
divider nfets and xreplica_n use isolated p-wells only to tie the body to the source.

| group | devices | W / L (um) |
| --- | --- | --- |
| divider | xref1 to xref15 | 2 / 1 each |
| replica | xreplica_n, xreplica_p, xbias_n | 1 / 8, 4 / 1, 1 / 4 |
| mirror | xmirror_n, xmirror_p, xsense_feed | 1 / 4, 2 / 2, 2 / 2 |
| sense stack | xsense_p, xsense_n, xsense_cascode | 4 / 1, 1 / 8, 1 / 0.5 |
| follower | xout, xfeed, xfeed_switch | 52 / 1, 32 / 2, 4 / 0.15 |
| hold | xhold, xrelease, xdetect | 10 / 0.15, 1 / 0.15, 1 / 2 |
| boost | xboost, pair, loads, tail | 4 / 0.15, 8 / 1, 4 / 1 and 6 / 1, 4 / 2 |
| coupling to VNEG | xcap_sense, xcap_gate, xcap_rail | 20 / 20, 20 / 20, 15 / 15 |

The rail's own capacitor, xcap_rail, is 1.75 pF at 1.5 V (AC run at tt), and xcap_sense is
3.1 pF at 1.5 V and xcap_gate 2.3 pF at 0.5 V. It decouples VSR to
VNEG, which carries the 40 pF output capacitor.

## Testbenches

Each deck starts from the tt section at 27 C and 1.8 V. A corner is set by the `.lib` section,
`.temp` and `.param vdd` together, and other settings by their `.param` lines. A run folder
sits two levels under build/ (for example build/softstart/step_tt) with a .spiceinit holding
`set ngbehavior=hsa`, and the deck is run there with `ngspice -b`.

| deck | settings | checks |
| --- | --- | --- |
| tracker_static.sp | sweep_end, load, enable | DC sweep of VNEG from +0.1 V: offset, clamp, error against the law, supply current |
| tracker_step.sp | start, load | VNEG from start to 0 V in 3 ns, 0.2 pF and 10 uA into VSR: settling, supply current |
| tracker_ripple.sp | vneg, load | VNEG held, a 10/0.3 um nfet and 20/0.3 um pfet switching 0.2 pF at 3.5 MHz, 10 uA into VSR |

Every deck also prints the largest voltage between any two terminals of any MOS (stress_max_v)
and the largest forward bias of any junction (forward_max_v), each with its device. An n-well
counts as forward when below VSS, and an isolated p-well when above VDD.

## Results

Corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V) and ff_hot (ff, 125 C, 1.95 V).
The offset is VDD - VSR at VNEG = 0 without load. The clamp is the VNEG at which VSR falls
below 10 mV. The settling time runs from the start of the 3 ns rise of VNEG until VSR stays
above its final value less 0.05 V, and the overshoot column gives the time until it also stays
below the final value plus 0.05 V. Stress and forward bias cover the static sweep to
VNEG = -VDD and the step from VNEG = -VDD.

| | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| offset | 0.250 V | 0.220 V | 0.270 V |
| clamp, VNEG | -1.578 V | -1.427 V | -1.729 V |
| VSR above the law, most | 0.038 V | 0.043 V | 0.069 V |
| VSR below the law, most | 0.003 V | 0.000 V | 0.035 V |
| step, settling to 0.05 V | 15.5 ns | 75 ns | 8.9 ns |
| step, overshoot settled | 25 ns | no overshoot | 24 ns |
| step, final VSR with 10 uA | 1.691 V | 1.681 V | 1.737 V |
| ripple, VNEG = 0 | 4.3 mV | 3.6 mV | 4.8 mV |
| ripple, VNEG = -1.0 V | 115 mV | 53 mV | 129 mV |
| ripple, VNEG = -VDD (held) | 79 mV | 72 mV | 92 mV |
| supply, held (VNEG = -VDD) | 0.60 uA | 0.011 uA | 5.3 uA |
| supply, tracking at VNEG = 0, EN high | 6.6 uA | 2.4 uA | 22.7 uA |
| supply, tracking at VNEG = 0, EN low | 1.6 uA | 0.025 uA | 16.0 uA |
| largest terminal pair | 2.004 V (xspeed_preset) | 1.925 V (xspeed_preset) | 2.093 V (xspeed_preset) |
| largest forward bias | 0.194 V (xsense_p n-well) | 0.178 V (xdetect) | 0.180 V (xsense_p n-well) |

The offset at ff_hot lies 0.035 V above the nominal 0.25 V, which is why VSR is that far below
the nominal law there. With EN low the rail still follows the law (offset 0.253, 0.226 and
0.270 V), so it is defined in idle and follows VNEG as it decays. While held, VSR stays within
3 mV below VSS under the ripple load.

The stress on xspeed_preset comes from the edge of run when hold is released, and it passes
2.05 V at ff_hot only.

## Open points

- The plate driver's nfet cannot pull its plate down to VSR near the top of the range. With
  VNEG = 0 its gate drive is only VDD - VSR, and the 0.2 pF plate of the ripple runs falls to
  1.782 V at tt, 1.604 V at ss_cold and 1.929 V at ff_hot instead of to VSR. The last stage of
  the plate driver needs another pull-down, which belongs to negpump_phases.
- The sink is weak. With 10 uA pushed into VSR the offset drops to 0.114 V at tt and to
  -0.076 V at ss_cold, where VSR is driven above VDD, and at VNEG = -1.0 V the rail sits
  0.14 V (tt) and 0.33 V (ss_cold) above the law. The error raises the rail, so it only slows
  the start-up, but a pump current of tens of microamperes will not be sunk at ss_cold. An
  active sink driven from the boost amplifier was tried and taken out, because the ripple at
  VNEG = 0 grew to 0.24 V at tt and 0.55 V at ss_cold.
- The brief's stimuli below -VDD (the sweep to -2.0 V and the step from -1.9 V) push sense below
  VSS by more than the offset. The n-well of xsense_p is then forward-biased by 0.39 V at tt and
  0.55 V at ss_cold, and the source of xdetect by 0.46 V at ss_cold. The pump cannot take VNEG
  below -VDD.
- After a slow rise of VNEG, hold is released only through the detector, whose pull-up is I/4.
  At ss_cold that is 0.55 nA, so the release can take microseconds unless sense passes the
  threshold of xrelease.
- The supply current follows I, which is set by threshold voltages in weak inversion. The
  steady-state figure is 0.60 uA at tt but 5.3 uA at ff_hot.
- The divider carries 4 fA at ss_cold and 2 pA at tt. Leakage of its p-wells to the deep
  n-well is not in the models and would shift ref.
- The idle rule of review row S2, which takes the low level of the SNA and SNB drivers from
  this rail, has not been run with the tracker.

## Offset reference without a divider

reference_probe.sp checks a replacement for the divider that fits the well rules. A plain
stack from VDD to VSS (nfet diode 4 / 1 um on top, pfet 0.42 / 8 um below with its gate on VSS)
carries the reference current. The same pair, in the opposite order, hangs from VNEG. The pfet
sits in an n-well on VSR and the nfet in the p-well on VNEG, so neither copy has body bias. The
offset is the sum of the two body-effect shifts of the plain stack. The nfet of the VNEG copy is
0.5 um wide, which trims the offset down from about 0.32 V. The copy is fed by an ideal current
mirror in the probe.

| corner | offset (V) | VDD current of the probe, stack and copy (nA) |
| --- | --- | --- |
| tt | 0.239 | 69 |
| ss_cold | 0.241 | 1.5 |
| ss_hot | 0.200 | 72 |
| ff_cold | 0.269 | 73 |
| ff_hot | 0.226 | 512 |

Equal device sizes in both copies give 0.31 to 0.34 V, and this spread is almost flat with
temperature. The narrow nfet lifts the VNEG copy by about n Ut ln 8, so the offset falls with temperature and sits at
the lower limit at ss_hot. The stack is built into tracker2.spice, described below.

## Tracker with the body-effect reference

tracker2.spice contains subcircuit `tracker`, which uses the reference stack above and keeps to
the well rules, and subcircuit `plate_driver`, the plate driver that takes its low level from
VSR. Both are built from sky130_fd_pr__nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone. Every nfet
has its body on VSS and every pfet on VDD, except for two islands: the p-well on VNEG (in a
deep n-well on VDD) holds xsense_n and xsink_tail, and the n-well on VSR holds xsense_p,
xsink_diode, xsink and xclamp.

| port | type | description |
| --- | --- | --- |
| VDD | supply | also biases the deep n-well |
| VSS | ground | substrate |
| VNEG | input | pump output |
| VSR | output | plate-driver low rail, VDD - A |
| HOLD | output | high while the rail is clamped at VSS |

| port of plate_driver | type | description |
| --- | --- | --- |
| VDD, VSS | supply | |
| VSR | input | low level of the plate |
| HOLD | input | high connects the low plate to VSS as well |
| IN | input | high pulls the plate low |
| PLATE | output | plate of the flying capacitor |

### Operation

The plain stack xref_top and xref_p sets the reference current I, which is mirrored to pbias.
The stack xsense_p and xsense_n hangs from VSR to VNEG, so VSR - VNEG is one pfet and one nfet
without body bias at the current the stack carries. With the stack at I this is VDD less the
sum of the two body-effect shifts of the plain stack, which is the offset. The nfet is
0.5 / 4 um, which sets the offset inside 0.20 to 0.28 V at all five corners. The probe's value
of 0.5 / 1 um gave 0.24 to 0.31 V with a mirrored rather than ideal feed.

The rail is fed from pbias and loaded only by branches whose currents are ratios of the stack
current. xsink_tail carries 2 times the stack current into the pfet diode xsink_diode (20
units), whose gate drives xsink (80 units) and xclamp (20 units). The feed (xkeep_stack, xkeep
and xfeed) supplies 1 + 2 + 2 + 8 units, so in steady state the stack carries I whatever the
absolute current. Under load the rail rises until the stack, and with it the sink, carries the
extra current.

xcap_rail couples VSR to VNEG in the ratio of the settled rail swing to VDD (about 0.87), and
xcap_gate, xcap_gate_rail and xcap_sink move the internal nodes with it. A fast rise of VNEG
therefore lands the rail near its final level within the rise, and the current mirrors only
correct the remainder.

The rail cannot follow the law below VSS. Once the stack pulls it under VSS, xclamp conducts
from VSS and holds it within a few millivolts. The detector xdetect compares VSR with
Vgs(I) - Vgs(I/2) and pulls flag low, which lets clamped rise and sets HOLD. HOLD turns off
xfeed, which drops the rail further and latches the state. HOLD is released by xrelease, whose
gate is coupled to VNEG through xcap_kick, so a fast rise of VNEG such as the 3 ns step
clears it. A slow rise releases it through the detector.

In the plate driver the last stage has xplate_p to VDD and xplate_n to VSR. xplate_hold pulls
the plate to VSS when both stage2 and HOLD are high. Its gate inverter is supplied from HOLD,
so no node floats between two off transistors.

| group | devices | W / L (um) |
| --- | --- | --- |
| reference | xref_top, xref_p, xbias_n | 4 / 1, 0.42 / 8, 1 / 4 |
| mirror | xmirror_n, xmirror_p | 1 / 4, 1.67 / 4 |
| feed | xkeep_stack, xkeep, xfeed, xfeed_switch | 1 / 4, 1 / 4 x4, 1 / 4 x8, 10 / 0.15 |
| stack | xsense_p (body VSR), xsense_n (body VNEG) | 0.42 / 8, 0.5 / 4 |
| sink | xsink_tail (body VNEG), xsink_diode, xsink, xclamp (body VSR) | 0.5 / 4 x2, 1 / 1 x20, x80, x20 |
| detector | xdetect_feed, xdetect_bias, xdetect, xflag_load | 1 / 4, 1 / 4, 1 / 4 x2, 1 / 4 |
| hold | xhold_load, xhold_sense, xhold_inv_n and _p, xhold_out_n and _p | 1 / 4, 1 / 0.15, 0.42 and 0.84 / 2, 1 and 2 / 0.15 |
| release | xkick_reset, xrelease | 0.5 / 10, 4 / 0.15 |
| MIM (um) | xcap_rail, xcap_trim, xcap_sink, xcap_gate, xcap_gate_rail | 30 x 30, 10 x 13, 18 x 18, 10 x 10, 10 x 10 |
| MIM (um) | xcap_flag, xcap_hold, xcap_hold_b, xcap_kick, xcap_kick_load | 7 x 7, 10 x 10, 7 x 7, 8 x 8, 6 x 6 |
| plate driver | stage1, stage2, xplate_n / xplate_p | 1 / 2, 2 / 4, 10 / 20 (nfet / pfet W, L 0.3) |
| plate driver | xplate_hold, xgate_n / xgate_p, xenable, xgate_off | 10, 2 / 4, 0.42 / 0.84, 0.42 (W, L 0.3) |

### Testbenches

run_tracker2.py runs the three decks at the five corners, at most three at a time, each in its
own folder under build/softstart (for example build/softstart/t2_step_tt), and prints the
figures below. The stress and forward figures are computed from the saved waveforms of every
MOS in both subcircuits. The n-well on VSR counts as forward when VSR is below VSS, and the
p-well on VNEG when VNEG is above VDD.

| deck | settings | checks |
| --- | --- | --- |
| tracker2_static.sp | sweep_start, sweep_end | DC sweep of VNEG from +0.1 V to -VDD, no load: offset, law error, HOLD, supply |
| tracker2_step.sp | start, phase | VNEG from -VDD to 0 V in 3 ns, plate driver on the rail with 18 pF, plate held at VDD (phase 0) or low (phase VDD) |
| tracker2_ripple.sp | vneg | plate driver switching 18 pF at 3.5 MHz, VNEG held at 0, -0.8 and -1.8 V, 20 periods |

### Results

The offset is VDD - VSR at VNEG = 0. The law error is taken against the law with the corner's
own offset. Settling runs from the start of the rise until VSR stays within 0.05 V of the
static value at VNEG = 0, over the 2 us that follow. The ripple is peak to peak and the mean
error is the mean of VSR against its unloaded value, both over the last two periods. Stress
and forward bias cover the static sweep, the step with the plate at VDD and the three ripple
runs.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| offset | 0.239 V | 0.235 V | 0.205 V | 0.262 V | 0.274 V |
| VSR above the law, most | 0.037 V | 0.016 V | 0.043 V | 0.032 V | 0.054 V |
| VSR below the law, most | 0.039 V | 0.018 V | 0.048 V | 0.033 V | 0.083 V |
| VNEG at which the law reaches VSS | -1.56 V | -1.38 V | -1.44 V | -1.69 V | -1.73 V |
| VNEG at which HOLD rises | -1.50 V | -1.35 V | -1.34 V | -1.64 V | -1.56 V |
| step, settling, plate at VDD | 3 ns | 3 ns | 3 ns | 3 ns | 3 ns |
| step, HOLD released | 15 ns | 38 ns | 22 ns | 11 ns | 12 ns |
| ripple, VNEG = 0 | 2.1 mV | 1.7 mV | 1.8 mV | 2.5 mV | 3.2 mV |
| ripple, VNEG = -0.8 V | 69 mV | 16 mV | 67 mV | 73 mV | 116 mV |
| mean error, VNEG = -0.8 V | +0.247 V | +0.269 V | +0.288 V | +0.214 V | +0.280 V |
| plate low level, VNEG = -0.8 V | 1.78 V | 1.62 V | 1.60 V | 1.92 V | 1.90 V |
| ripple, VNEG = -1.8 V (held) | 0.83 V | 0.69 V | 0.71 V | 0.94 V | 0.93 V |
| mean VSR, VNEG = -1.8 V (held) | 0.033 V | 0.026 V | 0.034 V | 0.039 V | 0.050 V |
| supply, held (VNEG = -VDD) | 0.29 uA | 0.008 uA | 0.29 uA | 0.33 uA | 1.9 uA |
| supply, tracking at VNEG = 0 | 0.54 uA | 0.014 uA | 0.54 uA | 0.61 uA | 3.7 uA |
| largest terminal pair | 1.85 V (xgate_n) | 1.72 V (xgate_p) | 1.67 V (xplate_hold) | 2.03 V (xstage1_n) | 2.01 V (xstage1_p) |
| largest forward bias | 0.048 V (xgate_p) | 0.100 V (xgate_n) | 0.044 V (xgate_n) | 0.076 V (xstage1_n) | 0.056 V (xstage1_p) |

Inside the tracker the largest terminal pair is 2.00 V (xhold_inv_p, step at ff_hot) and the
largest forward bias 0.051 V. The MIM capacitors are not part of the stress check. The largest
voltage across one of them is 2.73 V on xcap_rail (ff_cold, VNEG = -1.8 V under hold). With the plate driver switching at VNEG = -1.8 V the supply rises
to 2.2 to 4.7 uA, because HOLD also supplies the gate of xplate_hold.

## Open points for tracker2

- The plate driver cannot pull its plate down to VSR in the middle of the range. At VNEG =
  -0.8 V xplate_n has its source on the rail and its body on VSS, so its threshold is raised
  to near its gate drive, and the plate falls by only 0.004 to 0.055 V instead of to VSR. The
  charge it does pass raises the rail by 0.21 to 0.29 V, because the sink only grows with the
  stack current. The driver needs more gate drive on xplate_n, and the tracker a sink with
  gain, before the real load is tracked. At VNEG = 0 the plate does not move at all.
- With the plate low at the short (phase VDD in tracker2_step.sp) the rail cannot lift the
  18 pF plate through xplate_n. VSR stays below 0.26 V, and junctions of the stack and the
  sink are forward-biased by 0.20 to 0.50 V (xsense_n, xsink_diode). xgate_off sees 2.10 to
  2.12 V at the ff corners in the same runs.
- HOLD rises while the law still asks for a rail of 0.035 V (ss_cold) to 0.12 V (ff_hot), and
  from then on the plates go to VSS. A is larger than the law by that much near the end of the
  start-up. The early trip grows with temperature.
- Under hold the rail is not tied to VSS inside the tracker, so the plate charge passed by
  xplate_n lifts it by 0.7 to 0.9 V on every cycle. This stays within the stress limit, and
  the plates are at VSS through xplate_hold.
- After a slow rise of VNEG, HOLD is released only by the detector, whose flag rises with a
  current of I into xcap_flag. At ss_cold this takes tens of microseconds.
- The supply current and all bias currents follow I, which is 0.65 nA at ss_cold, 30 nA at tt
  and 0.23 uA at ff_hot, so the hold figure at ff_hot is 1.9 uA.
- Not run: the load that the stack places on VNEG under hold, a slow ramp of VNEG through the
  clamp in transient, supply ramps, and mismatch.

## Replica-rail trackers

Two further designs keep the law on a replica rail VSRS, which carries no plate current, and
compare the plate rail with it. Both use the plate driver that negpump_phases now has (a
transmission gate to VSR and an nfet to VSS while held) and are judged with the 18 pF plate
switched at each corner's clock and VNEG held at 0, -0.4, -0.8, -1.2 and -1.6 V. Their designs,
device tables, decks and full results are in the READMEs of tracker3a and tracker3b.

| | tracker3a | tracker3b |
| --- | --- | --- |
| comparison | current comparator in the floating domain, biased from the replica current, switching limited sinks | complementary input pairs in the VDD domain on a separate 0.1 to 0.28 uA bias, integrating sink gate |
| offset at VNEG = 0 (V) | 0.205 to 0.272 | 0.230 to 0.318 |
| plate below the law, worst (V) | 0.22 (ss_hot, VNEG = -1.2 V) | 0.21 (ss_cold, VNEG = 0) |
| plate above the law at the end of the low half, worst (V) | 0.90 (ss_cold, VNEG = -1.2 V) | 0.03 |
| plate within 0.03 V of the law | VNEG = 0 at four corners | VNEG = -0.4 to -1.6 V except 0.037 V at ss_cold |
| step, within 0.05 V in 56 ns | no | no |
| largest terminal pair (V) | 2.44 | 2.70 (rail capacitor) |
| held supply, ff_hot (uA) | 1.9 | 2.6 |

Neither meets the law at every corner. In tracker3a the comparator runs on the replica current,
about 1 nA at ss_cold, and turns the sinks on and off microseconds late, so the plate ends far
above the law at ss_cold and below it at ss_hot. In tracker3b the integrator
balances the mean of the rail, not its level at the end of the low half, so the plate dips up
to 0.21 V below the law with VNEG at 0. In both the plate charge lifts the rail far enough to
put more than 2.05 V on the devices and capacitor between VSR and VNEG once VNEG is below
-1.2 V.
