# Phase generator study

negpump_phases makes the four phases of the pump core from the ring oscillator's clock and
drives the core's plates and shifter inputs. CLK high is the A half period (MNA and MPB on, TA
low, TB high) and CLK low is the B half period (MPA and MNB on, TA high, TB low). At every clock
edge the switches that were on turn off at once, the plates move one phase delay later, and the
switches of the new half period turn on one further phase delay later. The phase delay comes
from current-limited inverters, so the dead time does not depend on the clock. The cell is a
transistor-level schematic in negpump_phases.spice, built from sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 only. The soft-start tracker is not part of this study, and its rail
enters the cell as VSR.

## Ports

| port | type | description |
|---|---|---|
| VDD, VSS | supply, ground | 1.62 to 1.95 V |
| CLK | input | clock of negpump_osc |
| EN | input | high runs the pump, synchronised inside the cell |
| TA, TB | output | bottom plates of CA and CB, between VDD and VSR, both at VDD while idle |
| SPA, SPB | output | shifter inputs of MPA and MPB, 0 to VDD, high while idle |
| SNA, SNB | output | shifter inputs of MNA and MNB, 0 to VDD, low while idle |
| KEEP | output | high until the phase register is idle, to the KEEP input of negpump_osc |
| VSR | input | soft-start rail, the low level of TA and TB |

## Circuit

### Phase register

EN passes two registers clocked on the rising edge of CLK (sync_1 and enable). The phase
register holds run_a, taken from enable on the falling edge, and run_b, taken from run_a on the
next rising edge. The requests of the two half periods are

- half_a = run_a AND CLK, which can change only at a rising edge of CLK or with CLK falling,
- half_b = run_b AND NOT CLK, which can change only at a falling edge or with CLK rising.

run_a changes only while CLK is low and run_b only while CLK is high, so neither request
glitches when a register changes.

KEEP is the OR of sync_1, enable, run_a and run_b. Every register is a transmission-gate
master-slave register. While the power-on reset is high, a NAND on resetb in the master loop
and a NOR on reset in the slave loop clear it, so q stays low when reset falls at either clock
level.

### Phase delay buffer

Each request passes two delay steps. The first step gives late_a (or late_b) and sets the plate,
and the second gives later_a (or later_b):

| phase | logic | edge timing |
|---|---|---|
| P4 (SNA high, SPB low) | half_a AND later_a | rises two steps after half_a, falls with it |
| P3 (SNB high, SPA low) | half_b AND later_b | rises two steps after half_b, falls with it |
| P1 (TA high) | NOT late_a, and not reset | one step after half_a, both edges |
| P2 (TB high) | NOT late_b, and not reset | one step after half_b, both edges |

A delay step is a slow current-limited inverter loading a gate capacitor (nfet 0.42 / 0.5 um)
followed by a faster current-limited inverter that squares the edge. Every stage of the step
has its pull-up and pull-down currents set by a series pfet on VBP and a series nfet on VBN,
so the crossbar current of a stage that sees a slow edge is its own limited current. The bias
is a stack of nine pfets of 0.42 / 16 um, gates on VSS, into an nfet diode (VBN), mirrored once
into a pfet diode (VBP). The slow stage draws five to eight times the bias current and
the square stage nine to thirty times (phases_bias.sp).

### Drivers

The plate drivers are the tapered chains of benches/study/core_drivers.sp (1 / 2, 2 / 4 and
10 / 20 um, nfet / pfet, L 0.3 um), with the source of the last nfet on VSR. The shifter drivers
are two stages of 0.42 / 0.84 and 1 / 2 um at L 0.3 um between VDD and VSS. SPA and SPB take
the inverse of P3 and P4 from the NAND outputs, so every driver path is non-inverting after the
phase logic.

### Power-on reset

A pfet of 0.42 / 8 um with its gate on VBP, a copy of the bias diode, charges an nfet gate
capacitor of 4 / 4 um (the hold node). reset is the inverse of hold through an inverter of
0.42 / 1 um devices, and a pfet on reset pulls hold fully to VDD once reset has fallen, so no
current is left in the sense inverter. While reset is high every register is clear, EN has no
effect, and both plate phases are low (TA and TB low), as the core's rules require while VDD
ramps. Hold is charged by the bias current, so reset cannot fall before the delay steps have
their currents. The long pfet stack of the bias takes microseconds to start, and with hold
charged straight from VDD the reset fell at 1.15 us on a 1 us ramp at tt while the delay steps
still held the plates low until 2.5 us.

## Devices

Logic gates use 0.42 um devices at L 0.18 um. In an operating-point probe of the idle logic
at ff and 125 C, bias included, the current was 0.81 uA at L 0.15 um, 0.32 uA at L 0.18 um
and 0.23 uA at L 0.25 um. Every MOS carries ad = as = 0.29 W and pd = ps = 2 (W + 0.29).

| group | subcircuits | MOS |
|---|---|---|
| registers | 4 phases_register | 96 |
| delay steps | 4 phases_delay | 36 |
| bias | phases_bias | 12 |
| power-on reset | phases_power_on_reset | 7 |
| gates | clock, request, KEEP, phase and plate logic | 52 |
| plate drivers | 2 phases_plate_driver | 12 |
| shifter drivers | 4 phases_shifter_driver | 16 |
| total | negpump_phases | 231 |

## Benches

The decks are run from a copy under build/phases by run.sh, which sets the corner, temperature,
supply, clock period and the starting VNEG. gap.py reads the wrdata files of phases_core.sp.

| deck | purpose |
|---|---|
| phases_core.sp | cell on the core schematic with 40 pF and 10 uA on VNEG, VSR on VSS and an ideal CLK, EN rising at 2.3 periods and falling at 20.6 periods, 25 periods in all |
| phases_bias.sp | limited currents and node capacitance of a delay step at VDD / 2, for the hand calculation |
| phases_ramp.sp | VDD ramp from 0 V with the core, power-on reset and idle current |

```
benches/study/phases/run.sh phases_core.sp steady_tt tt 27 1.8 285.7n -1.7
python3 benches/study/phases/gap.py build/phases/steady_tt
```

Corners are tt (1.8 V, 27 C, 3.5 MHz), ss_cold (ss, 1.62 V, -40 C, 2.3 MHz) and ff_hot (ff,
1.95 V, 125 C, 4.3 MHz). Each corner is run from idle with VNEG at 0 V (core_*) and from idle
with VNEG near its steady level (steady_*, -1.7 V at tt, -1.5 V at ss_cold, -1.85 V at ff_hot).

## Results

### Dead time

The gaps are measured as the four-phase timing of *kulpumpsizer architecture* defines them, from the gate-source voltage of each switch
against 0.3 V and the 10% and 90% points of the plate edges, over periods 10 to 18 of the
steady runs (least value of each group, both polarities and both sides):

| corner | switch off to other switch on (ns) | switch off to plate 10% (ns) | plate 90% to switch on (ns) | least gap (ns) |
|---|---|---|---|---|
| tt | 17.92 | 8.33 | 8.10 | 8.10 |
| ss_cold | 38.35 | 20.89 | 17.12 | 17.12 |
| ff_hot | 9.90 | 5.37 | 3.71 | 3.71 |

The least gap is 3.7 ns or more at every corner, against the required 2 ns.
The start-up runs from 0 V (core_*) give the same figures to within 0.04 ns over the same periods.

A delay step takes t = C_slow (VDD / 2) / I_slow + C_square (VDD / 2) / I_square. A rising
request is delayed by the slow stage's pull-down and the square stage's pull-up, a falling
request by the other two. The currents are those of phases_bias.sp with the stage output held
at VDD / 2. C_slow is the gate capacitor, the gates of the square stage and the drain
junctions and gate-drain overlap of the slow stage, and C_square is two gate pairs of
0.42 / 0.18 um and the square stage's drain junctions, as the models give them at VDD / 2.

| corner | C_slow (fF) | C_square (fF) | I_slow down / up (nA) | I_square down / up (nA) | step, rising request (ns) | step, falling request (ns) |
|---|---|---|---|---|---|---|
| tt | 2.89 | 2.03 | 370 / 621 | 655 / 2240 | 7.85 | 6.98 |
| ss_cold | 2.67 | 2.02 | 179 / 172 | 274 / 584 | 14.88 | 18.53 |
| ff_hot | 2.95 | 2.10 | 621 / 1160 | 1170 / 4260 | 5.12 | 4.23 |

Each switch-to-plate gap is one step and each switch-to-switch gap is two, shifted by the
drivers: the plate driver's delay to the 10% point adds to the gap before a plate edge and its
delay to the 90% point is taken from the gap after it, while the shifter driver and coupling
capacitor delay the switch edges. The least simulated gap lies within 16% of the shorter hand
step at every corner (8.10 against 6.98 ns at tt, 17.12 against 14.88 ns at ss_cold, 3.71
against 4.23 ns at ff_hot).

Over the whole run from EN's rise, steady_tt and steady_ff keep their least gaps (8.06 and
3.69 ns), but steady_ss and the start-up runs from 0 V give figures near zero or negative in the first
periods after the enable. These are not gate edges. While VNEG is still above its steady level,
NA or NB passes VSS (up to 0.48 V at ss_cold from -1.5 V, and about 1 V in the start-up runs) or VNEG by
more than 0.3 V at the end of a plate edge, and a switch whose gate rests at its off level then
conducts by the definition. The plates swing fully because VSR is tied to VSS, and the
soft-start rail is meant to remove these excursions, so the dead-time figure above is taken
over periods 10 to 18.

### Supply current

Averages over periods 10 to 18 of the steady runs. The cell figure includes the plate drivers'
charge into the core, that is the pump's input current, and the logic figure is the copy of
phases_logic on its own supply, loaded by copies of the drivers.

| corner | clock (MHz) | cell with drivers (uA) | logic without drivers (uA) | logic idle (uA) |
|---|---|---|---|---|
| tt | 3.5 | 13.07 | 0.95 | 0.15 |
| ss_cold | 2.3 | 11.67 | 0.47 | 0.09 |
| ff_hot | 4.3 | 14.92 | 1.87 | 0.31 |

The idle figure is taken from phases_ramp.sp 7 us after the ramp with EN and CLK low, and is
mostly the two bias branches (74 nA each at tt, 107 nA at ff_hot).

### Enable and disable

Events of steady_tt, timed from EN's edge (EN rises at 2.3 periods and falls at 20.6 periods,
with the rising CLK edges at 0.5 periods and every period after):

| from EN rising (ns) | event |
|---|---|
| 57.9 | KEEP rises, sync_1 has taken EN at the first rising edge |
| 639.4 | TA falls, 11.2 ns after the third rising edge |
| 648.0 | P4 rises (SNA high, SPB low) |
| 772.2 | P4 falls at the falling edge |
| 780.5 | TA rises |
| 782.0 | TB falls |
| 790.3 | P3 rises (SNB high, SPA low) |

| from EN falling (ns) | event |
|---|---|
| 686.5 | P4 falls at the third falling edge |
| 694.8, 696.3 | TA rises, TB falls |
| 704.6 | P3 rises |
| 829.2 | P3 and KEEP fall at the next rising edge, run_b is clear |
| 837.9 | TB rises, the cell is idle |

The pump always starts with an A half period, TA first, and always stops after a B half
period, so every run is a whole number of periods. Idle is reached at the third rising edge after EN falls, 2.5 to
3.5 periods later because of the two synchroniser stages, and the half period in progress is
never cut short. The last plate edge comes one step after KEEP falls and does not need the clock. The
sequence is the same at ss_cold and ff_hot, and in the start-up runs.

### Power-on reset

phases_ramp.sp ramps VDD from 0 V with CLK and EN low, the core attached and no load on VNEG.
Release is the last rise of resetb through VDD / 2. The plates stay below the listed level
until release, and at release both step to VDD.

| corner | ramp (us) | release (us) | VDD at release (V) | TA, TB before release, at most (V) | NA, NB after release, at most (V) |
|---|---|---|---|---|---|
| tt | 1 | 3.83 | 1.80 | 0.27 | 1.09 |
| ss_cold | 1 | 5.25 | 1.62 | 0.33 | 1.11 |
| ff_hot | 1 | 3.25 | 1.95 | 0.65 | 1.00 |
| tt | 10 | 11.33 | 1.80 | 0.20 | 1.08 |
| ss_cold | 10 | 13.03 | 1.62 | 0.28 | 1.11 |
| ff_hot | 10 | 10.34 | 1.95 | 0.50 | 1.01 |

Reset falls after VDD is up on both ramps, because hold charges only once the bias runs, 2.2
to 4.3 us after the end of a 1 us ramp and 0.3 to 3.0 us after the end of a 10 us ramp.
The plates follow VDD up to the listed level while VDD is below about 0.7 V, where the driver
chain cannot yet hold them low. NA and NB are pushed above VSS by the step of the plates at
release and forward-bias the drains of MPA and MPB.

With EN tied to VDD and CLK following VDD (start_tt_1u, 1 us ramp at tt), reset falls at
3.83 us and TA first falls at 4.44 us, 11 ns after the third rising clock edge after the
release, as on an enable from idle.

## Open points

- The logic draws 0.95 uA at tt, within the aim of 1 uA, but 1.87 uA at ff_hot. The bias
  also runs while the pump is idle. Stopping it with KEEP would need keepers on the delay
  steps, because their nodes would float.
- The dead time spreads from 3.7 ns at ff_hot to 17 ns at ss_cold, because the bias follows
  (VDD - |Vtp|)^2 through the long pfet stack. At ss_cold the switches are off for about 38 ns
  of each 217 ns half period, where the core studies used 10 ns. A bias that tracks the
  threshold voltage, like the oscillator's, would narrow the spread.
- With VSR tied to VSS, NA and NB pass VSS or VNEG by more than 0.3 V in the first periods
  after an enable from a VNEG above its steady level (see Dead time). The soft-start tracker
  is meant to cure this and must be simulated with this cell.
- SNA and SNB are low at VSS while idle. Finding S2 asks that their low level follow the
  soft-start rail, or that another cure keep GNA and GNB from lagging VNEG as it decays.
- The plates step from VSS to VDD when reset falls and push NA and NB above VSS (see Power-on
  reset), which is the open rule of the core on how the plates reach VDD after the ramp.
- The power-on reset has not been simulated on a dip of VDD. Hold follows VDD down only
  through the feedback pfet and the pfet junctions, so a short dip may not re-arm it.
- Not simulated: the cell with negpump_osc on CLK and KEEP (the first, possibly short, clock
  pulse), a pulse on EN that spans no clock edge, metastability of sync_1, and any layout or
  extracted netlist.
