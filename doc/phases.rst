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
high together.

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
until then. A pulse on EN that spans no rising edge changes nothing. The power-on reset holds
every register clear and both plates low until the delay bias runs.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - group
     - content
   * - registers
     - four transmission-gate master-slave registers (sync 1, sync 2, run A, run B), cleared
       by the power-on reset
   * - phase delay buffer
     - two delay steps a side, each a slow current-limited inverter on a gate load followed by
       a current-limited inverter that squares its edge
   * - bias
     - two pfets of 0.42 / 16 um with their gates on VSS into an nfet diode (VBN), mirrored
       into a pfet diode (VBP)
   * - power-on reset
     - a hold capacitor charged by a copy of the bias current, and an inverter with feedback
   * - plate drivers
     - two inverters of 1 / 2 and 2 / 4 um (nfet / pfet) at L 0.3 um, then a 20 um pfet to
       VDD, a transmission gate of a 10 um nfet and a 20 um pfet to VSR, and a 10 um nfet to
       VSS for hold, all at L 0.3 um, with NOR and NAND gates of 2 / 4 um on the low side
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
builder as the generator and passes DRC, LVS and extraction on its own. The generator itself is
drawn flat from those devices in one pfet row and one nfet row. The long-channel bias and reset
devices are placed at the right end, because placed first they pushed the pfet row 150 um ahead
of the nfet row and stretched every logic net after them.

Layout
------

The cell is drawn by the row generator (kulpumpsizer/layout/rows.py). It uses met1 to met3, so
it can't sit under the output capacitor, whose bottom plate is met3. The top cell will place it
beside the capacitor arrays.

Results
-------

The figures come from the phases bench (benches/phases.sp) in the clean-clone .ci/run of commit
9287dcf. The bench clocks the extracted negpump_phases from the extracted negpump_osc, so each
corner runs at the oscillator's own frequency, and drives the extracted negpump_core with 40 pF
and 10 uA on VNEG. VSR is tied to VSS and HOLD to VDD, so the plates go to VSS through the hold
nfets. EN rises 50 ns
after an idle start with VNEG at 0 V or at -1.5 V, and the run lasts 6 us. The gaps are taken
over the last eight periods, as the four-phase timing of the plan defines them, by
``kulpumpsizer.measure.gaps``. A plate edge runs from its 10% to its 90% point, and ringing that
returns to the band it left is no edge.

.. list-table:: Least gaps over both starting levels (ns)
   :header-rows: 1

   * - corner
     - clock (MHz)
     - switch off to other switch on
     - switch off to plate 10%
     - plate 90% to switch on
     - least gap
   * - tt
     - 3.52
     - 14.13
     - 8.08
     - 5.06
     - 5.06
   * - ss_cold
     - 2.35
     - 28.03
     - 16.40
     - 7.83
     - 7.83
   * - ss_hot
     - 2.84
     - 21.62
     - 11.92
     - 6.79
     - 6.79
   * - ff_cold
     - 4.24
     - 9.16
     - 5.43
     - 3.45
     - 3.45
   * - ff_hot
     - 4.32
     - 9.77
     - 5.50
     - 3.73
     - 3.73

The least gap is always a plate's 90% point to its pfet turning on (TB risen to MPB on), and it
is 3.4 ns or more at every corner, against the 2 ns that the buffer is sized for and the row's
1 ns. VNEG reaches -1.72 V at tt, -1.48 V at ss_cold and -1.89 V at ff_hot by the end of the
runs.

The bench limits ngspice's time step to 0.5 ns. With the default step the gaps came out up to
2 ns smaller than with a fine one (5.94 ns at tt against 7.64 ns at 0.5 ns and 7.85 ns at
0.25 ns, on the extracted cell before the precharge), and on the schematic netlist a register
acted as a latch for one edge. An extracted run at 0.5 ns takes about 6 min on one core.

The window matters while VNEG still moves. A trial with 4.5 us runs and the last six periods
gave 0.17 ns at ss_cold from 0 V, where the window starts about four periods after the enable.
There NA or NB passes VSS or VNEG by more than 0.3 V at the end of a plate edge, and a switch
whose gate rests at its off level conducts by the definition, as the phase study found. The
bench therefore keeps 6 us and eight periods, which ends near steady state at every corner.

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

The wiring of the row layout is four to eight times the devices' own capacitance on these
nodes, so the bias stack was cut from nine pfets of the study to two. With nine, one step took
about 55 ns at tt and the switches were on for about 20 ns of each 142 ns half period.

Supply current
^^^^^^^^^^^^^^

The cell draws 25.4 uA at tt, 18.7 to 19.4 uA at ss_cold and 32.5 uA at ff_hot
over the second half of the runs. Most of it is the charge of the plates, that is the pump's input current, and
the bench does not split off the logic. The oscillator draws 1.23 uA at ss_cold, 2.37 uA at tt and
4.15 uA at ff_hot.

Forward bias
^^^^^^^^^^^^

The bench also prints forward_max_v, the largest forward bias of any core junction as the core's
manual page lists them. From VNEG at 0 V it is 1.13 to 1.43 V, on the first plate edges after
the enable, because the plates swing fully from the first edge with VSR on VSS. From VNEG at
-1.5 V, where the precharge now sets NA to VSS first, it is 0.32 V at ss_hot, 0.34 V at ss_cold,
0.45 V at tt and 0.68 to 0.71 V at ff_hot and ff_cold. The row on this figure comes with the
soft-start tracker.

Open points
-----------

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
- The cell is 405 by 29 um (11,913 um2 by the LVS figure) and uses met3, so it can't go under
  the output capacitor.
