Recorded runs
=============

Every figure on this page comes from the commands shown, run on 2026-12-23 on an 8-core machine
of the project's kind, with design/negpump.json as committed. The times, capacitances and area
were taken in the change that added the first pump core layout. The study figures were taken
with the netlist that gives every MOS finger its source and drain areas, in the changes that
added each deck. Runs marked two cores were started under ``taskset -c 0,1``.

Sign-off and extraction times
-----------------------------

The whole ``signoff run`` holds only negpump_core so far, and no bench. DRC (the kit's KLayout
deck and Magic's full rules) takes most of the time. Each figure is the range of three runs,
timed with ``/usr/bin/time -f "%e s"``.

.. list-table::
   :header-rows: 1

   * - command
     - 8 cores
     - two cores
   * - ``signoff run signoff/negpump.toml``
     - 4.7 to 7.5 s
     - 4.1 to 5.0 s
   * - ``signoff extract signoff/negpump.toml negpump_core``
     - 1.1 to 1.2 s
     - 1.1 to 1.3 s

The extracted core holds 58 cap_mim_m3_1 devices (28 flying units, 4 coupling capacitors and
26 shorted dummy pieces) and 24 MOS fingers. Extraction is capacitance only (``parasitics =
"c"``), which is why it takes about a second where finding R3 of the plan's review expected 2
to 3 minutes for 256 MIM units. That figure was for resistance extraction, so the budget for CI
is rewritten once the load bench runs on the extracted top cell and its time is known.

Bottom-plate capacitance
------------------------

Wiring capacitance of the flying plates, from ``signoff extract signoff/negpump.toml
negpump_core`` followed by ``python3 -m kulpumpsizer parasitics
build/extracted/negpump_core.spice --net TA --net TB --net NA --net NB``. Ground is VSS, which
is also the substrate of the extracted cell.

.. list-table::
   :header-rows: 1

   * - net
     - to ground (fF)
     - largest couplings (fF)
   * - TA
     - 278.4
     - TB 178.0, NA 108.0, NB 93.3
   * - TB
     - 281.3
     - TA 178.0, NB 109.1, NA 93.3
   * - NA
     - 51.2
     - TA 108.0, TB 93.3
   * - NB
     - 68.9
     - TB 109.1, TA 93.3

The bottom plates carry 0.28 pF each to ground, inside the 0.2 to 0.35 pF of finding R4. A
hand estimate from Magic's coefficients gives 190 to 340 fF for TA. The lower figure counts
only the area of the 14 met3 plates (12,961 um2 at 12.37 aF/um2, 160 fF) and of the met2
strips and trunk (1,601 um2 at 17.5 aF/um2, 28 fF). The upper one adds the full fringe of
every plate edge (1,704 um at 40.99 aF/um, 70 fF) and of the met2 (2,130 um at 37.76 aF/um,
80 fF), of which neighbouring plates and strips shield a part.

Two couplings were not in the plan's budget:

- TA to TB, 0.18 pF. It comes from the met2 strip of each row running 0.7 um under the plates
  of the other net and from the sidewalls of neighbouring plates of the common-centroid
  array. TA and TB swing in antiphase, so it is switched as twice its value.
- TA to NB and TB to NA, 0.09 pF. Each met4 top-plate strap crosses the units of the other net.
  Magic ignores the capm between them and books the coupling to the bottom plate. The straps
  were narrowed from 4 um to 1 um for this reason, which took the figure down from 0.20 pF.

Together they add roughly 0.5 pF of switched capacitance to each plate, so the plan's 3.2 uA
for bottom plates at tt and 3.5 MHz is likely to be low. The efficiency and no-load budgets
are rewritten from the load bench on the extracted top cell.

Area
----

``signoff run`` reports negpump_core.area_um2 = 42355 (238.88 by 177.3 um). The flying array
alone is 238.88 by 133.755 um (31,951 um2), within 1% of ``kulpumpsizer.area.array_size``
for 4 by 7 units of 30 um at a 1.5 um gap (a test holds the two together). Rows sit 1.775 um apart instead
of 1.5 um, because each bottom plate reaches 0.435 um past its capm for its via2 row and must
still keep 1.34 um from the next row's capm (capm.11). The strip of about 10,000 um2 under the
array holds the switches, clamps and coupling capacitors in a quarter of its length, and is
where the plate drivers of negpump_phases are expected to go.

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

