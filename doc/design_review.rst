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
