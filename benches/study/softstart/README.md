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
