Recorded runs
=============

Every figure on this page comes from the commands shown, run on 2026-12-23 on an 8-core machine
of the project's kind. The times, capacitances, area and plate coupling study were taken in
the change that redrew the flying array in rows of one net (commit dc995d4), with the 14-unit
design of the plan, before the sizing tool wrote design/negpump.json. Section Sized core gives
the same figures for the sized design. The study figures of
the core were taken with the netlist that gives every MOS finger its source and drain areas, in
the changes that added each deck. Runs marked two cores were started under ``taskset -c 0,1``.

Sign-off and extraction times
-----------------------------

The whole ``signoff run`` holds negpump_core and negpump_osc, the osc bench at five corners and
at ten corner and supply points, the fit bench at tt (three runs of the extracted core at once),
and the fault ring_via_open. The benches take most of the time, the fit bench's slowest run about
three minutes. Each figure is the range of the runs shown, timed with ``/usr/bin/time -f "%e s"``
while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - command
     - 8 cores
     - two cores
   * - ``signoff run signoff/negpump.toml``, before the fit bench was added
     - 54.2 s (one run)
     - 189.5 s (one run)
   * - the whole .ci/run on a clean clone, with the fit bench
     - 4 min 1 s (one run)
     - 6 min 48 s (one run)
   * - ``signoff extract signoff/negpump.toml negpump_core``, before the oscillator was added
     - 2.6 to 3.3 s (three runs)
     - 2.3 to 2.5 s (two runs)

The phases bench (ten runs of the extracted negpump_osc, negpump_phases and negpump_core, 6 us
each) took 3 min 46 s on 8 cores and 18 min 48 s of processor time, with other simulations on
the machine. With its 0.5 ns time step (commit 9287dcf) one run takes about 6 min on one core,
and in the clean-clone .ci/run of that commit the spec group took 1143 s and the fault group,
with both faults, 1135 s on 8 cores. That whole .ci/run took 40 min 24 s on 8 cores. The
two-core time was not measured. It will exceed an hour, because the twenty runs of the phases
bench alone need about two hours of processor time. ``signoff run signoff/negpump.toml --only faults`` with ring_via_open and
no_delay_buffer took 10 min 52 s on 8 cores and 40 min 35 s of processor time, most of it the
ten runs of the phases bench on the faulty copy. The clean-clone figures of .ci/run are in the
table above.

The extracted core holds 58 cap_mim_m3_1 devices (28 flying units, 4 coupling capacitors and
26 shorted dummy pieces) and 24 MOS fingers. The core is extracted with resistance
(``parasitics = "rc"``), as the plan asks of every cell with MOS devices, which gives about
1,460 wire resistors and splits each net into pieces named NET__*. This takes about 3 s where
finding R3 of the plan's review expected 2 to 3 minutes for 256 MIM units, so the budget for CI
is rewritten once the load bench runs on the extracted top cell and its time is known.

``make overhead`` (60 runs of the extracted variants of negpump_phases and negpump_osc, with
their four extractions) took 17 minutes with seven runs at once on 8 cores, in the drive-power
change. One run of the supply bench took 3.1 to 3.4 minutes at 1.8 and 1.95 V and 4.5 to 4.8
minutes at 1.62 V with eight at once on 8 cores. Its 30 runs for the manual (:doc:`phases`,
section Supply current) took 16 minutes. For the first drive-power cut, ``make overhead`` took
18 minutes with eight runs at once. The 30 supply runs with five at once and the ten phases
runs with three at once shared the 8 cores and took 25 and 29 minutes. The clean-clone
.ci/run of commit 8ef0c86, with the supply bench, took 41 min 56 s on 8 cores and 197 minutes of
processor time: the spec group 1045 s and the fault group 1137 s. The two-core time was not
measured, and at 197 processor minutes it must exceed an hour.

For the second drive-power cut (run on 2026-12-24), ``make overhead`` took 26 minutes with seven
runs at once, while one core ran other work. The 30 supply runs with eight at once took about 23
minutes, and the four longer runs at ss_cold and ss_hot and 1.8 V about 9 minutes with two at
once. The phases bench is now 6.5 us a run, because at the sized clock of 3.25 MHz the last eight
periods of a 6 us run began at ss_cold while VNEG was still near -1.25 V after a start from
0 V (section Results of :doc:`phases`). The supply split study took about 20 minutes of one core
a run. With 7 us runs the clean-clone .ci/run of commit 5ff444a spent 1411 s in the
spec group and 1576 s in the fault group on 8 cores, about an hour in all with pytest (373 s)
and the build, so the runs were cut to 6.5 us.

Bottom-plate capacitance
------------------------

Wiring capacitance of the flying plates, from ``make wiring`` (``signoff extract
signoff/negpump.toml negpump_core`` and the capacitor lines copied to
tests/cases/negpump_core_wiring.spice) followed by ``python3 -m kulpumpsizer parasitics
build/extracted/negpump_core.spice --net TA --net TB --net NA --net NB`` and ``python3 -m
kulpumpsizer plates build/extracted/negpump_core.spice``. The pieces of a net are summed. Ground
is VSS, which is also the substrate of the extracted cell.

.. list-table::
   :header-rows: 1

   * - net
     - to ground (fF)
     - largest couplings (fF)
   * - TA
     - 234.9
     - NA 216.2, TB 19.8, GPA 0.1
   * - TB
     - 204.8
     - NB 214.1, TA 19.8, NA 0.1
   * - NA
     - 34.8
     - TA 216.2, VNEG 1.7, NB 1.6
   * - NB
     - 49.2
     - TB 214.1, NA 1.6, VNEG 1.6

The three couplings between plates that switch in antiphase are TA-TB 19.8 fF, TA-NB 0.03 fF
and TB-NA 0.06 fF, each within the 30 fF bound that tests/test_extracted.py holds. TA-TB is
the sidewall of the met3 plates where an A row meets a B row, 1.22 um apart over two edges of
216 um. Before the change the array had rows of mixed units (A B B A B B A and B A A B A A B),
and the same extraction gave TA-TB 178.0 fF and TA-NB and TB-NA 93.3 fF each, from met2
strips under the plates of the other net and met4 straps across its units.

The bottom plates carry 0.23 and 0.20 pF to ground, below the 0.28 pF of the mixed rows. TA has
two plates (rows 0 and 3) and TB one plate over both middle rows, so TA has more edge. A hand
estimate from Magic's coefficients gives 232 fF for TA: the two met3 plates (13,079 um2 at
12.37 aF/um2, 162 fF, and 985 um of edge at 40.99 aF/um, 40 fF), the met2 trunk, strips and pads
(692 um2 at 17.5 aF/um2 and 290 um of edge at 37.76 aF/um, 23 fF), and the met2 run from the
trunk down to the TA pin (7 fF).

NA to TA (216 fF) and NB to TB (214 fF) come from the 4 um met4 strap over each row's capm.
Magic books met4 over capm as coupling to the bottom plate, although the capm is the top plate
itself, so the extracted netlist holds about 0.9% more flying capacitance than the silicon. A
10 um strap gave 435 fF, which is why the strap was kept at 4 um.

Area
----

``signoff run`` reports negpump_core.area_um2 = 41348 (235.83 by 175.33 um). The flying array
alone is 235.83 by 131.78 um (31,078 um2), the figure that ``kulpumpsizer.area.flying_size``
gives for 4 rows of 7 units of 30 um at a 1.5 um gap (a test holds the two together for three
arrangements). Units of a row sit 0.9 um apart on their shared plate. The dummy strip sits
1.775 um from the row ends, because each plate reaches 0.435 um past its capm for its via2
column and must still keep 1.34 um from the dummy capm (capm.11). The strip of 43.55 um under
the array holds the switches, clamps and coupling capacitors in a quarter of its length, and is
where the plate drivers of negpump_phases are expected to go.

Sized core
----------

The design that ``python3 -m kulpumpsizer size`` writes from the oscillator's clocks (10 flying
units a capacitor in 4 rows of 5, MPA 12 um, MNA 4 um, coupling capacitors of 7.5 and 3.5 um)
gives negpump_core.area_um2 = 29381 in ``signoff run``, with DRC, LVS and extraction passing.
``make wiring`` and ``python3 -m kulpumpsizer plates build/extracted/negpump_core.spice`` give
TA-TB 14.2 fF, TA-NB 0.0 fF and TB-NA 0.1 fF, and 179.2 and 156.0 fF from TA and TB to ground.
Sizing again from the device table of this extraction gives the same design. An earlier sizing,
with the plan's input spread in place of the oscillator, chose 12 units (34,598 um2, TA-TB
17.0 fF), and the study of the prediction at ss_cold was run on that core.

Start-up study of the core
--------------------------

``make study-startup_full study-startup_reduced study-startup_extracted`` runs negpump_core
alone (benches/study/core_startup.sp) at ff, -40 C and 1.95 V, from VNEG, NA, NB and the gate
nodes at 0 V, with 40 pF and 10 uA on VNEG. The phases are ideal pulse sources at 3.5 MHz with
10 ns of dead time and 1 ns edges, because the drivers and the phase generator are not built
yet. The drive amplitude of TA, TB, SNA and SNB is the study's parameter. Every MOS finger of
the netlist carries the source and drain areas of the drawn layout, so the junction diodes
conduct and clamp. Each figure is the largest over 6 us, counted from time zero, with the .ic
matching every source at time zero. The extracted column simulates the netlist of ``signoff
extract signoff/negpump.toml negpump_core`` in place of cells/negpump_core.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - drive 1.95 V
     - drive 1.2 V
     - extracted, drive 1.95 V
   * - VNEG above NA (p-well junction of MNA)
     - 1.17 V
     - 0.75 V
     - 1.15 V
   * - VNEG above NB (p-well junction of MNB)
     - 1.45 V
     - 1.14 V
     - 1.45 V
   * - NA above VSS (drain junction of MPA)
     - 1.65 V
     - 1.18 V
     - 1.64 V
   * - NB above VSS (drain junction of MPB)
     - 1.20 V
     - 0.75 V
     - 1.18 V
   * - VNEG above GNA or GNB (clamp drains)
     - 0.15 V
     - 0.14 V
     - 0.14 V
   * - GPA or GPB above VSS (clamp drains)
     - 0.08 V
     - 0.05 V
     - 0.08 V
   * - gate to NA of MNA
     - 1.91 V
     - 1.44 V
     - 1.77 V
   * - VNEG at 6 us
     - -1.89 V
     - -1.14 V
     - -1.87 V

The worst forward bias falls on the first two edges, at 1 ns (TA rising and TB falling with
NA and NB at rest) and at 144 ns (the next pair of edges, with VNEG still near 0 V). The ideal
1 ns edge charges 25 pF through junctions of 1 to 3.4 um2, which is why the figures run past
the usual 0.7 V of a diode. Both forward-bias figures of the second review's case 2 hold:
lowering the drive to 1.2 V leaves every switch junction well past 0.3 V. The ngspice models
carry only the junction diodes, so the NPN that the p-well junction turns on is not in these
figures. The schematic and the extracted netlist agree within 0.02 V on every junction.

An earlier form of this study used a netlist with no source and drain areas, an .ic that left
the sources at 0 V, and a 5 ns blanking interval. Its figures (1.14 V at the p-well of MNA and
2.07 V from gate to NA) were differences between unclamped nodes and are replaced by the
table above.

Disable, supply ramp, soft start and short
------------------------------------------

Six more decks drive negpump_core alone from ideal sources, with 40 pF on VNEG unless stated.
Each run is a target ``make study-NAME`` with the settings of its ``STUDY_NAME`` line in the
Makefile, and ``make -j8 study`` runs all 60 in about 100 s of wall time. Junction figures are
the largest forward bias over the window named, positive when forward. MPA gate-drain is the
largest of ``abs(GPA - NA)``. Corners are those of the specification, ff_cold unless stated.

Disable (core_disable.sp, ff_hot, 190 kohm load). The pump starts near steady state at
-1.9 V and is disabled halfway through P3 (p3) or P4 (p4). Every switch turns off, and the
plates either hold their levels (held) or both go high (high). The window is the 30 us after
the disable, in which VNEG decays to -0.20 V (held) or -0.05 V (high).

.. list-table::
   :header-rows: 1

   * - run
     - VNEG above NA or NB
     - NA or NB above VSS
     - VNEG above GNA or GNB
     - GPA or GPB above VSS
   * - disable_held_p3, disable_held_p4
     - 0.50 V
     - 0.00 V
     - 0.33 V
     - 0.01 V
   * - disable_high_p3, disable_high_p4
     - 0.00 V
     - 0.04 V
     - 0.33 V
     - 0.01 V
   * - disable_current_ff_cold
     - 0.83 V
     - 0.71 V
     - 0.72 V
     - 0.02 V

In disable_current_ff_cold the load is a 10 uA current source instead of the resistor, as in
the start-up decks, with both plates high. Once the pump stops the load drives VNEG up to
+1.54 V at 30 us, and every junction on VNEG's side is forward-biased. After a disable at
ff_cold with the resistive load (reenable_ff_cold_fall, below) GNA and GNB reach 0.70 V below
VNEG, against 0.33 V at ff_hot.

Supply ramp (core_vdd_ramp.sp, ff_cold, 190 kohm load). VDD ramps from 0 to 1.95 V in 10 us
or 1 us with every node at 0 V. With EN low, SPA and SPB follow VDD, SNA and SNB stay low,
and the plates stay low (off_low) or follow VDD (off_high). With EN high (on), the pump runs
from the start with every drive amplitude equal to the present VDD.

.. list-table::
   :header-rows: 1

   * - run
     - VNEG above NA or NB
     - NA or NB above VSS
     - GPA or GPB above VSS
     - MPA gate-drain
   * - ramp_10u_off_low
     - 0.00 V
     - 0.00 V
     - 0.82 V
     - 0.82 V
   * - ramp_10u_off_high
     - 0.00 V
     - 0.91 V
     - 0.82 V
     - 0.09 V
   * - ramp_10u_on
     - 0.26 V
     - 0.75 V
     - 0.63 V
     - 1.95 V
   * - ramp_1u_off_low
     - 0.00 V
     - 0.00 V
     - 0.89 V
     - 0.89 V
   * - ramp_1u_off_high
     - 0.00 V
     - 0.98 V
     - 0.89 V
     - 0.09 V
   * - ramp_1u_on
     - 1.13 V
     - 1.27 V
     - 0.93 V
     - 2.39 V

The clamp drains of GNA and GNB stay within 0.18 V in every ramp, and MNA reaches 2.05 V from
gate to drain in ramp_1u_on. With EN low and the plates low, GPA and GPB rise 0.82 V above VSS
at ss_cold (ramp_ss_cold_10u_off_low) and 0.46 V at ff_hot (ramp_ff_hot_10u_off_low). SPA
and SPB rise with VDD while each pfet clamp's gate rises with its own drain, so neither clamp
conducts.

Soft start (core_soft_start.sp, 10 uA current load, 10 us). These runs start from TA low and
TB high, a state that the idle rules never leave, and the law they favour was replaced (see
Start-up from the idle state). From VNEG at 0 V, the amplitude
of TA, TB, SNA and SNB is VDD (full), min(VDD, ``abs(VNEG)`` + 0.25 V) (tracking), or a linear ramp
from 0.3 V to VDD over 2 us (ramp). The plates runs apply the tracking amplitude to TA and TB
only and drive SNA and SNB from 0 to VDD. The t90 column is the time at which VNEG reaches 90%
of its value at 10 us.

.. list-table::
   :header-rows: 1

   * - run
     - VNEG above NA or NB
     - NA or NB above VSS
     - MPA gate-drain
     - VNEG at 10 us
     - t90
   * - soft_ss_cold_full
     - 1.34 V
     - 1.47 V
     - 2.29 V
     - -1.56 V
     - 0.59 us
   * - soft_ss_cold_tracking
     - 0.48 V
     - 0.25 V
     - 1.72 V
     - +0.11 V
     - never
   * - soft_ss_cold_ramp
     - 0.49 V
     - 0.41 V
     - 1.85 V
     - -1.56 V
     - 2.02 us
   * - soft_ss_cold_plates
     - 0.26 V
     - 0.25 V
     - 1.72 V
     - -1.56 V
     - 2.59 us
   * - soft_ff_cold_full
     - 1.45 V
     - 1.65 V
     - 2.54 V
     - -1.89 V
     - 0.59 us
   * - soft_ff_cold_tracking
     - 0.45 V
     - 0.25 V
     - 1.99 V
     - +0.10 V
     - never
   * - soft_ff_cold_ramp
     - 0.49 V
     - 0.43 V
     - 2.14 V
     - -1.89 V
     - 2.02 us
   * - soft_ff_cold_plates
     - 0.25 V
     - 0.25 V
     - 2.00 V
     - -1.89 V
     - 3.16 us

With the tracking amplitude on the plates alone, swinging from VSS, every junction stays
within 0.26 V and the pump settles in 2.6 to 3.2 us, while MPA reaches 2.00 V from gate to drain on the first edge
at ff_cold. With the tracking drive on the nfet shifter inputs as well, the switches barely
turn on, and the 10 uA load holds VNEG above VSS,
so its current flows through the p-well junctions. A larger offset starts the pump but raises
the forward bias by about as much: soft_ff_cold_offset, with ``abs(VNEG)`` + 0.5 V, settles in
1.44 us with 0.50 V on the p-well and n-well junctions and 2.21 V from MPA's gate to NA.

Short (core_short.sp, ff, 10 ohm from VNEG to VSS, 190 kohm load, 6 us). The short is present
from time zero with the pump at rest (rest), or applied a quarter period into P3 with the pump
near -1.9 V (charged). The drive is full, or tracking as above (soft). First is the period that
follows the event, and later is the rest of the run. The plates runs apply the tracking
amplitude to TA and TB only, swinging from VSS, as in the soft start runs. The fall runs lower
the plates from VDD by min(VDD, max(0, 0.25 V - VNEG)) with the shifter inputs at full swing,
the law adopted below, and the lag runs pass that amplitude through a first-order lag.

.. list-table::
   :header-rows: 1

   * - run
     - VNEG above NA or NB, first / later
     - NA or NB above VSS, first / later
     - VNEG above GNA or GNB, first / later
     - MPA gate-drain, later
   * - short_ff_cold_rest
     - 1.50 / 1.50 V
     - 1.65 / 1.65 V
     - 0.16 / 0.16 V
     - 2.54 V
   * - short_ff_cold_charged
     - 1.50 / 1.50 V
     - 1.65 / 1.65 V
     - 0.97 / 0.16 V
     - 2.54 V
   * - short_ff_cold_charged_soft
     - 1.30 / 0.25 V
     - 0.00 / 0.00 V
     - 0.94 / 0.71 V
     - 1.77 V
   * - short_ff_cold_rest_soft
     - 0.25 / 0.25 V
     - 0.25 / 0.00 V
     - 0.01 / 0.01 V
     - 1.77 V
   * - short_ff_cold_charged_plates
     - 1.28 / 0.25 V
     - 0.25 / 0.25 V
     - 0.97 / 0.02 V
     - 1.99 V
   * - short_ff_cold_rest_plates
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.02 / 0.02 V
     - 1.99 V
   * - short_ff_hot_rest
     - 1.39 / 1.39 V
     - 1.56 / 1.56 V
     - 0.14 / 0.14 V
     - 2.36 V
   * - short_ff_hot_charged
     - 1.40 / 1.39 V
     - 1.56 / 1.56 V
     - 0.76 / 0.14 V
     - 2.36 V
   * - short_ff_hot_charged_soft
     - 1.20 / 0.25 V
     - 0.00 / 0.00 V
     - 0.75 / 0.35 V
     - 1.75 V
   * - short_ff_hot_rest_soft
     - 0.25 / 0.25 V
     - 0.25 / 0.01 V
     - 0.01 / 0.02 V
     - 1.75 V
   * - short_ff_hot_charged_plates
     - 1.19 / 0.25 V
     - 0.25 / 0.25 V
     - 0.76 / 0.03 V
     - 1.97 V
   * - short_ff_hot_rest_plates
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.03 / 0.03 V
     - 1.97 V
   * - short_ff_cold_charged_fall
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.97 / 0.02 V
     - 1.99 V
   * - short_ff_cold_rest_fall
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.02 / 0.02 V
     - 1.99 V
   * - short_ff_hot_charged_fall
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.76 / 0.03 V
     - 1.96 V
   * - short_ff_hot_rest_fall
     - 0.25 / 0.25 V
     - 0.25 / 0.25 V
     - 0.03 / 0.03 V
     - 1.96 V
   * - short_ff_cold_charged_lag60n
     - 1.28 / 0.25 V
     - 0.98 / 0.26 V
     - 0.97 / 0.02 V
     - 1.99 V
   * - short_ff_cold_charged_lag500n
     - 1.41 / 1.06 V
     - 1.33 / 1.10 V
     - 0.96 / 0.15 V
     - 2.47 V

At full drive MNA also reaches 2.06 to 2.07 V from gate to drain at ff_cold. With the tracking
drive on every input, GNA and GNB keep the charge they held before the short, and the 0.25 V
drive cannot turn their clamps on, so they stay below VNEG for microseconds. With full swing on
the shifter inputs the clamps refresh GNA and GNB every period, and from one period after the
short every junction stays within 0.25 V. In the first period of a charged short, NA or NB
holds a full swing of charge below the shorted VNEG. Only a plate law that raises the low plate
at once as VNEG rises takes that charge away: the fall law with an ideal tracker keeps the
plate junctions at 0.25 V from the first edge, while a lag of 60 ns already lets 1.28 V through
in the first period, and a lag of 500 ns fails in every period and overstresses MPA. GNA and
GNB sit 0.76 to 0.97 V below VNEG in the first period of every charged short.

Start-up from the idle state
----------------------------

core_idle_start.sp starts from the idle state of the rules (both plates at VDD, NA and NB at
VSS, every switch off, VNEG at 0 V) and enables half a period in: TA falls first, and the TB
side follows late in that half-period. The load is 10 uA and 40 pF unless stated, and t90 is
the time at which VNEG reaches 90% of its value at the end of the run (10 us unless stated).
The rise run swings the plates from VSS to ``abs(VNEG)`` + 0.25 V. Every other run uses the fall law,
plates between VDD and VDD - A with A = min(VDD, max(0, offset - VNEG)) and offset 0.25 V,
with the shifter inputs at full swing.

.. list-table::
   :header-rows: 1

   * - run
     - worst junction
     - MPA gate-drain
     - MNA gate-drain
     - VNEG at the end
     - t90
   * - idle_start_ff_cold_rise
     - 1.49 V (p-well of MNA)
     - 2.04 V
     - 2.17 V
     - -1.89 V
     - 1.87 us
   * - idle_start_ff_cold_abs, A = min(VDD, ``abs(VNEG)`` + 0.25 V)
     - 0.33 V (p-well of MNA)
     - 1.99 V
     - 1.96 V
     - -1.89 V
     - 2.16 us
   * - idle_start_tt
     - 0.25 V
     - 1.85 V
     - 1.81 V
     - -1.74 V
     - 2.01 us
   * - idle_start_ss_cold
     - 0.25 V
     - 1.71 V
     - 1.63 V
     - -1.56 V
     - 1.73 us
   * - idle_start_ss_hot
     - 0.25 V
     - 1.69 V
     - 1.63 V
     - -1.56 V
     - 1.74 us
   * - idle_start_ff_cold
     - 0.25 V
     - 1.99 V
     - 1.96 V
     - -1.89 V
     - 2.16 us
   * - idle_start_ff_hot
     - 0.25 V
     - 1.96 V
     - 1.96 V
     - -1.89 V
     - 2.16 us
   * - idle_start_ff_cold_offset04, offset 0.4 V
     - 0.40 V
     - 2.11 V
     - 1.96 V
     - -1.89 V
     - 1.30 us
   * - idle_start_ss_cold_offset01, offset 0.1 V, 30 us
     - 0.10 V
     - 1.62 V
     - 1.63 V
     - -1.56 V
     - 7.6 us
   * - idle_start_ss_cold_1nf, 1.04 nF, 80 us
     - 0.25 V
     - 1.71 V
     - 1.63 V
     - -1.56 V
     - 42.9 us
   * - idle_start_ss_cold_2mhz_20ua, 2 MHz, 20 uA, 20 us
     - 0.25 V
     - 1.71 V
     - 1.63 V
     - -1.42 V
     - 9.8 us

From idle, the rise law makes the first fall of TA a full VDD step whatever the amplitude, so
it forward-biases MNA's p-well junction by 1.49 V. The fall law keeps every junction at the
offset. With ``abs(VNEG)`` in place of -VNEG, the 10 uA load lifts VNEG above VSS during the half
period before the enable, the amplitude grows with it, and the first edge reaches 0.33 V.
MPA's gate-drain voltage is close to the on level of GPA plus the offset (1.77 V plus
0.25 V at ff_cold), so an offset above about 0.28 V overstresses MPA at the fast corners.

Re-enable
---------

core_reenable.sp runs the pump near steady state at ff_cold, disables it at a half-period
boundary into the idle state (both plates high, every switch off), waits for wait periods with
190 kohm on VNEG, and enables it again with TA falling first. Idle is the window from the
disable to the enable and run the 4 us after the enable. The full run drives at VDD from the
first edge after enable, and the rise and fall runs use the laws of the table above.

.. list-table::
   :header-rows: 1

   * - run
     - VNEG at enable
     - VNEG above GNA or GNB, idle
     - worst switch junction, run
     - MPA gate-drain, run
     - MNA gate-drain, run
   * - reenable_ff_cold_full
     - -0.50 V
     - 0.70 V
     - 1.32 V
     - 2.48 V
     - 2.17 V
   * - reenable_ff_cold_rise
     - -0.50 V
     - 0.70 V
     - 1.29 V
     - 1.99 V
     - 1.96 V
   * - reenable_ff_cold_fall
     - -0.50 V
     - 0.70 V
     - 0.25 V
     - 1.98 V
     - 1.96 V
   * - reenable_ff_cold_fall_charged, 2 periods
     - -1.72 V
     - 0.16 V
     - 0.19 V
     - 1.95 V
     - 2.06 V
   * - reenable_ff_hot_fall
     - -0.50 V
     - 0.33 V
     - 0.25 V
     - 1.96 V
     - 1.96 V

The stopped-clock case of the second review does not arise here, because every switch is off
in idle and the sequence after enable is fixed. MNA reaches 2.06 V from gate to drain in
reenable_ff_cold_fall_charged, 10 mV past the stress limit, when TA first rises after an idle
of two periods: GNA still sits 0.22 V below VNEG from the idle while NA overshoots 0.18 V above
VSS. The same run with a 0.2 V offset (reenable_ff_cold_fall_charged_offset02) gives the same
2.06 V, so the cause is the gate node and not the plate law. GNA and GNB carry their idle
charge into the first periods after the enable (0.71 V at ff_cold after 35 periods).

Plate coupling study
--------------------

benches/study/core_drivers.sp drives negpump_core through first-cut drivers built from
nfet_01v8 and pfet_01v8, with ideal P1 to P4 at their inputs (10 ns of dead time, 1 ns edges).
Each plate driver is three inverters of 1/2, 2/4 and 10/20 um (nfet/pfet) and each shifter
driver two inverters of 0.42/0.84 and 1/2 um, all 0.3 um long. The plate drivers, the shifter
drivers and the core's VDD pin have supplies of their own. VNEG carries 40 pF and the load. The
run starts near steady state, and every figure is the mean over the 12 periods after the first
10. The tt run is at 27 C, 1.8 V, 3.5 MHz and 10 uA, and the ff_hot run at 125 C, 1.95 V,
4.5 MHz and no load. The oscillator and the phase generator are not included.

``make study-drivers_tt study-drivers_ff_hot`` runs the deck on
build/extracted/negpump_core.spice (the after column) into build/study/drivers_tt_extracted and
drivers_ff_hot_extracted. DRIVERS_CORE names another netlist, and its runs are written to
folders named after it (drivers_tt_negpump_core for this one). The before column is the extraction of the mixed-row array of commit
138dfe1 with the same resistance extraction, and the schematic column is
cells/negpump_core.spice, which has no wiring capacitance::

    git worktree add ../before 138dfe1
    sed -i 's/^ports = .*/&\nparasitics = "rc"/' ../before/signoff/negpump.toml
    make -C ../before layouts && (cd ../before && signoff extract signoff/negpump.toml negpump_core)
    make study-drivers_tt study-drivers_ff_hot DRIVERS_CORE=../before/build/extracted/negpump_core.spice
    make study-drivers_tt study-drivers_ff_hot DRIVERS_CORE=cells/negpump_core.spice

A run takes about 19 s on one core with the capacitance-only netlist and about 60 s with the
resistance extraction. The capacitance-only extraction of the mixed rows gave the same before
figures within 0.01 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - before (mixed rows)
     - after (rows of one net)
   * - tt, mean VNEG
     - -1.747 V
     - -1.729 V
     - -1.743 V
   * - tt, plate drivers
     - 11.45 uA
     - 24.99 uA
     - 15.42 uA
   * - tt, shifter drivers
     - 0.89 uA
     - 1.15 uA
     - 1.15 uA
   * - tt, total
     - 12.33 uA
     - 26.14 uA
     - 16.56 uA
   * - tt, efficiency
     - 78.7%
     - 36.8%
     - 58.5%
   * - ff_hot, mean VNEG
     - -1.948 V
     - -1.929 V
     - -1.944 V
   * - ff_hot, plate drivers
     - 2.32 uA
     - 21.24 uA
     - 7.79 uA
   * - ff_hot, shifter drivers
     - 1.41 uA
     - 1.77 uA
     - 1.77 uA
   * - ff_hot, total
     - 3.73 uA
     - 23.00 uA
     - 9.56 uA

The core's VDD pin draws no current in any run, because neither netlist holds the deep n-well
junction. The plate drivers carry the load current as well.

The change saves 9.57 uA at tt and 13.44 uA at ff_hot. By hand, the three couplings fall from
0.365 pF to 0.020 pF and are switched as 4 C VDD f (8.69 uA at tt, 12.10 uA at ff_hot), and the
plates' capacitance to ground falls by 0.119 pF on TA and TB and 0.036 pF on NA and NB, each
switched as C VDD f (0.98 uA at tt, 1.37 uA at ff_hot). The sums, 9.67 and 13.47 uA, are within
1% of the runs. The estimate that led to the change, about 7 and 10 uA for the
couplings alone. That figure is 4 C VDD f over 0.27 pF, about 30% low against the 0.365 pF
extracted, and a run of the before netlist with the three coupling capacitors deleted (Cw21,
Cw26 and Cw28 of its capacitance-only extraction) drew 9.09 and 12.76 uA less than the before
run, against 9.18 and 12.81 uA by hand.

From the schematic to the before extraction, the plate drivers draw 13.54 uA more at tt and
18.92 uA more at ff_hot, and a hand sum of C VDD f for TA and TB to ground (0.56 pF) and NA and
NB to ground (0.12 pF) with 4 C VDD f for the couplings gives 13.46 and 18.78 uA.

Before the change the no-load current at ff_hot passed the 20 uA of the iq row before the
oscillator and the phase generator were counted. After it, 9.56 uA leaves about 10 uA for them
and for leakage. At tt the efficiency of the core with its drivers is 58.5%.

Phase generator and soft-start studies
--------------------------------------

Two transistor-level studies toward negpump_phases are kept with their decks and results in
the READMEs of benches/study/phases and benches/study/softstart. They are not cells yet and are
not signed off. The phase generator (231 MOS, on the core schematic with an ideal clock and VSR
tied to VSS) gives a least gap of 8.1 ns at tt, 17.1 ns at ss_cold and 3.7 ns at ff_hot over
periods 10 to 18, within 16% of a hand calculation of one delay step, and its logic draws 0.95 uA
at tt and 1.87 uA at ff_hot. The plate-rail tracker holds the offset at 0.22 to 0.27 V and settles
within 0.05 V 9 to 16 ns after a rise of VNEG at ff_hot and tt, but takes 75 ns at ss_cold
against the bound of about 56 ns, sinks too little current on VSR, and one of its devices sees
2.09 V at ff_hot.
