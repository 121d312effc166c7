# Tracker with a replica rail and a floating comparator

tracker3a.spice contains subcircuit `tracker VDD VSS VNEG VSR HOLD` (57 MOS) and subcircuit
`plate_driver VDD VSS VSR HOLD IN PLATE` (18 MOS), built from sky130_fd_pr__nfet_01v8 and
pfet_01v8 alone. This is a study. It meets checks 1, 3 and 6 but not 2, 4 and 5 (see Open points).

## Design

The body-effect reference of tracker2 (xref_top, xref_p) sets the current I, which is mirrored
to pbias. A replica rail VSRS is fed from pbias (25 units of 1 / 4 um) and loaded by 20 copies of
the offset stack (xreplica_p in an n-well island on VSRS, xreplica_n in the p-well on VNEG), so
VSRS sits on the law and carries no plate current. xreplica_clamp holds VSRS near VSS once the
law goes below it. HOLD cuts all but 4 units of the feed. The nfet of the stack is 1 / 8 um,
which gives the narrowest offset spread of the geometries tried.

The comparator compares currents. xsense_p (40 units, source on VSR, gate on the replica
midpoint) carries 40 I when VSR equals VSRS, and xcopy_n carries exactly 40 I. Both are mirrored
through short devices into the nodes fine and coarse, which trip at 1.3 and 4.3 times the
replica current. The long matched devices stay in saturation, so their gate-drain capacitance
is kept off the switching nodes. Each node drives two floating inverters (pfet on VSR, nfet on
VNEG) and then the gate of a pfet sink from VSR, xsink_fine or xsink_coarse. Each sink is limited
by an nfet to VSS whose bias follows I, so the overshoot scales with the comparator delay.

xrail_feed (from pbias, cut by HOLD on its drain side so that the switching edge does not kick
pbias) pulls the rail up against the comparator draw. xcap_rail (about 28 pF of nfet in the
p-well on VNEG) carries the rail with VNEG and absorbs most of the plate charge, and xcap_replica,
xcap_mid and xcap_mid_replica carry the replica. xrail_clamp, a mirror of the copy diode, holds
the rail near VSS in hold. The hold detector of tracker2 is moved onto VSRS. A fast rise of VNEG
lifts kick through xkick_cap, and xkick_push then pulls flag up, so HOLD falls within a few
nanoseconds of a short.

In the plate driver the plate goes to VSR through a transmission gate (xpass_n 10 / 0.3 and
xpass_p 20 / 0.3 um) whose gate is the NOR of stage1 and HOLD. While HOLD is high, xground
(10 / 0.3 um) takes the plate to VSS, its gate the NOR of stage1 and the complement of HOLD. The
pfet of each NOR is supplied from hold_b or HOLD rather than stacked, because the middle node of
a pfet stack was kicked 0.43 V above VDD.

| group | devices | W / L (um) |
| --- | --- | --- |
| reference and mirror | xref_top, xref_p, xbias_n, xmirror_n, xmirror_p, xcap_pbias | 4 / 1, 0.42 / 8, 1 / 4, 1 / 4, 1.67 / 4, 10 / 10 |
| replica feed | xreplica_keep x4, xreplica_feed x21, xreplica_switch | 1 / 4, 1 / 4, 2 / 0.15 |
| replica | xreplica_p x20 (body VSRS), xreplica_n x20 (body VNEG), xreplica_clamp x10 | 0.42 / 8, 1 / 8, 0.42 / 8 |
| comparator inputs | xsense_p x40, xcopy_n x40, xsense_bleed x12 | 0.42 / 8, 1 / 8, 1 / 8 |
| comparator mirrors | xsense_diode x2, xfine_n x2, xcoarse_n x2 / xcopy_diode x5, xfine_p x5, xcoarse_p x20 | 0.5 / 0.5 / 1 / 0.5 |
| floating inverters | xfine1, xfine2, xcoarse1, xcoarse2 | 0.42 to 4 / 0.15 |
| sinks (body VSR) | xsink_fine, xsink_coarse | 4 / 0.15, 20 / 0.15 |
| sink limits | xlimit_fine x3, xlimit_coarse x30, xlimit_diode, xlimit_feed x20, xlimit_switch | 10 / 1, 10 / 1, 1 / 1, 1 / 4, 2 / 0.15 |
| rail | xrail_feed x25, xrail_switch, xrail_clamp x5 | 8 / 1, 4 / 0.5, 1 / 0.5 |
| capacitors, p-well on VNEG | xcap_rail x8, xcap_replica, xcap_mid, xkick_cap | 20 / 20, 20 / 10, 20 / 10, 5 / 5 |
| capacitors, n-wells | xcap_mid_replica (VSRS), xtrim_replica (VDD) | 20 / 10, 2 / 10 |
| hold | detector of tracker2 on VSRS (xdetect x4, xflag_load x2), xkick_reset, xkick_push | 0.5 / 10, 0.42 / 1 |

## Testbenches

run_tracker3a.py runs every deck at the five corners, two at a time, each in its own folder
(build/softstart/t3a_NAME_CORNER), and prints the table below. The law uses the corner's own
offset from the static sweep. Stress and forward bias cover every MOS of both subcircuits in
every run. A p-well on VNEG counts as forward when above VDD, and an n-well island when below VSS.

| deck | settings | check |
| --- | --- | --- |
| tracker3a_static.sp | sweep_start, sweep_end | DC sweep of VNEG from +0.1 V to -VDD: offset, HOLD, supply |
| tracker3a_ripple.sp | vneg, clock, periods | 18 pF plate switched for 12 periods with VNEG held at 0, -0.4, -0.8, -1.2, -1.6 V and -VDD |
| tracker3a_step.sp | start, edge | VNEG from -VDD to 0 V in 3 ns at 2 us, plate held at VDD |

The clocks are 3.5 MHz (tt), 2.35 MHz (ss_cold, ss_hot), 5.4 MHz (ff_cold) and 4.3 MHz (ff_hot).

## Results

The end-of-half-period rows give the lowest and highest plate level less the law over the last
six low half periods. The plate-below rows give the largest excursion of the plate below the law
over all low half periods (negative when the plate stays above the law). Settling is measured
against VDD - offset over the 1 us after the step, nan meaning not settled by then.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| offset (V) | 0.242 | 0.245 | 0.205 | 0.267 | 0.272 |
| static, above / below the law (V) | 0.043 / 0.189 | 0.019 / 0.072 | 0.058 / 0.252 | 0.040 / 0.176 | 0.106 / 0.197 |
| law at VSS, VNEG (V) | -1.558 | -1.375 | -1.415 | -1.683 | -1.678 |
| HOLD rises, VNEG (V) | -1.415 | -1.345 | -1.210 | -1.540 | -1.710 |
| end of low half - law, VNEG = 0 (V) | +0.020 .. +0.020 | -0.134 .. +0.111 | -0.002 .. +0.000 | +0.034 .. +0.034 | -0.006 .. -0.006 |
| plate below the law, most, VNEG = 0 (V) | -0.018 | 0.181 | 0.015 | -0.033 | 0.030 |
| end of low half - law, VNEG = -0.4 (V) | +0.020 .. +0.155 | +0.196 .. +0.213 | +0.133 .. +0.133 | +0.030 .. +0.155 | +0.073 .. +0.075 |
| plate below the law, most, VNEG = -0.4 (V) | -0.019 | -0.188 | -0.132 | -0.030 | -0.069 |
| end of low half - law, VNEG = -0.8 (V) | +0.158 .. +0.159 | +0.583 .. +0.590 | +0.137 .. +0.137 | +0.182 .. +0.211 | +0.195 .. +0.195 |
| plate below the law, most, VNEG = -0.8 (V) | -0.157 | -0.431 | -0.136 | -0.180 | -0.191 |
| end of low half - law, VNEG = -1.2 (V) | +0.079 .. +0.088 | +0.848 .. +0.898 | -0.215 .. -0.215 | +0.060 .. +0.073 | +0.287 .. +0.287 |
| plate below the law, most, VNEG = -1.2 (V) | -0.059 | -0.398 | 0.215 | -0.060 | -0.282 |
| end of low half - law, VNEG = -1.6 (V) | -0.000 .. +0.000 | -0.000 .. -0.000 | -0.000 .. -0.000 | -0.083 .. -0.083 | +0.313 .. +0.318 |
| plate below the law, most, VNEG = -1.6 (V) | 0.000 | 0.000 | 0.000 | 0.083 | -0.309 |
| held, plate low level at end, most (V) | 0.000 | -0.000 | -0.000 | 0.000 | -0.000 |
| step, settled to 0.05 V (ns) | 549 | nan | 690 | 336 | 990 |
| step, VSR - final at 56 ns (V) | 0.107 | 0.181 | 0.077 | 0.119 | 0.069 |
| step, HOLD released (ns) | 7 | 382 | 13 | 5 | 5 |
| supply, held, static (uA) | 0.29 | 0.01 | 0.29 | 0.33 | 1.89 |
| supply, tracking at VNEG = 0, static (uA) | 11.53 | 0.21 | 12.52 | 11.26 | 79.34 |
| supply, switching at VNEG = 0 (uA) | 11.5 | 0.2 | 12.4 | 11.2 | 79.0 |
| supply, switching, held (uA) | 2.16 | 0.81 | 1.19 | 3.03 | 4.34 |
| largest terminal pair (V) | 2.076 (xcoarse2_p) | 1.990 (xfine2_p) | 1.779 (xfine2_p) | 2.212 (xsink_fine) | 2.444 (xfine2_p) |
| largest forward bias (V) | 0.202 (xhold_inv_n) | 0.101 (xrail_p) | 0.117 (xhold_inv_n) | 0.249 (xhold_inv_n) | 0.316 (xhold_inv_n) |

Check 1 passes at every corner (0.205 to 0.272 V). Check 2 passes at VNEG = 0 at tt, ss_hot,
ff_cold and ff_hot, and at VNEG = -0.4 V at ff_hot only. Check 3 passes (the plate ends at VSS in hold at every
corner). Check 4 fails at every corner. Check 5 fails at tt, ff_cold and ff_hot (terminal pairs
of 2.08 to 2.44 V, and 0.316 V of forward bias at ff_hot). Check 6 passes (1.89 uA at ff_hot).

## Open points

- The comparator runs at the replica current density, about 36 nA per unit at tt, 190 nA at
  ff_hot and near 1 nA at ss_cold. It turns off tens of nanoseconds late at tt and microseconds
  late at ss_cold, so the limited sinks either stop well above the law or carry the rail below
  it. At ss_cold the sinks are too weak to take the plate current, and the plate stays 0.2 to
  0.9 V above the law in the middle of the range. A comparator biased from the VDD domain, which
  does not depend on the replica density, is needed.
- The plate charge lifts the rail above VNEG + 2.05 V at the start of each low half period when
  VNEG is -1.2 V or lower, which causes the stress on the floating inverters and sinks. The 28 pF
  rail capacitor halves this but does not remove it. A smaller transmission gate lets the rail
  oscillate with the comparator, because the rail capacitor alone is then the loop capacitance.
- HOLD rises up to 0.2 V of VNEG before the law reaches VSS (ss_hot, tt, ff_cold), and cutting
  the rail feed then drops VSR by up to 0.25 V below the law. This is the static below-law row.
- After the step the rail lands 0.07 to 0.18 V above its final value and the sink takes 0.3 to
  1 us to bring it down, because the fine sink alone acts below the coarse threshold.
- xhold_inv_n is forward-biased by 0.32 V at ff_hot, when xkick_push lifts flag within a few
  nanoseconds. VSR and VSRS sit 0.12 to 0.19 V below VSS in hold, so the VDD-bodied pfets on them
  reach 2.1 V at ff_hot.
- The tracking supply at ff_hot is 79 uA, mostly the rail feed, which must exceed the comparator
  draw at every corner.
- Not run: the load that the replica and the floating circuits place on VNEG under hold,
  mismatch, supply ramps and a slow ramp of VNEG through the hold point.
