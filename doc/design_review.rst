Design review
=============

Three readers with no part in the negpump plan (*kulpumpsizer architecture*) read it, each
looking for one kind of failure: failures in ordinary operation, in limits and mode changes,
and in budgets. Their findings are listed in *Design review of the negpump plan*, and the plan
was changed to the fixes below. Every finding keeps a test or run that shows both the failure
and its cure. Equation numbers refer to *A Charge Pump that Generates Negative High Voltage
with Variable Voltage Gain*.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - R1
     - MIM arrays exceed the area budget
     - serious
     - Units on different bottom plates need 1.48 um between capm edges. With 9 to 10 um units
       and a ring of full dummy units the macro takes 81,700 to 84,500 um2 against 80,000.
     - Units of 30 by 30 um with no capm side over 40 um, narrow dummy strips, and the output
       array on one VSS plate at capm.2a spacing. The budget is about 67,000 um2.
     - area model tests, the area model against the drawn flying array, and DRC of
       negpump_core in ``signoff run``
     - covered now
   * - R2
     - The slowest-corner frequency is not backed by a bias
     - serious
     - For 3 MHz at tt a long-channel resistor bias gives 0.94 to 1.74 MHz at ss and -40 C,
       where ripple fails.
     - The bias tracks the threshold voltage with a spread of at most 2 to 1, and the
       capacitors are sized at the predicted slowest frequency.
     - the osc bench on the extracted negpump_osc at every corner and at 1.62 and 1.95 V
       (rows osc_freq, osc_freq_supplies and osc_window of ``signoff run``): 2.35 MHz at
       ss_cold to 4.32 MHz at ff_hot at their own supplies, a spread of 1.84
       (:doc:`oscillator`); the load bench at ss_cold and ss_hot with the free-running
       oscillator
     - oscillator covered now; the load bench by a later part
   * - R3
     - CI runs past 60 minutes
     - serious
     - 500 to 560 MIM units to extract and 400 mismatch runs take about 63 minutes on 8 cores
       and about 120 on 2.
     - About 60 large MIM units, a .ic start near steady state, narrow fault builds, and the
       budget rewritten from a timed run.
     - one timed whole ``signoff run`` and the extraction time of negpump_core, in
       :doc:`runs`; the mismatch budget is timed with the load bench
     - partly covered now
   * - R4
     - The MIM bottom plate is missing from the model
     - serious
     - The kit's cap_mim_m3_1 is a bare capacitor, so ngspice gives alpha = 0 while extraction
       adds 0.2 to 0.35 pF a plate. Efficiency falls from 70% to 55 to 61%, and the
       efficiency of equation (6) misses ngspice by 16 to 46%.
     - alpha and the routing parasitics are taken from ``signoff extract`` of the generated
       arrays, and the budgets are rewritten.
     - bottom-plate capacitance from ``signoff extract`` of negpump_core, in :doc:`runs`;
       tests/test_devices.py holds the table's alpha (0.0089) to a hand estimate from Magic's
       metal3 and metal2 coefficients on the drawn array (0.0091) within 25%; the fit bench
     - covered now: the fit bench misses the drop by 2.5% and the efficiency by 2.4% at most (:doc:`model`)
   * - R5
     - The no-load figure includes the load current
     - serious
     - idd_ua read at 10 uA gives 22 to 27 uA at ff and 1.95 V, where the no-load current is
       12 to 17 uA.
     - The no-load row reads idd_ua at zero load, and the budget lists bottom plates,
       shifters, logic and leakage.
     - iq row at ff_cold and ff_hot, compared with a sum of 2 alpha C VDD f and the other
       terms
     - by a later part (load bench)
   * - R6
     - The drop equation mixes peak and mean
     - serious
     - I0/(2fC) from equation (1) is the settled peak, and the mean lies I0/(4f(C+Cout))
       lower. Prediction errors reach 14 to 51% against 15%.
     - Branch model with exponential settling and conductance f C (1-a)(1-b)/(1-ab). Peak
       and mean are reported apart and compared like with like.
     - tests/test_branch.py against the ideal-switch runs of benches/study/branch_ideal.sp at
       0.5, 3.5 and 20 MHz, failing with R_charge doubled or peak and mean swapped; the model
       solves the periodic steady state, because the closed-form mean missed the runs by 9 to
       12% of the drop (:doc:`model`); the fit bench
     - covered now: the fit bench misses the drop by 2.5% and the efficiency by 2.4% at most (:doc:`model`)
   * - R7
     - A corner-blind Verilog-A model cannot hold 30 mV at every corner
     - serious
     - At 1.62 V and 10 uA the drop is 117 mV at ss_cold and 83 mV at tt.
     - The model row is judged at tt with its reason, and the model's frequency against VDD
       is fitted to the extracted oscillator.
     - model bench at tt, with its ss_cold figures printed in the datasheet
     - by a later part (Verilog-A model bench)
   * - R8
     - Vout and efficiency are judged at the wrong supply
     - serious
     - With VDD tied to the corner, tt, ff and every mismatch sample would be judged at 1.8
       or 1.95 V.
     - Vout rows at 1.62 V at every corner and sample, efficiency at tt and 1.8 V only.
     - vout and vout_mc rows
     - by a later part (load bench)
   * - R9
     - Device overstress and forward-biased wells at start-up, overload and a short
     - serious
     - At ff and 1.95 V from VNEG at 0 V, MNA sees 2.2 to 2.7 V from gate to source, and
       MPA's drain junction injects about 0.35 mA into its n-well.
     - Soft start of the drive and N-gate shifter amplitude, a binding stress row at 2.05 V,
       a short bench with a stretch row, and forward bias reported.
     - stress row at every corner, short bench at ff_cold and ff_hot, and start-up with 1 nF
       extra on VNEG
     - by a later part (start-up bench)
   * - R10
     - The planted switch fault may not fail Vout
     - serious
     - At ss_cold with MPA at a tenth of its width VNEG peaks at -1.45 V, and only ripple
       fails (58 mV).
     - The fault is planted on MPA and predicted with the branch model, with a second entry
       on ripple. A Vout miss stays as a listed miss, and the switches are never made
       smaller to catch it.
     - faults check of ``signoff run`` on both entries
     - by a later part (faults)
   * - R11
     - Weak pfet gate drive through the shifter
     - minor
     - A 26 um pfet gate with a 0.1 pF coupling capacitor gets a coupling ratio near 0.5.
     - The coupling capacitor of the pfet switches is at least four times the gate node's
       load, and the device table measures on-resistance at the real gate swing.
     - the device table gives pfet_01v8 at ss_cold 1.10 Mohm um at 1.0 V and 8.39 kohm um at
       1.6 V; tests/test_sizing.py holds the pfet coupling ratio at 0.8 or more at every
       corner; the gap and Vout rows at ss_cold
     - sizing covered now; the rows by a later part (load bench)
   * - R12
     - Thin no-load margin at the fast corner
     - minor
     - Scaled to 1.95 V and 6 MHz with bottom plates, the no-load current is 16.6 to 20.1 uA
       against 20 uA.
     - The fastest corner is capped at 4.5 MHz by the bias spread, large devices use L of
       0.3 um or more, and every term is budgeted (about 13 uA).
     - iq row at both ff corners
     - by a later part (load bench)

Second round of the plan's review
---------------------------------

After the core was drawn, one more reader with no part in the plan read the specification, the
plan, the rules for the parts still to come in :doc:`negpump_core` and the next work items, and
eleven short ngspice runs of the drawn core were made. A review of the extracted core, driven by
ideal phases through plate and shifter inverters, added R13. These rows are the second round of
*Design review of the negpump plan* and keep its ids. The plan (*kulpumpsizer architecture*,
sections Changes after the core was drawn and Sizing tool) was changed to the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - R13
     - The flying array couples the A and B plates
     - serious
     - Extraction gives 178 fF from TA to TB and 93 fF each from TA to NB and from TB to NA,
       all swinging 2 VDD in antiphase. Driven by ideal phases through plate and shifter
       inverters, the extracted core draws 25.4 uA at tt, 1.8 V, 3.5 MHz and 10 uA (38%
       efficiency without oscillator and phases) against 12.1 uA for the schematic, and
       28.5 uA at ff, 125 C, 1.95 V, 4.5 MHz and no load against the 20 uA limit. Without the
       three couplings it draws 16.6 uA (58%) and 16.1 uA.
     - The flying array is drawn as rows of one net each in the order A B B A. The bottom
       plate of a row is one met3 plate under its own units, and its met4 top-plate strap runs
       over those units only. The NA and TA trunks are on the left, NB and TB on the right.
       Each coupling must stay at or below 30 fF.
     - tests/test_extracted.py holds TA-TB, TA-NB and TB-NA to 30 fF each and TA and TB to
       0.28 pF to ground, from the committed excerpt of the core's extraction, with cases just
       past each bound and the mixed-row excerpt failing; tests/test_layout_mim.py checks that
       no unit lies under metal of the other net. The plate coupling study of :doc:`runs`
       (``make study-drivers_tt study-drivers_ff_hot``) runs first-cut kit-device drivers on
       the extracted core before and after the change.
     - covered now: TA-TB 19.8 fF, TA-NB and TB-NA under 0.1 fF; 16.6 uA and 58.5% at tt,
       9.6 uA at ff_hot and no load, against 26.1 uA and 23.0 uA before
   * - S1
     - Soft start caps the deliverable current
     - serious
     - While A = 0.25 V - VNEG is below VDD, the pump delivers at most 2 f CA times the
       offset, which is 5.8 uA at 0.45 MHz (f_opt/2 at tt with the plan's switching cost) and
       18 uA at ss_cold, 2 MHz, 22.5 pF and 0.20 V. A larger load pulls VNEG toward VSS
       (+0.34 V at 0.46 MHz with the plate law as a behavioural source), so a fit bench
       through negpump_phases fails at f_opt/2 and the 20 uA stretch row fails at ss_cold.
     - The fit bench drives negpump_core from bench phases at full plate swing.
       ``kulpumpsizer predict`` reports a load above 2 f CA times the offset as no start, the
       sizer keeps that limit above the largest load it sizes for, and the datasheet states it
       as the load at which the pump drops out.
     - tests/test_sizing.py: ``predict`` with a load 0.1% past the drop-out load reports no
       start, and the sizer fails a candidate whose drop-out load is 1e-6 short of 1.25 times
       the load; the fit bench at full plate swing, and the vout_20ua row
     - sizing and fit bench covered now; the vout_20ua row by a later part (load bench)
   * - S2
     - Idle N-gates float and forward-bias the clamp drains
     - serious
     - In idle SNA and SNB are low, and GNA and GNB sit at VNEG with both clamps off. They
       follow the decay of VNEG only through the gate capacitance of MNA and MNB. At tt with
       40 pF and 174 kOhm on VNEG from -1.74 V, VNEG - GNA reaches 0.70 V at -40 C, 0.55 V at
       27 C and 0.33 V at 125 C, against the 0.3 V forward-bias row.
     - While idle, the low level of the SNA and SNB drivers is taken from the soft-start rail
       (VDD - A), so the N-gates rise with VNEG (0.21 V at worst in a run). Another
       cure is accepted if the disable bench shows it.
     - disable bench at every corner with the 0.3 V forward-bias row
     - by a later part (phase generator and disable bench), ``kulpumpsizer:case:gate_nodes``
   * - S3
     - The gap cannot be probed on a fault copy
     - serious
     - Under a layout fault only nets labelled in the top cell can be probed, and the gap needs
       TA, TB, NA, NB, GPA, GPB, GNA and GNB. The delay-buffer and switch faults rebuild the
       layout, so their runs are void and four fault entries crash instead of catching the
       fault.
     - These eight nets are labelled on metal in the top cell and in negpump_core as net names
       that are not ports, and the gap measurement reads them by those names. The faults
       check is run before the top cell is closed. negpump_core labels only its ports so far.
     - faults check of ``signoff run`` on no_delay_buffer and switch_tenth
     - by a later part (top cell)
   * - S4
     - The clock window is set at one supply a corner
     - serious
     - A supply-independent starving current makes f proportional to 1/VDD, but ripple, gap
       and iq are judged at 1.62 and 1.95 V at every corner. ss_cold at 1.95 V runs at
       1.66 MHz, below the 2 MHz floor, where the ripple formula gives 52 mV. ff at 1.62 V
       runs at 5.4 MHz, above the 4.5 MHz ceiling.
     - The frequency is predicted and every row is checked at each of the 10 corner and
       supply points that a locked row uses, and the window is stated over those points.
     - tests/test_sizing.py checks the ten points, the plan's spread falling as 1/VDD, the
       oscillator's clocks rising with VDD, and that the plan's 14 units and 40 pF fail only at
       the slow corners at 1.95 V (ripple 53.3 and 50.4 mV); the osc bench at both supplies
       (row osc_freq_supplies), where the slow corners run at 3.44 and 3.48 MHz at 1.95 V
     - covered now
   * - M1
     - The soft-start time constant is too slow at the fastest clock
     - minor
     - After a short at 1.95 V, A must fall by 1.70 V. At 4.5 MHz an 80 ns time constant
       leaves 0.106 V after one period against 0.05 V, and the first counted edge
       forward-biases MNA's drain by 0.36 V.
     - The time constant is at most the fastest period divided by ln((VDD - 0.25)/0.05),
       about 56 ns, and the 0.3 V forward-bias row is judged on the short bench too.
     - short bench with the 0.3 V row from one period after the short
     - by a later part (phase generator and short bench)
   * - M2
     - The no-load hand sum agrees only because two terms cancel
     - minor
     - At ff, 125 C, 1.95 V and 4.5 MHz the plates drew 11.4 uA with the TA-TB coupling
       (5.1 uA without) against 4.4 uA budgeted, because the coupling draws 4 C VDD f. The
       shifters drew 1.0 uA against 5.3 uA budgeted, because each coupling capacitor is in
       series with its gate.
     - The efficiency model adds 4 C_TT VDD f for the plate couplings from extraction
       (2 C_TT VDD f if TB rises only after TA has fallen) and charges each shifter as
       C_c C_g / (C_c + C_g) VDD f. The no-load check compares every term, not only the sum.
     - tests/test_model.py holds the coupling term to 4 C VDD f and the shifter term to the
       series capacitance; the iq row of R5 at ff_hot, compared term by term
     - model covered now; the comparison by a later part (load bench)

Third round of the plan's review
--------------------------------

After the oscillator and the phase generator were drawn, their supply current was measured on
the extracted cells at 27.7 uA at tt and 10 uA (an efficiency of 34.3%) and 27.3 uA at ff_hot,
1.95 V and no load. The plan (*kulpumpsizer architecture*) gained the section Changes after the
phase generator was drawn, which holds the fixes below. One more reader with no part in the plan
read the specification, the plan and the manual pages of the built cells (:doc:`oscillator` and
:doc:`phases`), and ran five short ngspice runs of the schematic core from ideal four-phase
sources (3.5 MHz, 8 ns steps, 33 pF and 10 uA on VNEG). These rows are the third round of
*Design review of the negpump plan* and keep its ids. The source lists three more findings
under Minor without ids, and they are given T6 to T8 here. It names no test for those three,
so their rows name the check that the fix calls for. The status column names the open issue
that will bring each row.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - T1
     - A switched p-well with cross-coupled N-gate clamps holds the N switches off
     - serious
     - With each clamp referenced to the well of its own switch, the well of MNA follows NA to
       -1.67 V in the A half while the other well stays near VNEG. MCNA then pins GNA to the
       well and MNA has 0 V of gate drive. VNEG reached -0.105 V after 1 us and -0.47 V after
       3 us at tt, against -1.61 V and -1.726 V for the present core, and the drain-to-well
       junction lagged by up to 0.79 V (with a 0.1 pF well and 0.5 um selectors assumed).
     - A switched-well scheme references both N-gate clamps to one low node that follows the
       lowest of NA, NB and VNEG, and sizes the well selectors against the capacitance of the
       well. Otherwise the scheme is dropped.
     - start-up bench from VNEG at 0 V at every corner and re-enable from -1.5 V on the
       candidate core, with t90 reported
     - not covered yet, by Start-up protection
   * - T2
     - An N-side scheme alone leaves the P side forward-biased and overstressed
     - serious
     - On each rising plate edge NA is pushed above VSS by the charge it has just shared with
       VNEG. In the second period NA reached +0.70 V at tt and +0.73 V with ff models at
       1.95 V, with 2.10 and 2.22 V from gate to drain of MPA and GNA - NA at 1.95 and
       2.06 V. This lasts until VNEG passes about -1.5 V, and it recurs on every period of a
       short.
     - The plate soft start is kept, or an equal P-side measure (the n-well of MPA and MPB
       following the higher of NA and VSS) is added to whichever N-side scheme is chosen. The
       choice is made on the short bench as well as at start-up.
     - start-up, short and re-enable benches at ff_cold and ff_hot at 1.95 V for each scheme,
       with forward_max_v covering the MPA and MPB drains and stress_max_v covering the gate
       to drain of MPA
     - not covered yet, by Start-up protection
   * - T3
     - Compact logic halves the delay step and the gap with it
     - serious
     - The hand formula of :doc:`phases`, which reproduces its 7.8, 14.3 and 5.3 ns steps,
       gives 2.5 to 2.7 ns at ff_hot and about 3.8 ns at tt with the wiring at twice the
       devices (C_slow 8.7 fF and C_square 6.0 fF against 14.8 and 22 fF). The least gap,
       which is one step minus about 0.9 ns of plate-driver delay, falls to 1.2 to 1.4 ns at
       ff_hot and 0.9 to 1.1 ns at ff_cold, and a non-overlapping final stage adds one more
       gate delay.
     - The delay step is re-sized in the same change (by the length of the bias stack or an
       explicit load on the slow nodes), with a hand figure of at least 2 ns least gap at
       ff_cold on the compact capacitances. The plate-edge rule uses the new step.
     - phases bench on the extracted compact cell at ff_cold and ff_hot at 1.62 and 1.95 V
       with the 0.5 ns step, and a test that holds the hand step to the code
     - not covered yet, by Compact phase generator
   * - T4
     - A measured overhead cannot follow the sizer's own choices
     - serious
     - The clock of the oscillator at a corner is fixed by its drawn resistor, so a second
       frequency needs a second drawn cell, and a candidate with another driver width or
       resistor length has no measured figure. The sizer would either budget it or loop
       through size, draw, extract and measure, a loop that already hunted between two
       resistor values. The 10% check against the phases bench needs 20 runs of about
       6 minutes.
     - The overhead is characterised per unit, as charge per period per um of final-stage
       width from cells drawn at two widths, the oscillator at two resistor lengths and the
       fixed logic apart. The widths are frozen before the final measurement, and ``predict``
       is held to idd_ua of the load bench at one point in CI and at the others outside CI.
     - a unit test in which the sizer fails when the device table lacks the chosen width, and
       ``predict`` against idd_ua of the extracted top cell at tt, 1.8 V and 10 uA and at
       ff_hot, 1.95 V and no load
     - covered now by Drive power measured for the extracted oscillator, phase generator and
       core: the sizer's refusal of a plate width outside the table (test_sizing) and of
       missing or garbled overhead rows (test_overhead), and the rows predict_idd_load and
       predict_idd_idle on the supply bench; against the top cell's load bench by Top cell
   * - T5
     - The CI budget and the load window are too short
     - serious
     - The 470 load runs at 12 s take 94 minutes of one core, and the top cell's own checks
       and about 30 transient runs add about 60 more, about 80 minutes on 2 cores. The
       present speed is about 60 s a simulated microsecond at the 0.5 ns step, so two ss_cold
       periods take about 51 s, and 4,000 resistors bring it to about 13 s at best. At ss_cold
       an error in VNEG shrinks to 0.41 of itself each period (CA 15.9 pF against Cout
       28.6 pF). Over a two-period window 83% of the starting error then shows as ripple, and
       a starting error of 8 to 17 mV fails the 50 mV row.
     - Every bench is counted in the budget. The load bench measures five periods after the
       .ic and fails a run whose VNEG drifts by more than 5% of the drop in its window, as the
       fit bench does. vout_mc and gap_mc share their runs at 1.62 V, and the 2-core figure is
       recorded plainly where it exceeds 60 minutes.
     - one timed extracted load run at ss_cold and one whole ``signoff run`` on 2 cores once
       the top cell exists, and the load bench run once with its .ic 15 mV off, which the
       settling check must fail
     - not covered yet, by Top cell
   * - T6
     - The edge figure is only a lower bound on the width of the final plate stage
     - minor
     - Sizing the final plate stage no larger than its edge needs gives devices of about 0.5
       and 1.6 um in series with every transfer of the charge of CA. A run at ss, 125 C and
       1.62 V moved vout_max from -1.513 to -1.453 V.
     - The branch model counts the resistance of the plate driver, and the edge figure is
       taken only as a lower bound on its width.
     - a branch model test with the plate driver's resistance counted, and the vout row at
       ss_hot and 1.62 V
     - model covered now (test_plate_stage_is_in_series_with_every_transfer); the width chosen
       above the edge bound and the vout row on it by Drive power cut
   * - T7
     - The phase generator and the oscillator are missing from the area model
     - minor
     - Both cells use met3 and cannot sit under the output capacitor. Placed as a strip
       405 um long, they would push the macro past 80,000 um2.
     - The area model counts the 13,522 um2 of the phase generator and the oscillator.
     - area model tests with both cells counted, and the area row of the drawn top cell
     - not covered yet, by Compact phase generator and Top cell
   * - T8
     - The no-load target of the macro is too low
     - minor
     - At ff_hot, 1.95 V and no load the oscillator, the final plate stage and the bottom
       plates alone take about 9.7 uA.
     - The no-load target for the macro is 14 uA, not 12 uA.
     - iq row at ff_hot and 1.95 V, held to the 14 uA target
     - not covered yet, by Drive power cut

Review of the drive-power measurement
-------------------------------------

The drive-power change splits the supply of negpump_phases with the VDDP port, measures the
oscillator and the phase generator per unit on extracted variants, and lets the sizer and
``predict`` use those figures. A helper that did not write it searched for concrete cases in which the method or the
code gives a wrong answer. The diff and the new files were read, with the committed overhead
table, the logs of the overhead runs behind it, the post logs of the change's own supply runs
in the build folder (30 points, of which 28 gave figures) and the waveforms of four of them.
test_overhead and test_supply were run (44 passed). The figures below come from short Python
calculations on the committed design and tables and from two ngspice runs of one core each,
which are not kept in the repository. The first is the supply testbench at ss_cold, 1.8 V and
10 uA, run for 4 us instead of 2.6 us. The second is the overhead deck of the 20 um variant at
ss_cold and 1.62 V, clocked at 2.35 MHz instead of 4 MHz.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - D1
     - The plate stage's nfet width costs nothing in the prediction
     - serious
     - ``Evaluator.overhead`` charges the last plate stage by its pfet width alone and assumes
       nfets half as wide, but ``Candidate.plate_n_um`` and plate_driver.n_um of the design
       file take any width. At tt, 1.8 V and 10 uA, raising plate_n_um from 10 to 20 um with
       the pfet at 20 um lowers the transfer resistance from 679 to 612 Ohm and leaves the
       supply current at 27.575 uA. The added gates of the hold nfets and the added drains of
       the hold and rail nfets switch about 0.12 pC a period (2.18 fF/um of gate and
       0.54 fF/um of junction at tt), which is 0.41 uA at 3.5 MHz.
     - A candidate or design whose plate nfet width is not half its pfet width is refused
       until a variant with another ratio is measured. This must be in place before the
       sizer varies the stage.
     - a unit test in which a candidate with plate_n_um equal to plate_p_um fails as outside
       the device table
     - covered now (test_plate_nfet_off_the_measured_ratio_is_refused): the sizer refuses
       a plate nfet that is not 0.5 of the pfet width, the ratio of the measured variants
   * - D2
     - A stale overhead table is not detected
     - serious
     - The ``overhead`` target depends only on the setup, and the table's header names its
       sources without a digest. A change to ``phases.circuit`` or ``oscillator.circuit``
       (a delay step's load, a logic width, the compact layout) leaves the table as it is.
       ``characterise`` copies the same rows into the committed and the rebuilt device
       table, so signoff's rebuilt check still passes. Only the two predict rows can see the
       change, and only when it moves the total by 10%, which is 2.8 uA at tt and 10 uA,
       twice the 1.3 uA of the whole last plate stage.
     - The table's header carries a digest of the four variants' netlists, and
       ``characterise.overhead_rows`` refuses a table whose digest differs from the present
       code and names ``make overhead``.
     - a unit test that changes one device of ``phases.circuit`` and expects the committed
       table to be refused
     - covered now (test_digest_follows_a_changed_plate_stage,
       test_table_of_other_circuits_fails, test_committed_table_matches_the_present_circuits):
       the table carries a digest of the variants' schematic netlists and characterise
       refuses another; a change of the layout alone is still not seen
   * - D3
     - The plate stage's charge is not linear in its width
     - minor
     - From 10 to 20 um the VDDP current of the overhead runs at 4 MHz rises by 0.253, 0.243
       and 0.206 uA at tt and 1.62, 1.8 and 1.95 V, so it falls while VDD rises. At ff_hot it
       rises by 0.257, 0.526 and 0.771 uA. The VDD share of the same step grows smoothly
       (0.426 to 0.528 uA at tt). The VDDP share is mostly current through the pull-up and
       the low side while both conduct, and it depends on how fast the fixed 2 / 4 um stages
       drive a 10 or a 20 um gate. It is not a capacitance. Predicted from 1.62 and 1.95 V,
       the figure at 1.8 V is 17.7% high at ff_cold. The committed design sits at 20 um,
       where the prediction equals the wide variant's run, so it is not affected. A width
       in between gets the chord of a curve that two widths cannot show.
     - A third width (15 um) is measured at ff_cold and ff_hot at 1.95 V and the chord is
       held to it, or the sizer chooses only widths that were drawn and measured.
     - overhead runs of a 15 um variant at ff_cold and ff_hot and 1.95 V, within 5% of the
       chord's plate-stage charge
     - not covered yet; the sizer chooses only between the two measured widths (10 and
       20 um), and the item stands in the open list (kulpumpsizer:case:plate_linearity)
   * - D4
     - The prediction's error carries the oscillator's clock error
     - minor
     - ``supply_post`` compares the bench with ``predict`` at the predicted clock. Over the 28
       points the printed idd_error_pct reaches 4.00%, and at each bench's measured clock the
       same prediction is within 1.19%. At ss_hot, 1.95 V and no load the clock is 3.478 MHz
       against 3.621 MHz predicted, and 4.00% becomes 0.65%. At ff_hot, 1.95 V and no load,
       the CI point of predict_idd_idle, 2.72% becomes 0.89%. A 10% limit on the mixed figure
       lets an overhead error of several percent pass whenever the clock's error has the
       opposite sign.
     - A second figure is printed at the bench's clock (``Evaluator.figures`` with the freq
       from ``measure.supply``). predict_idd_load and predict_idd_idle are held to it with a
       3% limit, and the clock is left to the oscillator's rows.
     - a test_supply case with a synthetic run whose clock differs from the predicted one,
       and the two predict rows on the new figure
     - covered now (test_prediction_at_the_bench_clock): the bench prints
       idd_error_at_clock_pct, and the rows overhead_idd_load and overhead_idd_idle hold it
       within 3% at the two CI points beside the 10% rows on idd_error_pct
   * - D5
     - The running start is too short at the slow corners at 1.8 V
     - minor
     - A run lasts 2.6 us above 1.7 V whatever the clock, and VNEG starts 9 kOhm times the
       load above -VDD. At ss_cold and 1.8 V the clock is 2.96 MHz, so the five-period
       window starts in the second period (0.59 us). VNEG starts at -1.710 V and settles at
       -1.6875 V on the rising edge, and its error halves every period. Both of the change's
       runs at this point fail, with 12.1 mV of drift against 5.2 mV allowed at 10 uA and
       1.4 mV against the 1 mV floor at no load. The same deck run for 4 us drifts 0.39 mV
       and gives 24.31 uA and 38.71%. The 2.6 us window would have given about 23.9 uA,
       1.8% low.
     - The run length is set in clock periods rather than by the supply (4 us at every
       supply costs about half as much run time again at 1.8 and 1.95 V). VNEG starts at
       predict's mean output for the point, passed in as a parameter.
     - supply testbench at ss_cold and ss_hot and 1.8 V, with and without load
     - not covered yet; ss_cold at 1.8 V was run for 4 us for the manual, and the item stands
       in the open list (kulpumpsizer:case:supply_length)
   * - D6
     - The settling check is judged in volts rather than in current
     - minor
     - At ss_cold, 1.8 V and no load, 1.4 mV of drift over the 1.69 us window on 40 pF
       stands for 33 nA, 0.23% of the 14.3 uA supply current, yet the 1 mV floor fails the
       run. At ss_cold, 1.62 V and 10 uA the run passes with 4.91 mV against 6.7 mV
       allowed, while the supply current of each period still rises from 19.71 to
       20.01 uA across the window. The 19.91 uA it reports is about 0.7% below the
       settled value, and its 46.04% efficiency is high by about as much.
     - The drift is converted to the current it stands for (40 pF times the drift over the
       window) and held to 0.5% of the supply current. The change of the supply current
       between the first and the last period of the window is checked as well.
     - test_supply cases of a supply current that still settles under a flat VNEG, and of a
       drift just inside and just past the new bound
     - not covered yet; the item stands in the open list (kulpumpsizer:case:supply_settle)

These cases did not break the change. The charge a period does not depend on the clock. The
20 um variant at ss_cold and 1.62 V took 2.7711 pC a period at 4 MHz and 2.7725 pC at
2.35 MHz, 0.05% apart, and the supply runs between 2.35 and 4.32 MHz agree with the
prediction at their own clock within 1.19%. Predicted from the other two supplies, the figure
at 1.8 V is within 0.8% for the logic's charge, 4.5% for the oscillator's current and 5.2% for
the static current, and the sizer interpolates only with ``--vdd-min`` or ``--vdd-max``. No
term is counted twice. The shifter loads of the overhead runs are taken out of the logic's
charge and the model's series term adds the real ones, and the 5.7 fF of wiring from the four
shifter nets to VSS in the extracted core, left out of both, is worth about 0.04 uA. The
oscillator's current from the table is within 1.4% of the bench's at every point. Clocks
below 2.5 and above 4.75 MHz need a resistor outside 4 to 8 um and are refused, but the clock
window admits only 3.25 and 3.5 MHz, so no candidate is lost. Not run: mismatch, a third
plate width, and the leakage of the core at temperatures between the corners.

Review of the first drive-power cut
-----------------------------------

The first drive-power cut clocks the four registers of negpump_phases from the cell's one pair
of clock inverters, orders the layout's device groups by ``phases.placement``, and lets the
sizer choose the last plate stage at 10 or 20 um. A helper that did not write it searched for concrete cases in which
the registers, the phase timing, the placement or the sizer's choice fail. The diff was read
with the row generator, the sizer and the overhead runs. The extracted netlists of the cell
before the change (the copy used by the supply runs) and after it (the overhead variants at 10
and 20 um) were compared net by net, with each net's wiring summed over every extracted
capacitor on it. test_phases passed (24 tests). test_sizing failed once in
test_size_gives_the_committed_design, where the sizer chose 5 / 10 um against the 10 / 20 um of
the design file, and passed (32 tests) after the design file in the work tree was rewritten to
5 / 10 um while the review ran. Short Python calculations drew the cell in memory for five group
orders, ran the placement from 20 shuffled orders and timed the sizer with one and with both
plate widths. Three ngspice runs of one core each, which are not kept in the repository, used
the schematic netlist with each net's extracted wiring added as one capacitor to VSS. Every run
held five copies of the cell: before the change, after it at 20 um and at 10 um, and after it
at 20 um with the wiring of CLOCK_B and CLOCK_I doubled and tripled. The decks follow the
overhead runs (ideal 4 MHz clock with 0.2 ns edges, HOLD high, VSR at VSS, 0.5 pF on each plate,
0.1 pF on each shifter input, the same initial conditions) with a 0.1 ns step. The run at tt and
1.8 V kept EN high. The runs at ff_cold and 1.95 V and at ss_cold and 1.62 V took EN low 30 ns
after the fourth rising clock edge, so the disable was run as well. A switch is taken as on or
off where its shifter input crosses VDD / 2, so the gaps below compare the copies with each
other and not with the bench's figures on the core.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - E1
     - The placement shortens the A side's delay steps and with them the gaps
     - serious
     - The new layout takes the wiring of LATE_A from 32.2 to 17.7 fF, LATER_A from 18.3 to
       12.0 fF and HALF_A from 31.5 to 15.2 fF, while LATE_B and LATER_B go from 27.2 and
       25.1 fF to 21.6 and 18.8 fF. At ff_cold and 1.95 V the first A step on a falling
       request shortened from 5.44 to 3.96 ns. The least gap at the generator's outputs fell
       from 5.60 to 4.01 ns (4.05 ns at 10 um), and the least one is now switch off to plate
       10% at the start of the B half. At tt it fell from 8.48 to 6.43 ns and at ss_cold from
       16.01 to 14.27 ns. If the bench on the core moves as the outputs do, its least gap at
       ff_cold goes from 3.45 ns to about 2.7 ns against the 2 ns that the buffer is sized
       for. The gap table, the capacitances of the hand calculation and the cell size in
       *Phase generator* still describe the earlier layout.
     - The phases bench is run on the extracted cell at 10 um at the five corners, and the
       manual's tables and hand calculation are taken from it. Should the least gap fall
       under 2 ns, the delay step's gate load is raised, so that a step depends less on the
       placement's wiring.
     - phases_gap row on the cell as it will be built, at all five corners
     - covered now: the phases bench on the extracted cell with the 10 um stage at every
       corner from both starting levels gave 2.88 ns at ff_cold at least (:doc:`phases`,
       section Results), and the manual's tables were taken again
   * - E2
     - The register loads widen the clock skew, and the B half's gaps pay for it
     - minor
     - HALFAN takes CLOCK_I while HALFBN and PREN take CLOCK_B, so the skew of CLKI sets when
       the A and B requests move. The change puts 16 register gates and about 20 fF more
       wiring on each of these nets (18 and 22 gates against 8 and 8), and each is still
       driven by one minimum inverter. CLOCK_I now rises in 2.33 ns from 10 to 90% at
       ff_cold, 2.93 ns at tt and 4.44 ns at ss_cold (1.71, 2.17 and 3.27 ns before). The
       skew at the falling clock edge grew from 0.61 to 0.83 ns at ff_cold and from 1.66 to
       2.25 ns at ss_cold. At the start of the B half the switches turn off from CLOCK_I and
       TB starts from CLOCK_B, so both gaps of that edge lose the skew. With the clock wiring
       doubled and tripled, the skew at ss_cold rose to 4.26 and 6.26 ns and the plate 90% to
       switch on gap fell from 16.97 to 14.97 and 12.91 ns. At ff_cold the switch off to plate
       10% gap fell from 4.01 to 3.92 and 2.95 ns.
     - The registers get their own pair of clock inverters from CLK, four devices in place of
       the sixteen removed, so that CLKB and CLKI drive only HALFAN, HALFBN, PREN and each
       other. Until then every gate added to CLOCK_B or CLOCK_I is counted against the gap.
     - phases_gap row at ss_cold and ff_cold, with the bench also printing the skew from
       CLOCK_B to CLOCK_I
     - not covered yet; the least gap on the extracted cell is 2.88 ns or more at every
       corner with the shared clocks, so the extra pair was not added
   * - E3
     - The placement's result depends on the builders' order, and its cost does not see the
       channel
     - minor
     - From 20 shuffled group orders the search ends in 18 different orders with costs from
       436.9 to 632.4 (median 514.0), against 512.4 from the circuit's order and 678.5 for the
       plain order. Adding or moving one builder call can therefore redraw the whole cell,
       delay nodes included. Drawn in memory, the circuit's order gives 385.9 by 27.9 um with
       25 channel lines (10,760 um2) and the plain order 387.6 by 29.4 um with 28 lines
       (11,387 um2), so the saving is in the channel height, which the cost does not hold. The
       order of cost 436.9 draws 10,732 um2 with 25 lines, one of cost 514.0 draws 10,681 um2
       with 27 lines and one of cost 632.4 draws 11,487 um2 with 28 lines.
     - The search starts from a few fixed orders (the circuit's, its reverse and the order of
       signal flow) and keeps the best. The largest number of tracks over any point of the
       channel is added to the cost, so that wiring and area are judged together.
     - a unit test in which the placement from the reversed circuit order ends within 5% of
       the cost from the circuit's order with no more channel lines
     - not covered yet
   * - E4
     - RUNA's reversed clock order is an unwritten timing exception
     - minor
     - RUNA is clocked on CLOCK_B, the leading net, while its output gates HALFAN with
       CLOCK_I, which falls one loaded inverter later. The comment in ``phases.circuit`` says
       that RUN_A changes while its gate input is low, which now holds only because the
       register's NOR output rises more slowly than CLKI switches. At the precharge edge RUN_A
       crossed VDD / 2 1.23 ns after CLOCK_I at ff_cold, 1.56 ns at tt and 2.69 ns at ss_cold,
       against 2.34, 3.07 and 5.26 ns before the change. No pulse reached HALF_A.
     - The comment at RUNA states that RUN_A must stay slower than CLKI, and that a faster
       register or more load on CLOCK_I breaks the precharge edge.
     - an enable run on the extracted cell at ff_cold and 1.95 V that fails on any pulse of
       HALF_A above VDD / 2 before the first A half
     - covered now by the comment in ``phases.circuit``

Several suspected failures did not occur. No register took its input on a wrong edge at tt,
ff_cold or ss_cold, on the enable or on the disable, even with the clock wiring tripled (a skew
of up to 8.12 ns at ss_cold). At the disable the SYNC2 master, which holds SYNC_1 while SYNC1
changes on the same edge, dipped by 0.12 V at ff_cold (0.25 and 0.32 V with the wiring doubled
and tripled, none before the change) and its keeper restored it. RUN_B never moved on a falling
clock edge. The resistance of the two clock nets is negligible, because the Elmore delay from
each inverter to its farthest gate is under 0.08 ns. The first A half after the precharge, whose
switch-off comes from PRE, a net that the cost counts as quiet, kept a larger gap than the
steady periods (6.33 ns at ff_cold against 5.97 ns). With the committed limits and device table
the sizer now chooses 5 / 10 um, with a predicted efficiency of 35.5% against 34.7% at tt and an
output within 2 mV of the 20 um stage at every corner and supply. The 10 um stage shortens the
gaps at ff_cold by at most 0.24 ns. At ss_cold it shortens the B half's plate 90% to switch on
gap by 2.15 ns (to 14.82 ns), where the gaps are largest, and its plate edges into 0.5 pF take
twice as long (TB rises in 1.05 against 0.55 ns at ff_cold). The run of TA out to the cell edge
raised its wiring from 43.0 to 55.8 fF and the resistance from its pin to the driver's terminals
from 51 to 74 Ohm, and VSR and VDDP gained 6 and 5 Ohm. Against a charge-path resistance of
1,054 to 1,365 Ohm at tt, 28 Ohm more in both paths moves the predicted output at 1.62 V by 0.1
mV. The placement is deterministic, giving the same order under three hash seeds and for both
plate widths, and it takes 0.20 s. The sizer's search has twice as many candidates (87,516) and
took 50.0 s against 23.8 s, which is acceptable. Not run: the extracted cell, the core,
mismatch, ss_hot and ff_hot, and EN at a half-period boundary.

Second review
-------------

A later reader raised two more cases, both found by reading the plan. The first needs the
phase generator, which is not built yet, so it was not simulated. The second was run on the
pump core alone (see :doc:`runs`, section Start-up study of the core) and holds.

Re-enable after a stopped clock
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In *kulpumpsizer architecture*, section Four-phase timing, negpump_phases sees only CLK.
A clock that stops can therefore leave P3 or P4 high, with two switches on. Take ff_hot at
1.95 V with P3 held high. MPA's gate sits near -1.56 V on its coupling capacitor and leaks
toward VSS, while VNEG stays near -1.9 V on the p-well capacitance that it biases. When EN
rises, P3 falls first and a junction clamps MPA's gate near +0.7 V. TA then falls and NA goes
to -1.95 V, so MPA sees about 2.65 V from gate to drain against the 2.05 V stress limit. The
start-up bench starts from VNEG at 0 V and does not show this.

The phase generator takes EN as a result. It holds P3 and P4 low while EN is low, and on
enable it first turns on the switch pair that matches the present TA and TB levels, before any
drive edge. A re-enable bench, started with VNEG charged and the gate nodes leaked, is added
with the start-up bench. The review of the adopted rules below (A1 and A2) replaced the
matching pair by one idle state with both plates high and a fixed enable sequence.

Forward bias of the well junctions
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The section Start-up and overload of the plan reports forward_max_v but sets no limit on it,
and ngspice leaves out the parasitic bipolar that the forward bias turns on. With a soft start
that limits the drives to 1.2 V, NA is clamped near -0.7 V by MNA's p-well junction, MNA's
gate-source voltage stays near 1.4 V, and the stress row passes. On silicon the NA n+
diffusion, the p-well and the deep n-well at VDD form an NPN. Most of the clamped charge
(about 0.5 V times 25 pF on every edge) is then drawn from VDD instead of pulling VNEG down,
and it can trigger latch-up. With VNEG shorted this repeats every cycle. The MOS model holds
only a diode, so simulation credits that charge to VNEG.

A start-up of negpump_core alone at ff, -40 C and 1.95 V, from VNEG at 0 V with ideal phases
and no soft start, forward-biases MNA's p-well junction by 1.17 V and MPA's drain junction by
1.65 V, with the junction areas of the drawn layout in the netlist. With the plate drive and the
nfet shifter inputs cut to 1.2 V, as a soft start would do, MNA's gate-source voltage stays at
1.44 V, well inside the stress limit, while the p-well junctions still see 0.75 V (MNA) and
1.14 V (MNB) of forward bias. The stress row alone would pass this start-up.

The rule adopted is that forward_max_v of the start-up and short benches must stay at or
below 0.3 V at every corner. A project test holds the figure to this limit, and its report
names the p-well junction of MNA and MNB and the drain junction of MPA and MPB. The review below
widened the report to all eight drain junctions (A5), added the disable and supply-ramp
benches, and set the window of the short bench (A6).

.. list-table::
   :header-rows: 1
   :widths: 6 26 34 20 14

   * - id
     - case
     - rule adopted
     - test or run that covers it
     - status
   * - E1
     - A stopped clock leaves two switches on, and the next enable overstresses MPA.
     - negpump_phases takes EN, holds P3 and P4 low while EN is low, and on enable turns on
       the switch pair that matches TA and TB before any drive edge.
     - re-enable bench with VNEG charged and the gate nodes leaked
     - not built yet, pending row ``kulpumpsizer:case:reenable``
   * - E2
     - Forward bias of the well junctions has no limit, and the parasitic NPN is not
       simulated.
     - forward_max_v of the start-up and short benches at most 0.3 V at every corner, with
       the junctions named in the report.
     - project test on forward_max_v of the start-up and short benches; the core study of
       :doc:`runs` shows the case
     - holds; the soft start and its test are not built yet, pending row
       ``kulpumpsizer:case:forward_bias``

Review of the adopted rules
---------------------------

The two rules above changed the plan, so a reader who had not written them tried to break
them, by reasoning and by short runs of the pump core. Its decks were not kept. Every case
that needed a run was run again with the core studies of :doc:`runs` (section Disable, supply
ramp, soft start and short), with the junction areas of the drawn layout in the netlist, and
the figures below come from those runs. The rules in :doc:`negpump_core`, section Rules for the
parts still to come, were rewritten from these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 24 18

   * - id
     - case
     - severity
     - failing case and figure
     - fix
     - status
   * - A1
     - Disable with VNEG charged leaves one plate low.
     - serious
     - The plate left low keeps NA or NB near -1.9 V while VNEG decays through its load, so
       the p-well junction of MNA or MNB reaches 0.50 V (disable_held_p3, disable_held_p4).
       GNA and GNB also end 0.33 V below VNEG.
     - Both plates go high while EN is low, which takes the plate junctions to 0.04 V or less
       (disable_high_p3, disable_high_p4).
     - rule adopted; GNA and GNB stay open (``kulpumpsizer:case:gate_nodes``) and the disable
       bench is not written (``kulpumpsizer:bench:disable``)
   * - A2
     - The switch pair that matches TA and TB is undefined when both are at one level.
     - serious
     - Reasoned. After a disable or at power-on TA equals TB, so rule E1 names no pair.
     - One idle state, both plates high, and a fixed enable sequence: TA falls, then P4
       rises.
     - rule adopted; not built (``kulpumpsizer:case:reenable``)
   * - A3
     - EN changes during a drive edge or a dead time.
     - serious
     - Reasoned. An EN taken straight into the phase logic can cut a plate edge short or leave
       a switch gate at a stale level.
     - EN is sampled by the phase state register at a half-period boundary, the pair comes
       from that register, and a pulse shorter than one half-period changes nothing.
     - rule adopted; not built (``kulpumpsizer:case:enable_timing``)
   * - A4
     - The supply ramps with the macro enabled or idle.
     - serious
     - With EN high during a 1 us ramp the p-well junctions reach 1.13 V, the MPA drain
       1.27 V and MPA 2.39 V from gate to drain (ramp_1u_on). With EN low, plates that follow
       VDD forward-bias the MPA and MPB drains by 0.91 to 0.98 V (ramp_10u_off_high,
       ramp_1u_off_high), and SPA and SPB following VDD lift GPA and GPB 0.82 to 0.89 V above
       VSS even with the plates low (ramp_10u_off_low, ramp_1u_off_low).
     - A power-on reset holds EN low and the plates low while VDD ramps. The rise of GPA and
       GPB and the way the plates then reach the idle state have no fix yet.
     - open (``kulpumpsizer:case:vdd_ramp``)
   * - A5
     - The list of junctions at risk is incomplete.
     - minor
     - GNA and GNB below VNEG and GPA and GPB above VSS forward-bias too: 0.33 V on disable,
       0.82 to 0.89 V in a supply ramp, 0.71 V in a short with the drive tracking on every
       input.
     - The forward-bias report covers all eight drain junctions of the core.
     - fixed in the studies; the project test comes with the benches
       (``kulpumpsizer:case:forward_bias``)
   * - A6
     - VNEG is shorted while the pump is charged.
     - serious
     - At full drive the p-well junctions reach 1.50 V and MPA 2.54 V in every period after
       the short (short_ff_cold_charged). In the first period, the charge that CA or CB holds
       forward-biases the p-well junction by 1.1 to 1.5 V in every variant.
     - The short bench runs from rest and while running. The limit applies from one period
       after the short, with the first period reported, and the soft start must pull the
       plate drive down in a short.
     - rule adopted; the short bench is not written (``kulpumpsizer:bench:short``)
   * - A7
     - Only a drive that tracks ``abs(VNEG)`` + 0.25 V can meet 0.3 V, and a time ramp cannot pass
       the short.
     - serious
     - A 2 us time ramp of every drive gives 0.49 V (soft_ss_cold_ramp, soft_ff_cold_ramp)
       and cannot react to a short. Tracking on the plates and the nfet shifter inputs never
       starts against 10 uA (soft_ss_cold_tracking, soft_ff_cold_tracking, VNEG held at
       +0.10 V with 0.45 V on the p-well junctions).
     - The plate amplitude tracks ``abs(VNEG)`` + 0.25 V and the shifter inputs keep full swing:
       0.26 V at most and start-up in 2.6 to 3.2 us (soft_ss_cold_plates,
       soft_ff_cold_plates), 0.25 V from one period after a short (short_*_plates).
     - rule adopted, then replaced by the fall law of C1; the soft start is not built
       (``kulpumpsizer:case:soft_start``)
   * - A8
     - The start-up study measured node differences, not junction voltages.
     - serious
     - The netlist had no source and drain areas, so no junction conducted, the .ic left the
       sources at 0 V and kicked the gates at time zero, and a 5 ns blanking interval hid the
       first edge. The study reported 1.14 V and 2.07 V, which were not clamped figures.
     - ad, as, pd and ps of every finger from the drawn diffusion, an .ic that matches every
       source, no blanking. The extracted netlist agrees within 0.02 V (startup_extracted).
     - fixed (tests ``test_diffusion_by_hand`` and ``test_diffusion_matches_drawn_pair``)

Review of the rewritten rules
-----------------------------

The rules rewritten after A1 to A8 went to a second reader, who had written none of them, and
then the soft start law that came with them went to a third. Both worked by reasoning and by
short runs of the core. Their decks were not kept, and each case that needed a run was run
again as a core study of :doc:`runs`. Where a figure below comes from one of their runs alone,
it says so. The rules in :doc:`negpump_core` were rewritten once more from these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 24 18

   * - id
     - case
     - severity
     - failing case and figure
     - fix
     - status
   * - B1
     - A plate law that swings from VSS meets the idle state with both plates high.
     - serious
     - The first fall of TA after enable is a full VDD step whatever the amplitude: 1.49 V on
       MNA's p-well junction and 2.17 V from MNA's gate to drain (idle_start_ff_cold_rise),
       1.29 V on a re-enable at -0.50 V (reenable_ff_cold_rise). The third reader found the
       same case.
     - The plates swing between VDD and VDD - A, so the idle level is the top of the swing:
       0.25 V at all five corners (idle_start_tt and the four others) and on re-enable
       (reenable_ff_cold_fall, reenable_ff_hot_fall).
     - rule adopted; the soft start is not built (``kulpumpsizer:case:soft_start``)
   * - B2
     - The law uses ``abs(VNEG)``, which grows when a load lifts VNEG above VSS.
     - minor
     - Half a period of idle against 10 uA lifts VNEG above VSS, and the first edge gives
       0.33 V (idle_start_ff_cold_abs).
     - A = min(VDD, max(0, 0.25 V - VNEG)), 0.25 V in idle_start_ff_cold.
     - rule adopted
   * - B3
     - GNA and GNB drift below VNEG in idle at the cold corner.
     - serious
     - Both nfet clamps sit at a gate-source voltage near zero, so GNA and GNB follow a rising
       VNEG only through their drain junctions: 0.70 V after 35 periods of idle at ff_cold
       (reenable_ff_cold_fall). After two periods of idle, MNA then sees 2.06 V from gate to
       drain when TA first rises (reenable_ff_cold_fall_charged).
     - A common-mode restore path for GNA and GNB while EN is low. The reader also proposed a
       current or charge limit for the clamp drains, which would ease the 0.3 V rule and is
       not adopted.
     - open, cure in S2 not built (``kulpumpsizer:case:gate_nodes``)
   * - B4
     - A current load while disabled.
     - serious
     - A 10 uA current source on VNEG drives it to +1.54 V once the pump stops, with 0.83 V
       on the p-well junctions and 0.72 V on the clamp drains (disable_current_ff_cold).
     - The datasheet states the load allowed while EN is low, or a VNEG-to-VSS clamp is on
       while EN is low.
     - open (``kulpumpsizer:case:disabled_load``)
   * - B5
     - The plan gates the ring oscillator with EN, so the half-period in progress never ends.
     - serious
     - Reasoned. With CLK stopped by EN, P3 or P4 stays high, which is case E1 again, and in
       idle there is no clock to sample an enable.
     - The ring runs until the phase register reaches idle, EN starts the ring, and the first
       boundary ends the first full half-period.
     - rule adopted; not built (``kulpumpsizer:case:enable_timing``)
   * - B6
     - A pulse shorter than a half-period can still span a boundary or leave the register
       metastable.
     - minor
     - Reasoned. The effect is one idle half-period.
     - Two register stages, and the rule reworded as a pulse that spans no boundary.
     - rule adopted; not built (``kulpumpsizer:case:enable_timing``)
   * - B7
     - GPA and GPB rise during a supply ramp at every corner and rate.
     - serious
     - 0.82 V at ss_cold and 0.46 V at ff_hot for a 10 us ramp (ramp_ss_cold_10u_off_low,
       ramp_ff_hot_10u_off_low). The reader's 100 us ramp at ff_cold gave 0.76 V.
     - Reasoned only: hold SPA and SPB low through the ramp and raise them one at a time, so
       that the other gate node at VSS turns each clamp on.
     - open (``kulpumpsizer:case:vdd_ramp``)
   * - B8
     - The isolated p-well to deep n-well junction is missing from the list.
     - minor
     - Reasoned. It is forward when VNEG is above VDD, as at power-down with the load of B4.
     - A row of its own, measured as the difference of VNEG and VDD because neither netlist
       holds the junction.
     - rule adopted
   * - C2
     - A tracker that runs while EN is low pulls the plates down as VNEG decays.
     - serious
     - The reader's run at ff_hot gave 0.47 V on the p-well junctions 9.4 us after the
       disable.
     - The high level of the plates stays at VDD while EN is low, as the fall law has it
       (disable_high_p3, disable_high_p4). The reader's further rule, a high level that
       holds the largest amplitude since power-on, was neither run nor adopted.
     - rule adopted
   * - C3
     - A tracking offset of 0.4 V.
     - serious
     - 0.40 V on every switch junction and 2.11 V from MPA's gate to drain
       (idle_start_ff_cold_offset04).
     - The offset stays between 0.20 and 0.28 V at every corner.
     - rule adopted; not built (``kulpumpsizer:case:soft_start``)
   * - C4
     - A tracking offset of 0.1 V.
     - minor
     - The start-up takes 7.6 us at ss_cold (idle_start_ss_cold_offset01). Reasoned: at 2 MHz
       the pump delivers about 10 uA and would not start against 20 uA.
     - The lower bound of C3.
     - rule adopted
   * - C5
     - 1 nF more on VNEG.
     - serious
     - The junctions stay at 0.25 V, but the start-up takes 42.9 us
       (idle_start_ss_cold_1nf). With every junction within 0.3 V, the pump delivers at most
       about 2 f CA 0.3 V (52 uA at 3.5 MHz), so no law brings this start-up under about 35 us.
     - The start-up with 1 nF more is judged on stress and forward bias, and its t90 is
       reported. The specification's start-up row is at 1.62 V and 10 uA with no extra
       capacitance.
     - rule adopted; the start-up bench is not built (``kulpumpsizer:case:forward_bias``)
   * - C6
     - A tracker that follows a short slowly.
     - serious
     - With a 500 ns lag, 1.06 V on the p-well junctions and 2.47 V on MPA from one period
       after the short (short_ff_cold_charged_lag500n). A 60 ns lag passes at 0.25 V
       (short_ff_cold_charged_lag60n).
     - A falls to within 0.05 V of its final value within a clock period, a time constant
       of about 80 ns or less.
     - rule adopted, then tightened to about 56 ns by M1; not built
       (``kulpumpsizer:case:soft_start``)
   * - C11
     - The tracker itself.
     - minor
     - Reasoned. It must sense a negative voltage with MOS and MIM devices alone, hold the
       offset window of C3 and the fall time of C6, and deliver about CA times 0.25 V (6 pC)
       an edge from its rail.
     - Designed with negpump_phases.
     - not built (``kulpumpsizer:case:soft_start``)

The third reader could not break the law in these cases: a tracker that lags by 1 us during
start-up (its run gave a t90 of 8.6 us), 2 MHz against 20 uA at ss_cold
(idle_start_ss_cold_2mhz_20ua, 9.8 us), the five corners with 0 uA and at 1.95 V on ss (its
runs gave 0.25 V, with MPA at 2.004 V at ss and 1.95 V), and a load step during start-up
(reasoned). Cases C1, C7 to C10 and C12 repeat B1 and B2 or are those that did not break. The
second reader could not break the disable at a half-period boundary into idle, whose switch
junctions stayed within 0.06 V.

Review of the precharge and the plate driver
--------------------------------------------

Two changes to the phase generator went to a reader who had written neither, with the task of
breaking them by concrete runs. The first is the precharge: in the half period that the phase
register leaves idle between run A rising and the first A half, MPA alone is on with both
plates at VDD, so NA starts the first fall of TA from VSS. The second is the plate driver's
low side, a transmission gate to VSR and an nfet to VSS that HOLD selects. The reader ran the
schematic netlist of negpump_phases on the extracted negpump_osc and negpump_core with 40 pF
and 10 uA on VNEG, with VSR on VSS and HOLD driven by the runner, mostly at tt and a 0.5 ns or
0.1 ns time step. The runs are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - case
     - what was seen
     - verdict
   * - precharge from VNEG at -1.5 V
     - NA from -0.81 V to 0 V, NB stays at -0.82 V; the first fall of TA takes NA 0.55 V below
       VNEG with the plates still swinging fully, against 1.36 V without the precharge
     - holds; the soft-start law is still needed (``kulpumpsizer:case:reenable``)
   * - precharge from VNEG at 0 V and at -1.8 V, ss_cold, ff_hot
     - NA already at VSS from 0 V; from -1.8 V at ff_hot NA goes from -1.79 V to 0 V and the
       first fall stays 0.28 V below VNEG; ss_cold 0.31 V
     - holds
   * - EN pulses inside one period, across one boundary, and low pulses while running
     - no change, or exactly one precharge, one A half and one B half before idle
     - holds
   * - EN falling during the precharge
     - the precharge completes, two periods run, and the stop is clean
     - holds
   * - EN rising during the last B half of a disable
     - correct at 0.1 ns; at 0.5 ns SYNC1 acts as a latch for one edge, KEEP drops for a half
       period and run A rises a period late
     - holds at 0.1 ns; the bench step is listed (``kulpumpsizer:case:enable_timing``)
   * - HOLD changing with the plate low or high
     - TA moves at most 0.02 V, but with VSR at 0.3 V the rail nfet turns on one gate delay
       before the hold nfet turns off and 0.6 pC (0.89 mA peak) flows from VSR to VSS
     - rule adopted: HOLD changes only while VSR is at VSS
   * - crowbar between the pull-up and the transmission gate, VSR at 0, 1.0 and 1.5 V
     - at most 0.10 mA against 1.4 to 2.0 mA of edge current, as before the change
     - holds at the step used
   * - plate above VDD during the precharge
     - TA 0.12 V above VDD at tt and 0.19 V at ff_hot, TB 0.13 V in the first A half at ff_hot
     - within 0.3 V; noted on the manual page

The reader also found the driver's docstring claiming that every gate of the last stage is two
stages from the input (the pfet of the transmission gate is three), and two tests that still
named the old driver. Both were corrected. Not run: ss_hot, ff_cold, mismatch, supply ramps,
and the changed cell after layout and extraction.

Review of the second drive-power cut
------------------------------------

The second cut draws negpump_phases as five blocks joined in one row (``phases.BLOCKS``,
``rows.join``), fills the notch that two close via landings of one join column left on met3,
halves the plate driver's earlier stages and low-side gates, uses three bias pfets instead of
two, and lets the sizer hold the efficiency and no-load rows at their limits before it drops
them. A helper that did not write it read the diff and tried to break it with short Python runs
of one core: the layout drawn by the project's generator and judged with its own klayout.db
region checks (width, space, notch and area on li to met3, via spacing and enclosure, n-well),
not the signoff deck, and the sizer on the new device table. It ran no ngspice and no LVS.
Its scripts lie in build/review_f and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 22 22 20 12

   * - id
     - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
     - status
   * - F1
     - VDD ran on one 0.3 um track
     - serious
     - The blocks were 15.3 to 19.9 um tall, so their VDD rails never faced each other and
       ``join`` carried VDD on one channel track of 427 um, about 180 Ohm, with a 0.5 um pin
     - ``rows.block`` takes a least height and widens its channel to reach it, and the phase
       generator draws every block as tall as the tallest, so the rails meet along the whole
       top edge
     - signoff drc, lvs and pex of negpump_phases; the joined cell's VDD pin is the rail
     - fixed
   * - F2
     - VDDP and VSR ran the length of the cell on single tracks
     - serious
     - The plate driver of TB saw about 178 Ohm of VDDP track against 73 Ohm before, 29% on top
       of the 10 um pull-up's 622 Ohm at tt, on the edge that sets the least gap; VSR added as
       much to the plate driver of TA
     - ``join`` takes a number of channel lines for a net, and VDDP and VSR take four each
       (1.8 um of met2, about 30 Ohm)
     - phases bench on the final layout (:doc:`phases`, section Results)
     - fixed
   * - F3
     - The cell is a third larger and the area model does not count it
     - minor
     - 10,888 um2 became about 15,500 um2, and ``macro_area`` gives the phase generator no area
     - none yet; the top cell's area row judges the assembled macro
     - negpump:spec:area
     - open
   * - F4
     - ``--pareto`` and ``size`` disagreed
     - minor
     - The front dropped the no-load row at once and began at 56,599 um2, which misses it at
       its limit (20.8 uA at ff_hot and 1.95 V), while ``size`` chose 58,509 um2
     - ``pareto`` takes the same three tiers
     - test_pareto_front_falls_back_without_the_no_load_row
     - fixed
   * - F5
     - The report's heading did not say which tier chose the design
     - cosmetic
     - A design within the limits was listed as unmet with margins included
     - the heading says whether the two rows are within their limits
     - read in the size report
     - fixed
   * - F6
     - The tier test depends on the data
     - minor
     - It fails once a cut meets the no-load margin
     - it is written against the committed design, as the other sizing tests are
     - test_overhead_rows_are_held_at_their_limits_before_they_are_dropped
     - holds
   * - F7
     - Slower steps lengthen the dead time beyond the sizer's 20 ns
     - minor
     - From the manual's gaps scaled by 1.5, switch to switch becomes about 21 ns at tt and 46
       ns at ss_cold, so the predicted conduction time is optimistic at the slow corners
     - none yet; the top cell's load bench judges vout and ripple with the real dead time
     - kulpumpsizer:case:dead_time
     - open
   * - F8
     - The manual still said the bias stack was cut to two
     - cosmetic
     - section Hand calculation of the delay step against the circuit table
     - reworded
     - read
     - fixed
   * - F9
     - The met2 part of the notch fill never runs
     - cosmetic
     - a pin lies at least 650 nm from its track, above the 510 nm threshold
     - kept, because it costs nothing and covers a block with pins nearer its top
     - none
     - holds
   * - F10
     - ``phases.blocks`` accepted a block group that matches no device and an empty block
     - cosmetic
     - an empty block failed later in ``rows.block`` without naming itself
     - both raise PhasesError naming the group or block
     - test_a_block_group_without_devices_fails
     - fixed

Things that did not break: every device lands in exactly one block and every net that crosses
blocks is a port of each block it touches (255 devices, 14 such nets); the notch fill left no
error in a sweep of a pin 150 to 1000 nm below the top, nor in 120 joins of two to four real
blocks, and two nets' columns side by side in one gap did not short; the whole cell was clean on
those checks at plate widths 10, 15, 20 and 0.84 um. Pins less than 475 nm apart in one gap of a
join would give met2 spacing errors; real blocks keep a 500 nm pitch, and this is not from the
change. By the helper's hand RC figures at tt no node of the plate driver became too weak: the
slowest, the pull-up's gate at 20 um, gains 20 to 60 ps against a plate edge of about 2 ns.

Findings after the second drive-power cut
-----------------------------------------

.. list-table::
   :widths: 70 30

   * - Start-up from VNEG at 0 V (ff_hot, 1.95 V): MNA conducts in the first B half, so the
       switches overlap; a supply dropout of microseconds does not assert the power-on reset
       again.
     - documents narrowed; kulpumpsizer:case:startup_gap
