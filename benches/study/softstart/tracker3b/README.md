# Plate-rail tracker with a replica rail and a shunt amplifier

tracker3b.spice contains subcircuit `tracker VDD VSS VNEG VSR HOLD` (64 MOS) and
`plate_driver VDD VSS VSR HOLD IN PLATE` (20 MOS), built from sky130_fd_pr__nfet_01v8 and
pfet_01v8 alone. Capacitors are MOS gates. The tracker keeps VSR on the law
VSR = VNEG + VDD - offset, clipped at VSS, and raises HOLD once the law has reached VSS. The
design is a study and does not yet meet every requirement (see Open points).

| port | type | description |
| --- | --- | --- |
| VDD, VSS | supply | VDD also biases the deep n-well of the VNEG p-well |
| VNEG | input | pump output |
| VSR | output | low rail of the plate drivers |
| HOLD | output | high while the law is at VSS |

The subcircuit line carries default parameters (sizes under study). They are not
multipliers, and an instance takes the defaults.

## Design

### Law

The reference current of tracker2 (xref_top, xref_p) is mirrored to pbias and feeds the replica
rail vsrs through xreplica_feed. vsrs carries no plate current. It is loaded by a copy of the
reference stack, the pfet diode xreplica_p in its own n-well on vsrs and the nfet diode
xreplica_n in the VNEG p-well, so vsrs sits at VNEG plus one nfet and one pfet drop without
body bias. The offset is the sum of the body-effect shifts of the reference stack.

Below VSS the clamp xclamp, a long pfet with its gate on the stack midpoint, conducts from VSS
and holds vsrs within 0.04 to 0.10 V below VSS. Above VSS it carries a fixed share of the stack
current, which the width of xreplica_n absorbs. xcap_replica and xcap_mid couple vsrs and the
midpoint to VNEG, so the replica follows a fast rise of VNEG.

### Amplifier and sink

The amplifier runs from a bias that does not depend on thresholds: four pfets of
0.42 / 16 um in series, gates on VSS, into the nfet diode vbn. The bias is 0.10 uA at the ss
corners, 0.17 uA at tt and 0.25 to 0.28 uA at the ff corners, and it stays on while held.

Two input pairs compare VSR with vsrs. The nfet pair covers the upper part of the range. Its
pfet loads would need about 1 V of source-gate voltage, which puts the drains below the pair's
sources near the top of the range, so the pair is folded. xfold_feed_a and _b feed the drains
and the cascodes xcascode_a and _b pass the remainder to the summing diodes. The cascode gate
sits one pfet diode below a triode drop of about 0.2 V (xcascode_drop). The pfet pair covers the
lower part and feeds the same summing diodes. The current into the sink gate is
I(rail nfet) - I(reference nfet) + I(reference pfet) - I(rail pfet), which is zero at balance in
every part of the range. Both tails (40 times the bias) and the feeds are switched off by HOLD.

The sink gate is loaded by a proportional-integral network: xzero, an nfet in triode with its
gate on VDD, in series with xcap_integral, a pfet MOS capacitor to VDD. The integral node holds
the average sink current and the proportional part moves the gate with the error. The sink
xsink (4 / 0.3 um) pulls VSR to VSS against xfeed, a small feed of 10 times the bias. While
held, the integral node is preset from xpreset, a scaled copy of the sink, so the sink restarts
near its idle current.

xcap_rail (30 / 20 um, about 5 pF) couples VSR to VNEG, and xcap_rail_trim sets the share of
a VNEG step that reaches VSR.

### Hold

The detector is a pfet pair with tail xdetect_tail. xdetect_replica (gate vsrs) is twice as
wide as xdetect_ground (gate VSS), so flag falls when vsrs drops below about n Ut ln 2. The
detector draws no current from vsrs. flag drives xheld_n against a bias current, and two
inverters give HOLD. After a fast rise of VNEG, xrelease_sense sees vsrs lifted and
xrelease pulls flag high at once.

### Plate driver

The driver follows the given one: stage1 and stage2, the pull-up xplate_p, and a transmission
gate (xpass_n 10 / 0.3 um, xpass_p 20 / 0.3 um) from PLATE to VSR. A NOR of stage1 and HOLD
drives xpass_n, and its inverse xpass_p. A NOR of stage1 and the inverse of HOLD drives
xplate_hold (10 / 0.3 um) to VSS.

## Devices

| group | devices | W / L (um) |
| --- | --- | --- |
| reference | xref_top, xref_p, xbias_n, xmirror_n, xmirror_p | 4 / 1, 0.42 / 8, 1 / 4, 1 / 4, 1.67 / 4 |
| replica rail | xreplica_feed, xreplica_p (well vsrs), xreplica_n (well VNEG), xclamp (well vsrs) | 2 / 4, 0.42 / 8, 0.42 / 4, 0.42 / 16 |
| replica capacitors | xcap_replica (VNEG), xcap_replica_trim (VSS), xcap_mid (VNEG) | 6 / 6, 3 / 3, 4 / 4 |
| bias | xstack1 to xstack4, xvbn, xvbp_n, xvbp | 0.42 / 16 each, 2 / 2, 2 / 2, 2 / 2 |
| upper pair | xin_n_rail, xin_n_ref, xtail_n (x40), xtail_n_switch | 10 / 0.5, 10 / 0.5, 2 / 2, 4 / 0.15 |
| folding | xfold_feed_a, _b (x40 each), xcascode_a, _b (x20 each) | 2 / 2, 1 / 0.5 |
| cascode bias | xcascode_drop, xcascode_diode, xcascode_sink | 0.42 / 16, 1 / 0.5, 2 / 2 |
| lower pair | xin_p_rail, xin_p_ref, xtail_p (x40), xtail_p_switch | 10 / 0.5, 10 / 0.5, 2 / 2, 8 / 0.15 |
| summing | xsum_a, xsum_a_out, xsum_b, xsum_b_out (x4 each), xturn, xturn_out (x4 each) | 1 / 1, 2 / 1 |
| gate network | xzero, xcap_integral | 0.42 / 4, 10 / 10 |
| preset | xpreset_feed, xpreset, xpreset_switch | 2 / 2, 1 / 0.3, 1 / 0.15 |
| sink and feed | xsink, xfeed (x10), xfeed_switch | 4 / 0.3, 2 / 2, 2 / 0.15 |
| rail capacitors | xcap_rail (VNEG), xcap_rail_trim (VSS) | 30 / 20, 12 / 12 |
| detector | xdetect_tail, xdetect_replica, xdetect_ground, xdetect_diode, xdetect_mirror | 2 / 2, 2 / 1, 1 / 1, 1 / 2, 1 / 2 |
| release | xrelease_sense, xrelease_load, xrelease | 1 / 0.15, 2 / 2, 1 / 0.15 |
| hold outputs | xheld_n, xheld_load, xhold_b_n / _p, xhold_n / _p | 1 / 1, 2 / 2, 0.42 / 0.84, 1 / 2 (L 0.15) |

## Testbenches

run_tracker3b.py runs every deck at the five corners, two ngspice runs at a time, each in its
own folder under build/softstart (for example build/softstart/t3b_ripple_tt_m08), and prints
the table below. The plate clock is 2.35 MHz at ss_cold, 3.5 MHz at tt and at ss_hot (no
figure was given for ss_hot), 4.3 MHz at ff_hot and 5.4 MHz at ff_cold.

| deck | settings | checks |
| --- | --- | --- |
| tracker3b_static.sp | sweep_start, sweep_end | DC sweep of VNEG from +0.1 V to -VDD, plate at VDD: offset, law error, HOLD, supply |
| tracker3b_ripple.sp | vneg, clock | plate driver switching 18 pF, VNEG held, 30 periods: plate low level at the end of the last five low halves, lowest plate level after the first period |
| tracker3b_step.sp | start | VNEG from -VDD to 0 V in 3 ns at 1 us, plate held at VDD, 3 us |

The law of each corner uses the offset of its own static run. Stress and forward bias are taken
from the saved node voltages of every MOS in both subcircuits. An n-well on VSR or vsrs counts
as forward when below VSS, and the p-well on VNEG when above VDD.

## Results

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| offset (V) | 0.284 | 0.285 | 0.230 | 0.318 | 0.289 |
| static VSR above the law, most (V) | 0.033 | 0.025 | 0.035 | 0.028 | 0.063 |
| static VSR below the law, most (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| law reaches VSS at VNEG (V) | -1.52 | -1.33 | -1.39 | -1.63 | -1.66 |
| HOLD rises at VNEG (V) | -1.59 | -1.40 | -1.47 | -1.69 | -1.87 |
| VNEG 0, plate end - law (V) | -0.139 to -0.011 | -0.143 to -0.051 | -0.164 to 0.033 | -0.106 to -0.012 | -0.062 to 0.006 |
| VNEG 0, plate lowest - law (V) | -0.157 | -0.206 | -0.172 | -0.115 | -0.071 |
| VNEG -0.4, plate end - law (V) | 0.026 | 0.023 | 0.031 | 0.028 | -0.001 |
| VNEG -0.4, plate lowest - law (V) | 0.025 | 0.022 | 0.030 | 0.027 | -0.001 |
| VNEG -0.8, plate end - law (V) | -0.004 | 0.005 | -0.001 | -0.006 | -0.004 |
| VNEG -0.8, plate lowest - law (V) | -0.004 | 0.004 | -0.001 | -0.006 | -0.004 |
| VNEG -1.2, plate end - law (V) | -0.007 | -0.031 to 0.013 | -0.009 | -0.009 | -0.020 |
| VNEG -1.2, plate lowest - law (V) | -0.008 | -0.037 | -0.010 | -0.009 | -0.025 |
| VNEG -1.6, plate end - law (V) | 0.000 (held) | 0.000 (held) | 0.000 (held) | 0.001 | 0.020 |
| VNEG -1.6, plate lowest - law (V) | -0.001 | 0.000 | 0.000 | 0.001 | 0.019 |
| step, HOLD released (ns) | 2.4 | 2.8 | 2.1 | 2.0 | 2.0 |
| step, VSR within 0.05 V of its value at 3 us (ns) | 1433 | 1421 | 1429 | 918 | 1755 |
| step, VSR at 3 us (V) | 1.247 | 1.163 | 1.151 | 1.367 | 1.497 |
| supply, tracking at VNEG = 0, static (uA) | 19.8 | 10.5 | 11.9 | 30.9 | 31.5 |
| supply, switching at VNEG = -1.2 V (uA) | 35.0 | 18.5 | 20.3 | 54.9 | 67.9 |
| supply, held at VNEG = -VDD (uA) | 0.79 | 0.38 | 0.54 | 1.23 | 2.59 |
| largest terminal pair (V) | 2.213 (xcap_rail) | 2.137 (xcap_rail) | 2.177 (xcap_rail) | 2.571 (xcap_rail) | 2.699 (xcap_rail) |
| largest forward bias (V) | 0.170 (xpass_nor_c) | 0.136 (xhold_nor_c) | 0.110 (xpass_nor_c) | 0.295 (xhold_nor_c) | 0.130 (xhold_b_p) |

Where a range is given, the five end levels differ, and one value means they agree within
1 mV. Before HOLD rises, the static VSR lies within 10 mV of vsrs at four corners, and up to
47 mV above it at ff_hot. At ss_cold the difference stays between 1 and 9 mV, so the gap
between the two input pairs does not show in the static error there.

## Open points

- The offset is 0.284 to 0.318 V at four corners, above the 0.28 V limit. vsrs must be raised
  by about 0.04 V (for example a longer xreplica_n or a smaller share for xclamp), and the
  ss_hot corner (0.230 V) then checked again.
- At VNEG = 0 the plate ends 0.01 to 0.16 V below the law and dips up to 0.21 V below it. In
  the upper part of the range the sink is saturated, so the rail has no conductance of its
  own. The plate charge lifts VSR, the amplifier saturates and the sink overshoots, and during
  the high half the integral node, which holds the average sink current, keeps pulling the
  5 pF rail down (0.55 V below the law at ss_cold). The integrator then balances the mean of
  VSR rather than its end level. A longer xzero (L 20 um) reduced the overshoot of the end
  level but made the dip worse, and a shorter one (L 2 um) left the end level 0.05 V low at tt.
  In the lower part, where the sink is in triode, the end levels lie within 0.03 V of the law.
- At VNEG = -1.2 V and ss_cold the plate dips 0.037 V below the law.
- The step fails. HOLD is released within 3 ns, but VSR has not settled 2 us after the step and
  sits 0.27 V (tt) to 0.24 V (ss_hot) below its static value. The coupling ratios of xcap_rail
  to xcap_rail_trim and of xcap_replica to xcap_replica_trim were never trimmed, and the
  landing of vsrs and VSR has not been examined.
- The gate of xcap_rail sees up to 2.70 V against VNEG (ripple run at VNEG = -1.6 V, ff_hot,
  with the rail lifted to 1.10 V by the plate charge). With VSR on the law the capacitor
  already holds VDD - offset, so any lift of the rail overstresses it. The
  rail capacitor needs two gates in series or another return than VNEG.
- The held supply is 2.59 uA at ff_hot in the static sweep, against the 2 uA limit. The
  bias stack, its pfet mirror, the preset branch, the detector tail and the reference run
  while held.
- The NOR gates of the plate driver show up to 0.295 V of forward bias at ff_cold, on the
  node between their series pfets.
- Not run: a slow ramp of VNEG through the clamp in transient, the load that the replica stack
  places on VNEG, supply ramps and mismatch. The ringing of the loop was judged only from the
  lowest VSR in the high half of the ripple runs, which is within 0.03 V of the law below
  VNEG = -0.4 V except at ss_cold (-0.13 V at VNEG = -0.4 V).
