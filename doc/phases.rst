Phase generator
===============

negpump_phases makes the four phases of the pump core from the clock of negpump_osc, and drives
the core's plates and shifter inputs. CLK high is the A half period (MNA and MPB on, TA low) and
CLK low is the B half period (MPA and MNB on, TB low). At every clock edge the switches that were
on turn off at once, the plates move one delay step later, and the switches of the new half
period turn on one further step later. The steps are current-limited inverters, so the dead time
does not depend on the clock. The devices come from ``kulpumpsizer.phases.circuit``, which both
the netlist writer and the layout generator read. The circuit is the schematic of the phase
study (benches/study/phases/README.md) with a shorter bias stack.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - VDD, VSS
     - supply, ground
     - 1.62 to 1.95 V
   * - CLK
     - input
     - clock of negpump_osc
   * - EN
     - input
     - high runs the pump, synchronised inside the cell
   * - TA, TB
     - output
     - bottom plates of CA and CB, between VDD and VSR, both at VDD while idle
   * - SPA, SPB
     - output
     - shifter inputs of MPA and MPB, 0 to VDD, high while idle
   * - SNA, SNB
     - output
     - shifter inputs of MNA and MNB, 0 to VDD, low while idle
   * - KEEP
     - output
     - high until the phase register is idle, to the KEEP input of negpump_osc
   * - VSR
     - input
     - low rail of the plate drivers, the soft-start rail; held at VSS until the tracker is
       built into the cell
   * - HOLD
     - input
     - high takes the plates to VSS through their own nfets instead of through VSR; held at VDD
       until the tracker is built into the cell, and it may change only while VSR is at VSS
   * - VDDP
     - supply
     - source of the plate drivers' last pull-ups; the top cell joins it to VDD, and the benches
       feed it apart to measure the plates' share of the supply current

Timing
------

One period in steady state, with one delay step t between events (not to scale)::

    CLK    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾
    P3     ‾‾‾\____________________________________/‾‾‾‾‾‾‾‾‾‾\____   MPA, MNB on
    TA     ‾‾‾‾‾‾‾‾\_________________________\__/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    TB     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
    P4     ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________   MNA, MPB on
               |<-t->|<-t->|

P3 falls with the falling request at the clock edge, the plates move one step later, and P4
rises one step after that; the falling edge of CLK mirrors the sequence. P3 and P4 are never
high together. This holds for the logic phases; the switches themselves overlap in the first B
half of a start-up (section Results).

Enable and disable
^^^^^^^^^^^^^^^^^^

EN passes two registers clocked on the rising edge of CLK. The phase register then starts
with an A half period, TA first, at the third rising edge after EN rises, and stops after a B
half period at the third rising edge after EN falls, so every run is a whole number of periods.
The half period before the first A half is a precharge. The run A register has risen and run B
has not, and for that half period MPA alone is on while both plates stay at VDD, so NA starts
the first fall of TA from VSS. After a long idle with VNEG charged, NA and NB rest well below
VSS (-0.81 V in the idle operating point with VNEG at -1.5 V, tt), and without the precharge
that first fall took NA 1.1 to 1.4 V below VNEG in schematic runs at tt. MNB stays off during the precharge, so VNEG does not
share charge with NB, and MPB sets NB to VSS in the A half that follows.
KEEP stays high from the first register until the phase register is idle, so the ring runs on
until then. A pulse on EN that spans no rising edge changes nothing. On a power-up from a
discharged cell, the power-on reset holds every register clear and both plates low until the
delay bias runs. A supply dropout of a few microseconds does not assert it again, and the
registers resume in the state they held.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - group
     - content
   * - registers
     - four transmission-gate master-slave registers (sync 1, sync 2, run A, run B), cleared
       by the power-on reset, all clocked from the cell's one pair of clock inverters
   * - phase delay buffer
     - two delay steps a side, each a slow current-limited inverter on a gate load followed by
       a current-limited inverter that squares its edge
   * - bias
     - three pfets of 0.42 / 16 um in series with their gates on VSS into an nfet diode (VBN),
       mirrored into a pfet diode (VBP)
   * - power-on reset
     - a hold capacitor charged by a copy of the bias current, and an inverter with feedback
   * - plate drivers
     - two inverters of 0.5 / 1 and 1 / 2 um (nfet / pfet) at L 0.3 um, then a last stage of a
       pfet of width W to VDDP, a transmission gate of a W / 2 nfet and a W pfet to VSR, and a
       W / 2 nfet to VSS for hold, all at L 0.3 um, with NOR and NAND gates of 1 / 2 um on the
       low side; W comes from the design file (plate_driver), 10 um in the sized design
   * - shifter drivers
     - two stages of 0.42 / 0.84 and 1 / 2 um at L 0.3 um between VDD and VSS

The plate driver pulls its plate low through a transmission gate because an nfet alone to VSR
has almost no gate drive while the rail sits near VDD early in the soft start, and a pfet alone
none near VSS. While HOLD is high the transmission gate is off and the hold nfet takes the plate
to VSS. The rail nfet turns on one gate delay before the hold nfet turns off when HOLD falls, so
HOLD may change only while VSR is at VSS. A review run with VSR at 0.3 V passed 0.6 pC from VSR
to VSS at that moment.

The logic gates are the project's own cells phases_inverter, phases_nand, phases_nor,
phases_register, phases_limited_inverter and phases_and_or_invert. Each is drawn from the same
builder as the generator and passes DRC, LVS and extraction on its own.

Layout
------

The cell is five blocks side by side, each drawn by the row generator
(kulpumpsizer/layout/rows.py) in one pfet row and one nfet row with its own channel, and joined
by ``rows.join``. From left to right they are the plate driver of TA, the A side (its delay
steps, phase gates and shifter drivers), the control block (clock inverters, registers,
power-on reset, bias, enable and hold logic), the B side and the plate driver of TB
(``phases.BLOCKS``). A net that stays inside a block runs only in that block's short channel.
The clocks, the plate phases, the quiet control nets and the ports cross between blocks on
tracks over them. Of the splits tried, this one put the least wiring on the switching nets.

Inside each block the builders' groups are ordered by ``phases.placement``, which moves one
group at a time to wherever it shortens the nets most, until no move helps. Each net counts by
its span over the groups it joins, and a port's also by the run out to the nearer side. Nets
that hold still while the pump runs (the reset, bias, hold, enable and register nets) count a
tenth, so the gates that switch every period sit beside the gates they drive. The long-channel
bias and reset devices go to the right end of the control block, because placed first they
pushed the pfet row far ahead of the nfet row and stretched every logic net after them.

The cell uses met1 to met3, so it can't sit under the output capacitor, whose bottom plate is
met3. The top cell will place it beside the capacitor arrays.

Results
-------

The figures come from the phases bench (benches/phases.sp), ``signoff sim signoff/negpump.toml
phases`` on the extracted cells of the second drive-power cut (the joined layout, the halved
plate driver stages, three bias pfets and the 3.25 MHz design). The bench clocks the extracted negpump_phases from the extracted negpump_osc, so each
corner runs at the oscillator's own frequency, and drives the extracted negpump_core with 40 pF
and 10 uA on VNEG. VSR is tied to VSS and HOLD to VDD, so the plates go to VSS through the hold
nfets. EN rises 50 ns
after an idle start with VNEG at 0 V or at -1.5 V, and the run lasts 6.5 us. The gaps are taken
over the last eight periods, as the four-phase timing of the plan defines them, by
``kulpumpsizer.measure.gaps``. A plate edge runs from its 10% to its 90% point, and ringing that
returns to the band it left is no edge. A switch whose gate drive is on for 90% of the window or
more is taken as on through it, and every gap that names it reads minus the window. Before that
rule the copy without the delay buffer gave one run at ss_cold from 0 V that could not be judged,
because MNA dipped once, and the planted fault was not caught (first clean-clone CI of the
drive-power cut).

.. list-table:: Least gaps over both starting levels (ns)
   :header-rows: 1

   * - corner
     - clock (MHz)
     - switch off to other switch on
     - switch off to plate 10%
     - plate 90% to switch on
     - least gap
   * - tt
     - 3.25
     - 17.88
     - 8.51
     - 7.51
     - 7.51
   * - ss_cold
     - 2.17
     - 35.50
     - 17.54
     - 13.52
     - 13.52
   * - ss_hot
     - 2.63
     - 27.62
     - 13.52
     - 11.02
     - 11.02
   * - ff_cold
     - 3.90
     - 11.45
     - 5.53
     - 4.56
     - 4.56
   * - ff_hot
     - 3.99
     - 11.82
     - 5.39
     - 4.55
     - 4.55

The least gap is always a plate's 90% point to its pfet turning on, and over the last eight
periods, in steady state, it is 4.55 ns or more at every corner, against the 2 ns that the
buffer is sized for and the row's 1 ns. After the first cut (clean-clone .ci/run of that
change) it was 2.88 ns at ff_cold, 4.28 ns at tt and 3.82 ns at ss_cold. Less wiring on the delay nodes shortened each step, three bias pfets
instead of two lengthened it by about half, and the switches are now off for 17.9 ns at tt and
35.5 ns at ss_cold around each edge (6.5 us runs; the 7 us runs gave the same within 0.3 ns). Trial runs at ff_cold before the final layout gave 2.05 ns
with two bias pfets and 3.87 ns with three. VNEG reaches -1.71 V at tt, -1.47 V at ss_cold and
-1.89 V at ff_hot by the end of the runs.

The bench limits ngspice's time step to 0.5 ns. With the default step the gaps came out up to
2 ns smaller than with a fine one (5.94 ns at tt against 7.64 ns at 0.5 ns and 7.85 ns at
0.25 ns, on the extracted cell before the precharge), and on the schematic netlist a register
acted as a latch for one edge. An extracted run at 0.5 ns takes about 6 min on one core.

The window matters while VNEG still moves. A trial with 4.5 us runs and the last six periods
gave 0.17 ns at ss_cold from 0 V, where the window starts about four periods after the enable.
There NA or NB passes VSS or VNEG by more than 0.3 V at the end of a plate edge, and a switch
whose gate rests at its off level conducts by the definition, as the phase study found. With
6 us runs at the 3.25 MHz design, the window at ss_cold from 0 V began 2.14 us into the run with
VNEG at -1.25 V, and its first period gave 0.53 ns (TB risen to MPB on) where every later
period gave 13.7 ns or more. The bench therefore runs 6.5 us, so that the last eight periods
start at 2.8 us at ss_cold, past the period that gave 13.7 ns from 2.6 us. A 7 us run does the
same with one more period to spare, but it brought the clean-clone .ci/run to about an hour.
The gap during the start-up itself is the start-up bench's to judge. It fails there: with the
three extracted cells joined as the top cell will join them and no load, a start-up from VNEG
at 0 V at ff_hot and 1.95 V leaves MNA on when MPA and MNB turn on in the first B half
(cause in kulpumpsizer:case:startup_gap).

Hand calculation of the delay step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A delay step takes t = C_slow (VDD / 2) / I_slow + C_square (VDD / 2) / I_square, with the
slow stage's pull-down and the square stage's pull-up for a rising request and the other two
for a falling one. The currents are those of benches/study/phases/step_currents.py, with the
stage output held at VDD / 2. C_slow is 14.8 fF, the 2.9 fF of devices of the phase study and
11.9 fF of extracted wiring (mean of the four slow nodes), and C_square is 22 fF, 2.0 fF of
devices and 20 fF of wiring (mean of LATE_A, LATER_A, LATE_B and LATER_B).

.. list-table::
   :header-rows: 1

   * - corner
     - I_slow down / up (nA)
     - I_square down / up (nA)
     - step, rising / falling request (ns)
     - two steps and a 2 ns plate edge (ns)
     - simulated switch to switch (ns)
   * - tt
     - 2301 / 2898
     - 5564 / 9820
     - 7.8 / 8.2
     - 18.0
     - 14.1
   * - ss_cold
     - 1203 / 1306
     - 2442 / 4144
     - 14.3 / 16.5
     - 32.8
     - 28.0
   * - ff_hot
     - 3614 / 4694
     - 9149 / 16204
     - 5.3 / 5.4
     - 12.7
     - 9.8

The switch-to-switch gap is two steps and one plate edge. The hand figure lies 17 to 30% above
the simulated one (18.0 against 14.1 ns at tt, 32.8 against 28.0 ns at ss_cold, 12.7 against
9.8 ns at ff_hot). The capacitances are those of the layout before the precharge and the new
plate driver, and the simulated figures come from the bench with its 0.5 ns step. The first
comparison, on that earlier layout with the default step, gave 17.4, 40.3 and 10.9 ns. The least gap is one step less the plate driver's delay to its 90% point,
which the hand calculation does not hold.

The wiring of the first row layout was four to eight times the devices' own capacitance on
these nodes, so the bias stack was cut from nine pfets of the study to two. With nine, one step
took about 55 ns at tt and the switches were on for about 20 ns of each 142 ns half period. The
joined layout of the second drive-power cut has less wiring on the delay nodes, and the stack
went back up to three pfets, which keeps the least gap near its former size.

Supply current
^^^^^^^^^^^^^^

The supply bench (benches/supply.sp, post ``bench supply_post``) feeds the extracted
negpump_osc, the logic of negpump_phases (VDD), its last plate stages (VDDP) and the extracted
negpump_core from four sources, with 40 pF and the load on VNEG. It starts running in a B half
period. Every register is set, VNEG is 9 kOhm times the load above -VDD, and NA, NB and the four
switch gates sit at their B-half levels, so VNEG settles within three periods. The ring is
started by its own enable, as on its own bench. A run lasts 4 us at 1.62 V and 2.6 us at the
other supplies, and the figures are averages over the last five clock periods. A run whose VNEG
at the first and last rising clock edge of the window differs by more than 5% of the drop (1 mV
where the drop is under 20 mV) fails. The bench prints each source's current (idd_osc_ua,
idd_logic_ua, idd_plate_ua, idd_core_ua), their sum (idd_ua), the efficiency at a load, and
the supply current from ``kulpumpsizer predict`` with its error (idd_predicted_ua,
idd_error_pct), and the same prediction at the run's own clock (idd_predicted_at_clock_ua,
idd_error_at_clock_pct). The core's VDD carries no current, because the extracted core has no deep n-well
junction.

At tt, 1.8 V and 10 uA the running start gave 27.61 uA and 34.58% efficiency in 2.6 us, against
27.63 uA and 34.56% from an idle start with the enable sequence in 5 us. These were two hand
runs of the deck and of a copy with the idle start, on the extracted cells of the drive-power
change with the machine loaded by other runs, and the copy is not kept. The idle start took 11.6
minutes of one core and the running start about 4.7.

The first table gives the split before the drive power was cut (the circuits of commit
a5850b4), at every corner and supply, with no load and with 10 uA. The runs were ``signoff sim signoff/negpump.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
vdd=1.62,1.8,1.95 --at iload=0,10u`` on the extracted cells of the drive-power change, 30 runs
with eight at once on 8 cores in 16 minutes. At ss_cold and 1.8 V the 2.6 us run is too
short: VNEG still moved by 1.4 mV with no load and 12 mV with 10 uA over the window, more than 5%
of the drop, and the bench failed both runs. Those two points come from a second command with
``--corner ss_cold --at vdd=1.8 --at iload=0,10u --at stop=4u``. The core's own supply carried
less than 0.04 nA in every run and is left out of the table. The predicted current is
``kulpumpsizer predict`` at the bench's corner, supply and load with design/devices.csv and
design/negpump.json as committed, and it lies within 4.0% of the bench at every point.

.. csv-table:: Supply current before the cut, extracted oscillator, phase generator and core with 40 pF on VNEG
   :header: corner, VDD (V), load (uA), clock (MHz), oscillator (uA), logic (uA), plate stage (uA), total (uA), efficiency (%), predicted (uA), error (%)

   tt, 1.62, 0, 2.98, 1.70, 8.35, 2.94, 12.99, , 13.06, 0.5
   tt, 1.62, 10, 2.98, 1.70, 8.36, 12.92, 22.97, 40.9, 23.06, 0.4
   tt, 1.8, 0, 3.52, 2.37, 11.24, 4.05, 17.66, , 17.57, 0.5
   tt, 1.8, 10, 3.52, 2.37, 11.21, 14.01, 27.59, 34.6, 27.57, 0.1
   tt, 1.95, 0, 3.92, 3.05, 13.89, 5.07, 22.01, , 21.65, 1.6
   tt, 1.95, 10, 3.92, 3.05, 13.88, 15.01, 31.94, 30.1, 31.65, 0.9
   ss_cold, 1.62, 0, 2.35, 1.22, 6.51, 2.30, 10.04, , 9.91, 1.2
   ss_cold, 1.62, 10, 2.35, 1.22, 6.51, 12.18, 19.91, 46.0, 19.91, 0.0
   ss_cold, 1.8, 0, 2.96, 1.78, 9.25, 3.27, 14.31, , 14.03, 1.9
   ss_cold, 1.8, 10, 2.96, 1.78, 9.25, 13.21, 24.25, 38.8, 24.03, 0.9
   ss_cold, 1.95, 0, 3.44, 2.35, 11.87, 4.15, 18.36, , 18.14, 1.2
   ss_cold, 1.95, 10, 3.44, 2.35, 11.87, 14.09, 28.31, 33.7, 28.14, 0.6
   ss_hot, 1.62, 0, 2.84, 1.82, 8.12, 2.84, 12.78, , 13.11, 2.6
   ss_hot, 1.62, 10, 2.84, 1.82, 8.12, 12.80, 22.74, 40.8, 23.11, 1.6
   ss_hot, 1.8, 0, 3.22, 2.46, 10.51, 3.67, 16.63, , 17.12, 2.9
   ss_hot, 1.8, 10, 3.22, 2.46, 10.51, 13.52, 26.49, 35.6, 27.12, 2.4
   ss_hot, 1.95, 0, 3.48, 3.08, 12.61, 4.28, 19.97, , 20.77, 4.0
   ss_hot, 1.95, 10, 3.48, 3.08, 12.62, 14.29, 29.99, 31.8, 30.77, 2.6
   ff_cold, 1.62, 0, 2.99, 1.59, 8.34, 2.91, 12.84, , 12.70, 1.1
   ff_cold, 1.62, 10, 2.99, 1.59, 8.33, 12.90, 22.82, 41.5, 22.70, 0.6
   ff_cold, 1.8, 0, 3.70, 2.31, 11.75, 4.18, 18.23, , 17.71, 2.9
   ff_cold, 1.8, 10, 3.70, 2.31, 11.76, 14.18, 28.25, 34.1, 27.71, 1.9
   ff_cold, 1.95, 0, 4.24, 3.06, 14.93, 5.37, 23.36, , 22.63, 3.1
   ff_cold, 1.95, 10, 4.24, 3.06, 14.90, 15.39, 33.35, 29.1, 32.63, 2.2
   ff_hot, 1.62, 0, 3.60, 2.44, 10.88, 3.59, 16.91, , 17.24, 1.9
   ff_hot, 1.62, 10, 3.60, 2.45, 10.87, 13.56, 26.88, 35.5, 27.24, 1.3
   ff_hot, 1.8, 0, 4.03, 3.31, 14.05, 4.79, 22.16, , 22.57, 1.9
   ff_hot, 1.8, 10, 4.03, 3.31, 14.01, 14.68, 32.00, 30.1, 32.57, 1.8
   ff_hot, 1.95, 0, 4.32, 4.15, 16.76, 5.75, 26.65, , 27.38, 2.7
   ff_hot, 1.95, 10, 4.32, 4.15, 16.76, 15.67, 36.58, 26.5, 37.38, 2.2

The plate stage carries the pump's own input current, 10 uA at the load, and the charge of
the bottom plates and of its own devices. The logic drew the most, 6.5 to 16.8 uA. The no-load
current passed 20 uA at 1.95 V at tt (22.0 uA), ff_cold (23.4 uA) and ff_hot (26.7 uA), and
the efficiency at tt and 1.8 V was 34.6% against 35%.

The first cut of the drive power clocks the four registers from the cell's one pair of clock
inverters instead of a pair each, orders the layout's groups by ``phases.placement``, and lets
the sizer choose the plate stage from the measured widths, which gave 5 / 10 um. The second
table is the same 30 points on the extracted cells of that cut, by the same commands with
``--out build/supply_cut1`` and, for ss_cold at 1.8 V, ``--at stop=4u``. It adds the error at
the run's own clock (idd_error_at_clock_pct).

.. csv-table:: Supply current after the first cut, extracted oscillator, phase generator and core with 40 pF on VNEG
   :header: corner, VDD (V), load (uA), clock (MHz), oscillator (uA), logic (uA), plate stage (uA), total (uA), efficiency (%), predicted (uA), error (%), error at the clock (%)

   tt, 1.62, 0, 2.98, 1.70, 6.35, 2.82, 10.86, , 10.90, 0.3, 0.6
   tt, 1.62, 10, 2.98, 1.70, 6.35, 12.79, 20.83, 45.0, 20.90, 0.3, 0.4
   tt, 1.8, 0, 3.52, 2.37, 8.63, 3.70, 14.70, , 14.71, 0.1, 0.5
   tt, 1.8, 10, 3.52, 2.37, 8.64, 13.67, 24.69, 38.6, 24.71, 0.1, 0.4
   tt, 1.95, 0, 3.92, 3.05, 10.70, 4.60, 18.34, , 18.30, 0.2, 0.2
   tt, 1.95, 10, 3.92, 3.05, 10.70, 14.62, 28.37, 33.9, 28.30, 0.2, 0.0
   ss_cold, 1.62, 0, 2.35, 1.22, 4.93, 2.21, 8.36, , 8.26, 1.2, 0.9
   ss_cold, 1.62, 10, 2.35, 1.22, 4.93, 12.10, 18.26, 49.9, 18.26, 0.0, 1.0
   ss_cold, 1.8, 0, 2.96, 1.78, 7.04, 3.11, 11.92, , 11.73, 1.6, 0.8
   ss_cold, 1.8, 10, 2.96, 1.78, 7.03, 13.08, 21.89, 42.9, 21.73, 0.7, 0.6
   ss_cold, 1.95, 0, 3.44, 2.35, 9.11, 3.98, 15.44, , 15.17, 1.7, 0.3
   ss_cold, 1.95, 10, 3.44, 2.35, 9.13, 13.86, 25.33, 37.6, 25.17, 0.6, 0.6
   ss_hot, 1.62, 0, 2.84, 1.82, 6.22, 2.72, 10.76, , 10.99, 2.2, 0.7
   ss_hot, 1.62, 10, 2.84, 1.82, 6.22, 12.67, 20.72, 44.7, 20.99, 1.3, 0.6
   ss_hot, 1.8, 0, 3.22, 2.46, 8.09, 3.40, 13.95, , 14.37, 3.0, 0.7
   ss_hot, 1.8, 10, 3.22, 2.46, 8.07, 13.31, 23.83, 39.5, 24.37, 2.2, 0.9
   ss_hot, 1.95, 0, 3.48, 3.08, 9.75, 4.06, 16.89, , 17.58, 4.1, 0.9
   ss_hot, 1.95, 10, 3.48, 3.08, 9.76, 14.00, 26.83, 35.4, 27.58, 2.8, 0.8
   ff_cold, 1.62, 0, 2.99, 1.58, 6.35, 2.80, 10.73, , 10.60, 1.2, 0.6
   ff_cold, 1.62, 10, 2.99, 1.58, 6.36, 12.78, 20.72, 45.6, 20.60, 0.6, 0.4
   ff_cold, 1.8, 0, 3.70, 2.31, 9.01, 3.88, 15.19, , 14.87, 2.1, 0.8
   ff_cold, 1.8, 10, 3.70, 2.31, 9.03, 13.87, 25.20, 38.1, 24.87, 1.3, 0.5
   ff_cold, 1.95, 0, 4.24, 3.06, 11.63, 4.94, 19.63, , 18.96, 3.4, 0.1
   ff_cold, 1.95, 10, 4.24, 3.06, 11.62, 14.92, 29.60, 32.7, 28.96, 2.1, 0.2
   ff_hot, 1.62, 0, 3.60, 2.44, 8.44, 3.41, 14.30, , 14.57, 1.9, 0.6
   ff_hot, 1.62, 10, 3.60, 2.44, 8.45, 13.39, 24.29, 39.2, 24.57, 1.2, 0.4
   ff_hot, 1.8, 0, 4.03, 3.31, 10.98, 4.32, 18.61, , 18.89, 1.5, 0.0
   ff_hot, 1.8, 10, 4.03, 3.31, 10.93, 14.35, 28.59, 33.6, 28.89, 1.0, 0.1
   ff_hot, 1.95, 0, 4.32, 4.15, 13.22, 5.12, 22.49, , 22.90, 1.8, 0.1
   ff_hot, 1.95, 10, 4.32, 4.15, 13.20, 15.12, 32.47, 29.8, 32.90, 1.3, 0.1

The logic's current fell by 23% at tt and 1.8 V (11.2 to 8.6 uA) and by 21% at ff_hot and
1.95 V (16.8 to 13.2 uA), and the plate stage's by 0.1 to 0.6 uA. The efficiency at tt, 1.8 V
and 10 uA rose from 34.6% to 38.6%, so phases_efficiency is met. The no-load current is within
20 uA at every point but ff_hot at 1.95 V, where it is 22.5 uA, and phases_iq stood in the
open items with that figure. The prediction is within 4.1% of the bench at every point and within
1.0% at the run's own clock.

The second cut draws the cell as five joined blocks with VDD on a rail along the whole top
edge and VDDP and VSR on tracks four lines wide (section Layout), halves the plate driver's
earlier stages and its low-side gates, and puts three pfets in the delay bias. With the new
overhead table the sizer held the no-load row at its limit and chose 3.25 MHz with 20 output
units (:doc:`model`, section Sizing). The third table is the same 30 points on the extracted
cells of the second cut, from ``signoff sim signoff/negpump.toml supply --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.62,1.8,1.95 --at iload=0,10u --out
build/supply_cut2`` (30 runs, eight at once on 8 cores in about 23 minutes). At 3.25 MHz the
2.6 us run is too short at ss_cold and at ss_hot at 1.8 V, and those four points come from the
same command with ``--corner ss_cold`` or ``--corner ss_hot``, ``--at vdd=1.8`` and ``--at
stop=4u``.

.. csv-table:: Supply current after the second cut, extracted oscillator, phase generator and core with 40 pF on VNEG
   :header: corner, VDD (V), load (uA), clock (MHz), oscillator (uA), logic (uA), plate stage (uA), total (uA), efficiency (%), predicted (uA), error (%), error at the clock (%)

   tt, 1.62, 0, 2.75, 1.63, 5.22, 2.40, 9.24, , 9.27, 0.3, 0.1
   tt, 1.62, 10, 2.75, 1.63, 5.23, 12.35, 19.20, 48.6, 19.27, 0.3, 0.3
   tt, 1.8, 0, 3.25, 2.25, 7.09, 3.13, 12.47, , 12.48, 0.1, 0.2
   tt, 1.8, 10, 3.25, 2.25, 7.08, 13.05, 22.38, 42.5, 22.48, 0.5, 0.5
   tt, 1.95, 0, 3.62, 2.88, 8.78, 3.79, 15.44, , 15.54, 0.6, 0.7
   tt, 1.95, 10, 3.62, 2.88, 8.76, 13.79, 25.43, 37.7, 25.54, 0.4, 0.4
   ss_cold, 1.62, 0, 2.17, 1.18, 4.05, 1.86, 7.08, , 7.00, 1.2, 0.5
   ss_cold, 1.62, 10, 2.17, 1.18, 4.05, 11.70, 16.92, 53.7, 17.00, 0.4, 1.1
   ss_cold, 1.8, 0, 2.73, 1.71, 5.78, 2.61, 10.10, , 9.92, 1.8, 0.2
   ss_cold, 1.8, 10, 2.73, 1.71, 5.76, 12.56, 20.03, 46.7, 19.92, 0.6, 0.4
   ss_cold, 1.95, 0, 3.18, 2.25, 7.44, 3.29, 12.97, , 12.80, 1.3, 0.4
   ss_cold, 1.95, 10, 3.18, 2.25, 7.46, 13.13, 22.84, 41.6, 22.80, 0.1, 0.8
   ss_hot, 1.62, 0, 2.63, 1.73, 5.13, 2.27, 9.12, , 9.34, 2.4, 0.6
   ss_hot, 1.62, 10, 2.63, 1.73, 5.13, 12.19, 19.05, 48.3, 19.34, 1.5, 0.7
   ss_hot, 1.8, 0, 2.98, 2.32, 6.62, 2.87, 11.81, , 12.20, 3.3, 0.8
   ss_hot, 1.8, 10, 2.98, 2.32, 6.62, 12.82, 21.77, 43.1, 22.20, 2.0, 0.7
   ss_hot, 1.95, 0, 3.23, 2.91, 8.06, 3.36, 14.33, , 14.88, 3.9, 0.7
   ss_hot, 1.95, 10, 3.23, 2.91, 8.04, 13.27, 24.21, 39.1, 24.88, 2.8, 0.9
   ff_cold, 1.62, 0, 2.76, 1.53, 5.22, 2.42, 9.16, , 8.96, 2.3, 0.8
   ff_cold, 1.62, 10, 2.76, 1.53, 5.22, 12.40, 19.15, 49.2, 18.95, 1.0, 0.3
   ff_cold, 1.8, 0, 3.41, 2.20, 7.40, 3.28, 12.88, , 12.56, 2.4, 0.0
   ff_cold, 1.8, 10, 3.41, 2.20, 7.39, 13.24, 22.84, 42.0, 22.57, 1.2, 0.2
   ff_cold, 1.95, 0, 3.90, 2.89, 9.43, 4.13, 16.45, , 15.97, 2.9, 0.1
   ff_cold, 1.95, 10, 3.90, 2.89, 9.43, 14.11, 26.43, 36.5, 25.97, 1.7, 0.0
   ff_hot, 1.62, 0, 3.32, 2.30, 7.03, 2.88, 12.22, , 12.47, 2.1, 0.3
   ff_hot, 1.62, 10, 3.32, 2.30, 7.04, 12.86, 22.20, 42.7, 22.48, 1.2, 0.3
   ff_hot, 1.8, 0, 3.72, 3.12, 9.09, 3.59, 15.79, , 16.12, 2.1, 0.1
   ff_hot, 1.8, 10, 3.72, 3.12, 9.07, 13.57, 25.75, 37.2, 26.12, 1.4, 0.2
   ff_hot, 1.95, 0, 3.99, 3.91, 10.94, 4.26, 19.10, , 19.44, 1.8, 0.4
   ff_hot, 1.95, 10, 3.99, 3.91, 10.93, 14.30, 29.13, 33.1, 29.44, 1.1, 0.4

The no-load current is 19.10 uA at worst (ff_hot, 1.95 V), so phases_iq is met at every
corner and supply, and the efficiency at tt, 1.8 V and 10 uA is 42.5%. Against the first cut
the logic's current at ff_hot and 1.95 V fell from 13.22 to 10.94 uA, of which the lower clock
(3.99 against 4.32 MHz) accounts for about 0.9 uA, and the plate stage's from 5.12 to 4.26 uA.
The prediction is within 3.9% of the bench at every point and within 1.1% at the run's own
clock.

A run of the supply split study (benches/study/overhead_split/split.py) at ff_hot, 1.95 V and
no load on the first cut put the schematic phase generator's logic at 5.23 uA against 13.22 uA
extracted. The wiring carried most of the logic's current, and the bias (0.98 uA), the plate
drivers' earlier stages and low-side gates (0.91 uA a side) and the shifter drivers (1.10 uA
together) the most of the rest. That is why the second cut went to the layout first.
The same study on the second cut gives 4.07 uA of schematic logic against 10.94 uA extracted,
with the bias at 0.65 uA and the plate drivers' earlier stages at 0.56 uA a side
(benches/study/overhead_split/README.md).

.. list-table:: Against the targets of the drive-power cut
   :header-rows: 1

   * - figure
     - target
     - before the cut
     - after the first cut
     - after the second cut
   * - overhead at tt, 1.8 V and 10 uA (oscillator, logic, and the plate stage's own charge)
     - 5 uA
     - 14.3 uA
     - 11.4 uA
     - 9.4 uA
   * - no-load current, worst corner and supply (ff_hot, 1.95 V)
     - 14 uA
     - 26.7 uA
     - 22.5 uA
     - 19.1 uA
   * - no-load points above 14 uA, of five corners at 1.62, 1.8 and 1.95 V
     - none
     - 11 of 15
     - 9 of 15
     - 5 of 15

The overhead row is ``predict``'s overhead_ua, from the measured table at the bench's clock
(3.52 MHz for the first two columns, 3.25 MHz for the last), because the bench cannot tell the plate stage's own charge from the pump's. The
no-load rows are the bench's.

Neither target is met. The overhead is 9.4 uA against 5 uA, and five no-load points lie above
14 uA. What remains is mostly wiring: the clock nets alone (CLOCK_B and CLOCK_I, about 190 fF
with their couplings, once a period) cost about 1.5 uA at ff_hot and 1.95 V, the oscillator
draws 3.9 uA there with each ring stage's source running while its node is low, and the plates'
own parasitics (about 3 uA there) belong to the core. The compact phase generator, with its
wiring held to twice the devices' capacitance, is the next cut.

Sizes that set the overhead
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Gate capacitances below are the device table's figures at tt and L 0.3 um (2.18 fF/um for the
nfet, 1.68 fF/um for the pfet).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - devices
     - size (nfet / pfet, um)
     - reason
   * - last plate stage
     - 5 / 10, L 0.3, with the rail transmission gate 5 / 10 and the hold nfet 5
     - The sizer chooses it from the two measured widths (10 and 20 um pfet). Its on-resistance
       is in series with every transfer in the branch model, and 10 um meets the output rows.
       The 20 um stage would add about 0.23 pC a period at tt.
   * - plate driver, earlier stages
     - 0.5 / 1 and 1 / 2, L 0.3
     - The second stage drives the pull-up's gate (about 17 fF) and one NAND input, the first
       drives the second and two NOR inputs. Both were halved in the second cut. The least gap,
       which a slow plate edge would shorten, stays above 2 ns at every corner.
   * - low-side NOR and NAND gates
     - 1 / 2, L 0.3
     - They drive the transmission gate (11 fF and 17 fF) and the hold nfet (11 fF). Their inputs
       switch every period even while HOLD keeps the transmission gate off, so they were halved.
   * - shifter drivers
     - 0.42 / 0.84 and 1 / 2, L 0.3
     - They move the core's shifter capacitors (7.5 and 3.5 um squares) and the switch gates
       behind them once a period.
   * - logic gates and registers
     - 0.42 / 0.42, L 0.18
     - Least width. L 0.18 because at L 0.15 the pfet leaks 0.17 uA/um at ff_hot and 1.95 V, as
       against about 1 pA/um at L 0.3 (device table).
   * - delay steps
     - limiter 0.42 / 1, load 0.42 / 0.5, square stage limiter 0.84 / 0.5
     - With the bias current they set the delay step, and through it the gap and the time both
       switches are off.
   * - delay bias
     - three pfets 0.42 / 16 in series, mirror 0.42 / 8
     - The joined layout took wiring off the delay nodes and shortened the step. Three pfets
       instead of two keep the least gap above 2 ns at ff_cold (3.9 ns against 2.0 ns with two,
       bench runs at ff_cold before the final layout) and cut the bias current by about a third.
   * - oscillator bias resistor
     - 0.42 / 6 pfet
     - The sizer sets it for 3.25 MHz at tt, and the ring's current follows 1 / L.
   * - oscillator ring
     - source 2 / 1 pfet, sink two 1 / 1 nfets, switch 0.42 / 0.3
     - Each stage's source runs while its node is low. The two rings tried without that current
       did not give a steady clock (:doc:`oscillator`, section Stages with a pfet switch).

Forward bias
^^^^^^^^^^^^

The bench also prints forward_max_v, the largest forward bias of any core junction as the core's
manual page lists them. From VNEG at 0 V it is 0.96 to 1.34 V, on the first plate edges after
the enable, because the plates swing fully from the first edge with VSR on VSS. From VNEG at
-1.5 V, where the precharge sets NA to VSS first, it is 0.34 V at ss_hot and ss_cold, 0.46 V at
tt and 0.59 to 0.60 V at ff_cold and ff_hot (runs of the second drive-power cut). The row on this figure comes with the
soft-start tracker.

Open points
-----------

- The planted fault no_delay_buffer (tests/faults/no_delay_buffer.patch) is not caught on the
  3.25 MHz design. Seven of the ten runs of the faulty copy fail the gap row by far, but at tt,
  ff_cold and ff_hot from VNEG at -1.5 V the copy never turns MNB on in the window, the gap
  measurement gives no figure for those runs, and so no run goes from pass to fail as signoff
  requires. It stands as negpump:faults:no_delay_buffer in the open items.
- The soft-start tracker is not in the cell. Four designs are recorded in
  benches/study/softstart, and none meets the law at every corner with the 18 pF plate.
- With the precharge and the plates still swinging fully, the first fall of TA after a
  re-enable from VNEG at -1.5 V takes NA 0.55 V below VNEG (schematic run at tt). The soft-start
  law brings this within 0.3 V once the tracker is in.
- The registers need a small time step. On the schematic netlist with a 0.5 ns step, a re-enable
  during the last B half of a disable made SYNC1 act as a latch for one edge, which a 0.1 ns step
  does not show. The bench uses 0.5 ns on the extracted cells, and judges no enable sequence.
- TA rises up to 0.19 V above VDD during the precharge at ff_hot (review run), which
  forward-biases the drains of the plate driver's pull-up by that much.
- SNA and SNB stay at VSS while idle (finding S2).
- The load allowed on VNEG while EN is low is not settled, so no limit is given here. A load
  that pushes current into VNEG drives it above VSS once the pump stops.
- No bench checks EN at a half-period boundary, an EN pulse that spans no clock edge, the
  disable, or the power-on reset on the extracted cell.
- The cell is 454 by 34 um (15,489 um2 by the LVS figure) and uses met3, so it can't go under
  the output capacitor.
