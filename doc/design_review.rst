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
     - osc bench at every corner, and the load bench at ss_cold and ss_hot with the
       free-running oscillator
     - by a later part (oscillator)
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
     - bottom-plate capacitance from ``signoff extract`` of negpump_core, in :doc:`runs`; the
       pytest holding alpha to it comes with the device table
     - partly covered now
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
     - pytest against a fixed ideal-switch deck at three frequencies that fails with
       R_charge doubled or peak and mean swapped, and the fit bench
     - by a later part (fit bench)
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
     - device table test at ss_cold, and the gap and Vout rows at ss_cold
     - by a later part (load bench)
   * - R12
     - Thin no-load margin at the fast corner
     - minor
     - Scaled to 1.95 V and 6 MHz with bottom plates, the no-load current is 16.6 to 20.1 uA
       against 20 uA.
     - The fastest corner is capped at 4.5 MHz by the bias spread, large devices use L of
       0.3 um or more, and every term is budgeted (about 13 uA).
     - iq row at both ff corners
     - by a later part (load bench)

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
with the start-up bench.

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
names the p-well junction of MNA and MNB and the drain junction of MPA and MPB.

.. list-table::
   :header-rows: 1
   :widths: 6 26 34 20 14

   * - id
     - case
     - rule adopted
     - test or run that covers it
     - status
   * - S1
     - A stopped clock leaves two switches on, and the next enable overstresses MPA.
     - negpump_phases takes EN, holds P3 and P4 low while EN is low, and on enable turns on
       the switch pair that matches TA and TB before any drive edge.
     - re-enable bench with VNEG charged and the gate nodes leaked
     - not built yet, pending row ``kulpumpsizer:case:reenable``
   * - S2
     - Forward bias of the well junctions has no limit, and the parasitic NPN is not
       simulated.
     - forward_max_v of the start-up and short benches at most 0.3 V at every corner, with
       the junctions named in the report.
     - project test on forward_max_v of the start-up and short benches; the core study of
       :doc:`runs` shows the case
     - holds; the soft start and its test are not built yet, pending row
       ``kulpumpsizer:case:forward_bias``
