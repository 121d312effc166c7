Ring oscillator
===============

negpump_osc is the clock of the macro. It is a ring of three current-starved stages on a
beta-multiplier bias that tracks the threshold voltage, followed by a buffer that squares CLK.
The cell runs while EN or KEEP is high and draws leakage only while both are low. Its devices
come from ``kulpumpsizer.oscillator.circuit``, which both the netlist writer and the layout
generator read, and its one sized value, the length of the bias resistor, is written by
``python3 -m kulpumpsizer size`` into design/negpump.json.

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
   * - EN
     - input
     - high runs the ring
   * - KEEP
     - input
     - high keeps the ring running after EN falls; negpump_phases holds it high until its
       phase register is idle
   * - CLK
     - output
     - the clock, low while stopped

Circuit
-------

RUNB is NOR(EN, KEEP) and RUN its inverse. The bias is a beta multiplier: a pfet pair of ratio
1 to 4 over a 1 to 1 nfet mirror, with a triode pfet (MR1, W 0.42 um, gate on RUNB) as its
resistor. Its current is about n UT ln 4 / R, and R follows 1 / (VDD - |Vtp|), so the current
rises with VDD and tracks the pfet threshold. MOS capacitors hold VBP and VBN steady against
the ring. A start-up path pulls VBP low and VBN high through KICK = NOR(SENSE, RUNB) until a
long pfet copy of the bias current has charged SENSE, after which it carries no current. While
stopped, MR1 is off, VBP is pulled to VDD and VBN to VSS, and CLK is held low, so no static path
is left.

Each ring stage is a pfet source of one bias unit (2 / 1 um) onto its node and an nfet sink of
two units (2 x 1 / 1 um) that the stage input switches through a 0.42 / 0.3 um nfet. The node
rises at I and falls at about I, and each input has one threshold, that of its nfet switch.
Stage 1 has a second series switch gated by RUN. Each node carries the same gate load: the
next switch, and a 0.42 / 0.3 um nfet gate (the buffer's input on the last node). The buffer is
a copy of a ring stage at twice the current, a starved NAND with RUN at twice the current, and
an inverter. Every device is 0.3 um long or more.

Three stages are used because the ring's static current grows as the square of the stage
count at a given clock. With five stages the extracted ring needed a resistor of 3.1 um, about
three times the current of the three-stage ring.

Equations
---------

The stage delay is t = C_node VDD / (2 I) and the clock f = k / (2 N t), with N = 3.

- I is the bias current. ``characterise`` simulates the oscillator at each locked corner and at
  1.62, 1.8 and 1.95 V with a 10 um resistor and writes the resistor's current to the device
  table (osc_bias_a). The current at another length is scaled by 10 um / L, as a triode
  resistor's conductance is.
- C_node is twice the gate of the 0.42 / 0.3 um nfet, the drains of the 2 um sink and of the
  2 um source (the table's charge-based figures per um), and the wiring of a ring node. The
  wiring is the mean over R1 to R3 of each node's capacitance to ground and to every other net
  in tests/cases/negpump_osc_wiring.spice (``make wiring``), leaving out the node's own sink
  node, which follows it through the starving device.
- k is taken once from the schematic ring at tt and 1.8 V in the same ``characterise`` run. It
  is 0.678 and holds what the equation leaves out: the sink's net current is below I and the
  node's capacitance is not linear.

At tt the table gives 183.7 nA at 10 um, so 306 nA at the chosen 6 um, a node of 3.52 fF of
devices and 8.6 fF of wiring, t = 35.6 ns and f = 3.17 MHz for the sized clock of 3.25 MHz
(tests/test_oscillator.py holds this
hand calculation to the code within 5%). The resistor length is chosen on a 0.5 um grid for the
nominal clock of the sizer, because a finer grid let the length hunt between two values as its
own wiring moved in the layout. The ratio of each corner's clock to the typical does not depend
on the length, and the sizer takes its clocks at all ten points from these ratios.

The running oscillator draws its bias current times 7.33, the ratio of the typical schematic
run (osc_supply_ratio), and the sizer counts this current in the no-load and efficiency rows.

Layout
------

The cell is drawn by ``kulpumpsizer.layout.rows``: nfets in a bottom row inside a p+ tap ring
to VSS, pfets in a top row in one n-well inside an n+ tap ring to VDD, every other terminal lifted
to met3 and run to a met2 track of its net in the channel between the rows. The generator traces
every net on the drawn metal and fails on an open or a short. The cell is 1,609 um2 and passes
DRC, LVS and resistance extraction in ``signoff run``.

Figures
-------

The osc bench (``python3 -m kulpumpsizer bench osc``, a [[bench]] command of signoff) simulates
the extracted cell with EN rising at 20 ns and KEEP low, measures the clock from the rising
crossings of VDD/2 over 8 periods after 3, and then stops the ring and measures the supply
current. The measurement fails on a waveform with too few edges or an unsteady period. The
figures are from ``signoff sim signoff/negpump.toml osc`` with the design as committed.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - predicted (MHz)
     - simulated (MHz)
     - error (%)
     - running (uA)
     - stopped (nA)
   * - tt
     - 1.80
     - 3.171
     - 3.249
     - 2.4
     - 2.16
     - 0.13
   * - ss_cold
     - 1.62
     - 2.075
     - 2.160
     - 4.0
     - 1.09
     - 0.04
   * - ss_hot
     - 1.62
     - 2.622
     - 2.627
     - 0.2
     - 1.67
     - 0.22
   * - ff_cold
     - 1.95
     - 3.670
     - 3.898
     - 5.8
     - 2.80
     - 0.11
   * - ff_hot
     - 1.95
     - 4.006
     - 3.986
     - 0.5
     - 3.87
     - 0.38
   * - tt
     - 1.62
     - 2.692
     - 2.747
     - 2.0
     - 1.54
     - 0.08
   * - tt
     - 1.95
     - 3.530
     - 3.615
     - 2.3
     - 2.81
     - 0.05
   * - ss_cold
     - 1.95
     - 3.037
     - 3.175
     - 4.3
     - 2.14
     - 0.12
   * - ss_hot
     - 1.95
     - 3.281
     - 3.226
     - 1.7
     - 2.86
     - 0.23
   * - ff_cold
     - 1.62
     - 2.644
     - 2.748
     - 3.8
     - 1.43
     - 0.02
   * - ff_hot
     - 1.62
     - 3.313
     - 3.318
     - 0.1
     - 2.25
     - 0.46

At each corner's own supply the clock spans 2.16 MHz (ss_cold) to 3.99 MHz (ff_hot), a spread of
1.85 against 2, inside the plan's window of 2 to 4.5 MHz, which the own row osc_window holds.
The locked row osc_freq holds the error to 20% at each corner, and the own row
osc_freq_supplies at 1.62 and 1.95 V at every corner. The clock rises with VDD, so the slow
corners at 1.95 V run faster than at their own supply, unlike the supply-independent current of
finding S4.

``make crossings`` runs the same bench outside CI at the crossings of the ranges, with a device
table of those corners (``characterise --limits signoff/crossings.toml``). The table below is of the
earlier design with a 5.5 um resistor and was not run again for the 6 um one. The passive settings
do not touch a MOS-only cell, so slow transistors with high passives give the ss_cold figures.

.. list-table::
   :header-rows: 1

   * - crossing
     - VDD (V)
     - temperature (C)
     - predicted (MHz)
     - simulated (MHz)
     - error (%)
   * - sf
     - 1.80
     - 27
     - 3.262
     - 3.332
     - 2.1
   * - fs
     - 1.80
     - 27
     - 3.674
     - 3.708
     - 0.9
   * - ss, high passives
     - 1.62
     - -40
     - 2.267
     - 2.346
     - 3.4
   * - ff, low passives
     - 1.95
     - -40
     - 4.011
     - 4.236
     - 5.3
   * - ff, 125 C and 1.62 V
     - 1.62
     - 125
     - 3.626
     - 3.598
     - 0.8

The fault ring_via_open (tests/faults/ring_via_open.patch) takes one via2 of ring node R2 out of
the layout after the generator's trace, and LVS fails on it in the faults check of ``signoff
run``.

The oscillator draws 2.16 uA at tt and 3.87 uA at ff_hot and 1.95 V, against the plan's budget of
1.5 uA for the oscillator, the phase generator and the drivers together. Most of it is the ring's
static current, because each stage's source runs all the time, and the wiring of the row layout
(8.6 fF a node against 3.5 fF of devices) sets how large that current must be for the clock.

Stages with a pfet switch
^^^^^^^^^^^^^^^^^^^^^^^^^

Two rings that switch the source as well as the sink were tried during the second drive-power
cut, to remove the current that each stage's source passes into its sink while the node is low
(about 1.5 I in the ring and I in the first buffer stage). In both, each stage was a pfet
source of one unit and a 0.42 / 0.3 um pfet switch from VDD to the node, and a 0.42 / 0.3 um nfet
switch and the sink from the node to VSS, with the first buffer stage built the same way at
twice the current. Neither is in the cell.

.. list-table::
   :header-rows: 1

   * - sink
     - run
     - result
   * - one unit (equal to the source)
     - osc bench on the extracted cell at L 5.5 um, tt, ss_cold and ff_hot at 1.62, 1.8 and
       1.95 V
     - 4.64 MHz and 1.78 uA at tt and 1.8 V (3.52 MHz and 2.35 uA before), 4.42 MHz and 3.29 uA at
       ff_hot and 1.95 V, 4.37 MHz at ss_cold and 1.8 V
   * - one unit (equal to the source)
     - schematic ring of the device table's runs (L 10 um, no wiring), tt
     - no clock: the ring nodes rest between 0.3 and 1.0 V
   * - two units
     - osc bench on the extracted cell at L 5.5 um, every corner and supply
     - the period varies by a factor of two to five from cycle to cycle at 10 of the 15 points,
       and the bench fails them as unsteady
   * - two units
     - schematic ring (L 10 um) with 8.6 fF on each ring node, tt
     - about 4.6 MHz with the nodes swinging 0 to 1.55 V

With equal currents both switches conduct together while the input lies between the two
thresholds, and the node then moves only by the difference of the two currents. The clock
then follows that difference, which mismatch sets, and the ring without wiring stops. With the
stronger sink the switched source node dumps its charge at each edge and the period is not
steady. The present ring keeps its static current until a stage that avoids both is found.
