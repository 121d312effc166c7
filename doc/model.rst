Analysis model and sizing
=========================

kulpumpsizer sizes the pump from the analysis of *A Charge Pump that Generates Negative High
Voltage with Variable Voltage Gain*, section IV, equations (1) to (6), written for N
cross-coupled stages, and from a table of device figures simulated at every locked corner. The
model is kulpumpsizer.model, the device table kulpumpsizer.devices and design/devices.csv, and
the sizer kulpumpsizer.sizing. ``python3 -m kulpumpsizer size`` writes design/negpump.json,
which the netlist writer and the layout generators read.

Output of N stages
------------------

With load current I0, stage k (k = 1 at the supply) carries w_k = 2^(N-k) I0, so the paper's
weights 4, 2 and 1 are N = 3. Each flying capacitor C_k delivers for half a period, t = 1/(2f),
and equation (1) becomes

    Vout = -(2^N - 1) VDD + (I0 / (2 f)) sum_k (w_k / C_k).

For a fixed total capacitance the drop is least when C_k is proportional to sqrt(w_k).
``model.best_ratio`` finds the ratio with scipy.optimize (SLSQP, the sum of C_k held to one)
and never takes it from the closed form. The table gives C_1 : ... : C_N, with the last stage
at 1. The numerical ratio meets sqrt(w_k) within 1e-8 for every N (tests/test_model.py).

.. list-table::
   :header-rows: 1

   * - N
     - weights
     - ratio found
   * - 1
     - 1
     - 1
   * - 2
     - 2, 1
     - 1.4142 : 1
   * - 3
     - 4, 2, 1
     - 2.0000 : 1.4142 : 1
   * - 4
     - 8, 4, 2, 1
     - 2.8284 : 2.0000 : 1.4142 : 1
   * - 5
     - 16, 8, 4, 2, 1
     - 4.0000 : 2.8284 : 2.0000 : 1.4142 : 1
   * - 6
     - 32, 16, 8, 4, 2, 1
     - 5.6569 : 4.0000 : 2.8284 : 2.0000 : 1.4142 : 1

Efficiency
----------

Equation (6) is kept in its structure. The output power is I0 times the ideal output less the
drop of equation (1), and the input power is (2^N - 1) VDD I0 plus the energy of every switched
parasitic once a period and a constant P_cont. ``model.Pump`` takes the parasitics as

.. list-table::
   :header-rows: 1

   * - term
     - energy a period
   * - bottom plates (alpha)
     - 2 alpha C_k VDD^2 for each stage
   * - coupling between the plates of a stage, which switch in antiphase
     - 4 C_TT VDD^2 (finding M2)
   * - top plates (beta, switch junctions and wiring)
     - 2 beta C_k VDD^2 for each stage, and the ideal output falls by 1 / (1 + beta)
   * - gate shifters
     - C_c C_g / (C_c + C_g) VDD^2 for each, because the coupling capacitor is in series with
       the gate (finding M2)
   * - drivers and the clocked logic
     - the measured charge a period of the phase generator's fixed logic and of its last plate
       stages, times VDD (design/overhead.csv); the fit bench's first-cut inverters take
       their gate and junction capacitance, VDD^2

E_C-C of the paper is the bottom-plate and coupling terms, and E_C-MOS the top-plate, shifter
and driver terms. P_cont holds the oscillator's measured current, the phase generator's
measured static current and the leakage of the core's switches and clamps. The efficiency rises with
f while the drop falls and sinks again once the switched terms dominate, so
``model.optimum_frequency`` finds an interior optimum with scipy.optimize.minimize_scalar on a
log scale. It fails when the search ends at a bound, and a test holds the efficiency at half
and twice the optimum below that at the optimum.

Branch model
------------

The figures compared with ngspice come from a model of the -1X pump in which each flying
capacitor charges through R_charge for half a period less the dead time and then delivers into
Cout through R_transfer. ``model.branch_conductance`` gives the conductance of one capacitor,
f C (1 - a)(1 - b) / (1 - a b) with a = exp(-T_on / (R_charge C)) and b = exp(-T_on /
(R_transfer C)), and the closed-form peak -VDD + I0 / (2 G) for two capacitors (finding R6).
That form takes the output as stiff. With Cout of the order of C, the charge sharing with Cout
takes R_transfer C Cout / (C + Cout), and the plan's estimate of the mean, I0 / (4 f (C +
Cout)) below the peak, holds only when that is short against the half period. ``model.branch``
therefore solves the periodic steady state of the same linear pieces exactly (matrix
exponentials over the off, conducting and off pieces of a half period, with the capacitors
swapping roles), and reports the peak (highest VNEG), the mean and the ripple apart. The top
plate's own capacitance shares the plate swing.

benches/study/branch_ideal.sp is the -1X pump with ideal switches (2 kohm charging, 5 kohm
delivering, 25 pF, 40 pF on VNEG, 10 uA, 2 ns of dead time), run by ``make branch-ideal`` at
0.5, 3.5 and 20 MHz into tests/cases/branch_ideal.csv. tests/test_branch.py holds the model to
it.

.. list-table::
   :header-rows: 1

   * - clock
     - peak, run and model (V)
     - mean, run and model (V)
     - ripple, run and model (mV)
     - closed-form peak (V)
   * - 0.5 MHz
     - -1.38027 and -1.38027
     - -1.44554 and -1.44554
     - 111.85 and 111.73
     - -1.39986
   * - 3.5 MHz
     - -1.70850 and -1.70850
     - -1.71191 and -1.71191
     - 5.07 and 5.07
     - -1.71183
   * - 20 MHz
     - -1.72302 and -1.72302
     - -1.72337 and -1.72336
     - 0.50 and 0.50
     - -1.72338

The test allows 1% of the drop for the peak and the mean and 5% for the closed-form peak. A
doubled R_charge moves the peak by 12.6% of the drop at 3.5 MHz, and the peak taken for the
mean misses by 12.9% at 0.5 MHz, so both are caught.

Device table
------------

``python3 -m kulpumpsizer characterise`` simulates single devices of 10 um at the five locked
corners, one folder and one ngspice thread a run and as many runs at once as there are cores,
and writes design/devices.csv. Each run loads the kit's models the way sign-off does: the
process section of sky130.lib.spice with the passive corner of the limits file swapped in.

.. list-table::
   :header-rows: 1

   * - quantity
     - how it is measured
   * - ron_ohm_um
     - on-resistance times width at L 0.3 um and Vds of 50 mV, at gate drives of 0.8 to
       1.95 V, which the sizer interpolates at the swing that the shifters give
   * - ron_sweep_ohm_um
     - the slope of a drain sweep of a 2 um device about Vds = 0, a second figure for the check
       of ron
   * - cgate_f_per_um
     - charge into the gate over a 0 to VDD step, at L 0.15 and 0.3 um
   * - cjunction_f_per_um
     - charge into the drain over a reverse swing of VDD, with the drain area and perimeter of
       one finger of the layout
   * - leakage_a_per_um
     - drain current at Vgs = 0 and Vds = VDD, at L 0.15 and 0.3 um
   * - mim_area_f_per_um2, mim_perimeter_f_per_um
     - cap_mim_m3_1 of 30 by 30 and 10 by 10 um, solved for area and edge terms
   * - alpha, cbottom_f, ctt_f, ctop_f
     - the flying plates' wiring in tests/cases/negpump_core_wiring.spice, the committed
       excerpt of the core's extraction

At tt the table gives 1,338 ohm um for nfet_01v8 and 6,220 ohm um for pfet_01v8 at 1.8 V, and
3,761 and 81,300 ohm um at 1.0 V. The pfet at ss_cold reaches 1.10 Mohm um at 1.0 V and 8.39
kohm um at 1.6 V, which is why the pfet switches need a coupling ratio of 0.8 (finding R11). The
MIM figures meet the kit's own formula within 0.03% at every passive corner. alpha is the mean
bottom-plate capacitance of TA and TB over the nominal flying capacitance, and
tests/test_devices.py holds it within 25% of a hand estimate from Magic's metal3 and metal2 area
and fringe coefficients on the drawn array (finding R4). The table also holds the oscillator's
bias current, its factor k and its supply ratio, and the wiring of its ring nodes
(:doc:`oscillator`).

Sizing
------

``python3 -m kulpumpsizer size`` reads the corners and the rows vout, ripple, efficiency, iq,
area and vout_20ua from signoff/negpump.limits.toml and the device table, and searches a grid
of flying units (8 to 32, four rows in the order A B B A), output units (6 to 48), pfet and
nfet switch widths and the nominal clock. The coupling capacitors are chosen for each candidate
so that the pfet ratio is at least 0.8 and the nfet ratio at least 0.6 at every corner, and the
clamps stay at 1 um. The candidate of least macro area that meets every binding row with its
margin wins, and ties go to the higher efficiency at tt. The search is deterministic and the
design file is written atomically, with an "about" line that names its generator.

Every row is checked at each corner and each supply that a locked row uses, ten points in all
(finding S4). The clock at each point is the nominal times the ratio that the oscillator's
equations give for that corner and supply against tt and 1.8 V (:doc:`oscillator`). Before the
oscillator was built, the plan's input spread stood in (2.0/3.5 at ss, 4.5/3.5 at ff, each at
its own supply and falling as 1/VDD at the other), and ``sizing.Evaluator`` still takes it as an
input for the tests of finding S4. The plan's clock window holds every corner between 2.0 and
4.5 MHz at its own supply.

.. list-table::
   :header-rows: 1

   * - row
     - checked with
     - margin
   * - vout
     - peak of the branch model at 1.62 V, the corner's MIM setting and clock
     - 30 mV
   * - ripple
     - ripple of the branch model at 1.62 and 1.95 V
     - 10%
   * - efficiency
     - mean VNEG times I0 over the input power, tt and 1.8 V
     - 3 points
   * - iq
     - input current at no load, every term of the efficiency model
     - 15%
   * - area
     - the flying array and its device strip, the output array and 5,000 um2 of routing
     - 5%
   * - soft start (finding S1)
     - drop-out load 2 f CA 0.20 V, the least offset, above the sized load
     - 1.25 times the load

The switch resistances come from the table at the gate drive that the coupling ratio gives, in
series with the last stage of the plate driver. The sizer chooses that stage's pfet from the two
widths at which its charge was measured (10 and 20 um, with the nfet at half), because its
charge is not linear in the width at the fast corners (review finding D3), and writes it to the
design file. The dead time is 20 ns a half period. The oscillator's and the phase generator's supply
currents are measured on extracted variants (section Measured overhead), and a candidate whose
resistor length, plate-stage width or supply lies outside the measured range is refused. When
no candidate meets the efficiency and no-load rows with that overhead, the sizer chooses the
least area that meets them at their limits, and failing that the least area that meets every
other row (the text after the tables below gives the case of the committed design).

The sized design, from ``python3 -m kulpumpsizer size`` with design/devices.csv as committed:

.. list-table::
   :header-rows: 1

   * - value
     - chosen
   * - CA, CB
     - 10 units of 30 by 30 um each, 18.2 pF at tt, 4 rows of 5
   * - output capacitor
     - 20 units of 30 by 30 um on one plate, 4 rows of 5
   * - MPA, MPB
     - 12 / 0.3 um, 2 fingers
   * - MNA, MNB
     - 4 / 0.3 um, 2 fingers
   * - CPA, CPB
     - 7.5 by 7.5 um
   * - CNA, CNB
     - 3.5 by 3.5 um
   * - last plate stage
     - 5 / 10 um (nfet / pfet) at L 0.3 um
   * - clock
     - 3.25 MHz at tt, a 3-stage ring with a 6 um bias resistor
   * - macro area
     - 58,509 um2 by the area model

.. list-table:: Predicted figures at 10 uA
   :header-rows: 1

   * - corner
     - VDD (V)
     - clock (MHz)
     - vout_max (V)
     - vout_mean (V)
     - ripple (mV)
     - iq (uA)
     - drop-out load (uA)
   * - tt
     - 1.62
     - 2.76
     - -1.507
     - -1.523
     - 26.8
     - 9.3
     - 20.1
   * - tt
     - 1.95
     - 3.62
     - -1.861
     - -1.874
     - 21.0
     - 15.5
     - 26.3
   * - ss_cold
     - 1.62
     - 2.13
     - -1.460
     - -1.484
     - 42.5
     - 7.0
     - 13.7
   * - ss_cold
     - 1.95
     - 3.11
     - -1.837
     - -1.854
     - 29.5
     - 12.8
     - 20.0
   * - ss_hot
     - 1.62
     - 2.69
     - -1.488
     - -1.506
     - 28.9
     - 9.3
     - 17.3
   * - ss_hot
     - 1.95
     - 3.36
     - -1.842
     - -1.857
     - 24.0
     - 14.9
     - 21.6
   * - ff_cold
     - 1.62
     - 2.71
     - -1.518
     - -1.533
     - 25.6
     - 9.0
     - 22.1
   * - ff_cold
     - 1.95
     - 3.76
     - -1.874
     - -1.885
     - 18.8
     - 16.0
     - 30.7
   * - ff_hot
     - 1.62
     - 3.40
     - -1.534
     - -1.545
     - 17.1
     - 12.5
     - 27.7
   * - ff_hot
     - 1.95
     - 4.11
     - -1.878
     - -1.887
     - 14.7
     - 19.4
     - 33.5

With the measured overhead of the second cut (section Measured overhead) the predicted
efficiency at tt and 1.8 V is 42.4%. No candidate of the grid keeps the no-load current within
the iq row's 20 uA less its 15% margin at every point, so the sizer holds the efficiency and iq
rows at their limits alone and takes the least area that meets them there. That is the design
above, with 20 output units at 3.25 MHz, whose no-load current is 19.4 uA at worst (ff_hot,
1.95 V). The least area that meets every other row, 18 units at 3.5 MHz (56,599 um2), would
draw 20.8 uA there. Only when no candidate meets the two rows at their limits does the sizer
choose the least area that meets every other row, and its report says which of the three it
used. After the first cut the sizer chose that 3.5 MHz design at 38.7%, with 22.9 uA at worst;
before the cut the efficiency was 34.7% and the no-load
current 27.4 uA at worst. The drop-out load is the largest load that
starts while soft start holds the plates at the least offset, and the datasheet states it as
the load at which the pump drops out. The stretch row at 20 uA is met at the fast corners (-1.420 V at
worst) and, by 2 mV, not at tt at 1.62 V (-1.398 V), nor at ss_cold and ss_hot at 1.62 V, where
the drop-out loads are 13.7 and 17.3 uA. The plan's 14 units and 40 pF with the plan's input spread fail the
ripple row at the slow corners at 1.95 V (53.3 and 50.4 mV at 1.66 MHz), which is finding S4.
With the oscillator's clocks the slow corners run at 3.11 and 3.36 MHz at 1.95 V, and the sizer
chose 10 units where it chose 12 with the input spread.

``--load-ua`` sizes for another load and ``--vdd-min`` with ``--vdd-max`` for another supply
range in one command. ``--pareto`` prints the front of area against efficiency at tt among the
candidates that meet every other row, with the no-load row held as the sizer holds it. With the
measured overhead of the second cut it holds one point, the chosen design (58,509 um2, 42.4%):
every larger candidate that meets the no-load row at its limit switches more bottom-plate and
gate charge than it saves in drop.

.. figure:: model_efficiency.png

   Efficiency against clock of the sized design at tt, 1.8 V and 10 uA with the plates at full
   swing, written by ``make plots`` (``python3 -m kulpumpsizer plot``). The optimum of equation
   (6) is below the chosen clock, which is set by the drop, ripple and drop-out rows at the slow
   corners and by the clock window, not by efficiency.

Measured overhead
-----------------

``python3 -m kulpumpsizer overhead`` (``make overhead``, outside CI) draws negpump_phases with
its last plate stage at 5 / 10 and 10 / 20 um (nfet / pfet) and negpump_osc with its bias
resistor at 4 and 8 um long, extracts each variant with ``signoff extract`` into
build/overhead, and simulates each at every corner and at 1.62, 1.8 and 1.95 V, 60 runs in all.
The phase generator runs from an ideal 4 MHz clock with 0.5 pF on each plate and 0.1 pF on each
shifter output, and those known loads are subtracted as C VDD a period. Its static current is
the mean from 150 to 300 ns, before the clock starts, and its running current the mean over four
periods after five. The charge a period at the two widths gives a line: its slope is the last
plate stage's charge per um of pfet width (the stage's nfets are half as wide), and its value at
zero width is the charge of the fixed logic, which holds the registers, delay steps, bias,
earlier driver stages and shifter drivers. The oscillator's current at the two lengths gives a
line in 1/L. ``characterise`` copies the rows into design/devices.csv beside the device rows.

``sizing.Evaluator.overhead`` takes the logic's static current plus the oscillator's current at
the candidate's resistor length as the constant current, and the logic's charge plus the plate
stage's charge per um times the candidate's pfet width as the charge a period, which the clock
turns into current. Between the supplies each figure is linear in VDD. A candidate with its
plate stage outside 10 to 20 um, its resistor outside 4 to 8 um or a supply outside 1.62 to
1.95 V is refused, not estimated. Only the core's switches and clamps add leakage from the
device table, because the measured static current already holds the phase generator's.

.. list-table:: Overhead per unit, from design/overhead.csv (``make overhead`` of the second drive-power cut, 60 runs in 26 minutes with eight at once on 8 cores)
   :header-rows: 1

   * - corner
     - VDD (V)
     - oscillator at L 4 um (uA)
     - oscillator at L 8 um (uA)
     - logic static (uA)
     - logic charge a period (pC)
     - plate stage charge a period (fC/um)
   * - tt
     - 1.62
     - 2.28
     - 1.18
     - 0.29
     - 1.65
     - 17.0
   * - tt
     - 1.8
     - 3.18
     - 1.68
     - 0.45
     - 1.83
     - 22.7
   * - tt
     - 1.95
     - 4.07
     - 2.21
     - 0.61
     - 2.09
     - 19.8
   * - ss_cold
     - 1.62
     - 1.68
     - 0.83
     - 0.26
     - 1.61
     - 16.9
   * - ss_cold
     - 1.8
     - 2.45
     - 1.22
     - 0.43
     - 1.79
     - 19.8
   * - ss_cold
     - 1.95
     - 3.21
     - 1.65
     - 0.61
     - 1.91
     - 27.1
   * - ss_hot
     - 1.62
     - 2.41
     - 1.30
     - 0.26
     - 1.69
     - 19.4
   * - ss_hot
     - 1.8
     - 3.21
     - 1.80
     - 0.39
     - 1.93
     - 20.7
   * - ss_hot
     - 1.95
     - 3.97
     - 2.30
     - 0.51
     - 2.14
     - 23.1
   * - ff_cold
     - 1.62
     - 2.14
     - 1.09
     - 0.31
     - 1.61
     - 17.3
   * - ff_cold
     - 1.8
     - 3.13
     - 1.60
     - 0.52
     - 1.82
     - 21.0
   * - ff_cold
     - 1.95
     - 4.16
     - 2.17
     - 0.74
     - 2.03
     - 20.6
   * - ff_hot
     - 1.62
     - 3.25
     - 1.78
     - 0.42
     - 1.79
     - 20.7
   * - ff_hot
     - 1.8
     - 4.35
     - 2.47
     - 0.59
     - 2.06
     - 22.1
   * - ff_hot
     - 1.95
     - 5.40
     - 3.15
     - 0.75
     - 2.30
     - 24.2

At tt and 1.8 V the logic's 1.83 pC a period is the charge of 1.02 pF, 5.96 uA at the sized
clock of 3.25 MHz, and the last plate stage at 10 um takes 0.23 pC, 0.74 uA. The first cut of
the drive power left the logic at 2.18 pC and the circuit before it took 2.82 pC; the issue's
schematic split had put 10.1 uA into it. The second cut draws the cell as five joined blocks,
halves the plate driver's earlier stages and low-side gates, and uses three bias pfets
(:doc:`phases`). The logic's charge rises by 27% from 1.62 to 1.95 V at tt, a little faster
than VDD (20%). Current straight through gates on slow edges would do that, but the runs do not
split the logic's charge by part. The study benches/study/overhead_split/split.py does, on the
schematic netlist (section Supply current of :doc:`phases`).

``kulpumpsizer predict`` with these figures gives the supply current of the extracted
oscillator, phase generator and core within 4.1% of the supply bench at every corner, at 1.62,
1.8 and 1.95 V and with 0 and 10 uA (:doc:`phases`, section Supply current, 30 runs of the
first drive-power cut). The worst point is ss_hot at 1.95 V with no load (17.58 against
16.89 uA). Most of that error is the oscillator's clock: at each run's own clock the bench
prints the prediction's error as idd_error_at_clock_pct, and it is within 1.0% at every point.
Before the cut the same comparison gave 4.0% and 1.2%. In CI the rows predict_idd_load (tt,
1.8 V, 10 uA) and predict_idd_idle (ff_hot, 1.95 V, no load) hold the error within 10%, and
overhead_idd_load and overhead_idd_idle hold the error at the bench's clock within 3% at the
same points.

Prediction
----------

``python3 -m kulpumpsizer predict --corner NAME`` prints vout_max_v, vout_mean_v, ripple_mv,
idd_ua and efficiency_pct for the design file, with ``--freq-mhz``, ``--load-ua``, ``--vdd`` and
``--cout-pf`` to override the point. A load above the drop-out load is reported as no start,
with exit status 1, and never as a drop.

The prediction was compared once with a second simulation. ``make study-drivers_ss_cold`` runs
benches/study/core_drivers.sp on the extracted sized core at ss, -40 C, 1.62 V and 2 MHz, with
first-cut kit-device drivers, ideal phases, 10 uA and 45.03 pF on VNEG (28 units at ss_cold),
and tests/test_predict_study.py holds ``predict --corner ss_cold --cout-pf 45.03`` to the
committed figures of that run within 15% of the simulated drop.

.. list-table::
   :header-rows: 1

   * - figure
     - run, nominal MIM
     - run, low MIM
     - predicted
   * - mean VNEG
     - -1.5096 V
     - -1.4926 V
     - -1.4988 V
   * - peak VNEG
     - -1.4926 V
     - -1.4758 V
     - -1.4797 V
   * - ripple
     - 28.2 mV
     - 27.8 mV
     - 33.4 mV
   * - efficiency
     - 72.8%
     - 72.1%
     - 68.1%

The study deck loads the kit's ss section, whose MIM is nominal, while the device table and the
prediction use the low MIM of ss_cold, so the committed comparison (+9.8% of the drop on the
mean, +10.2% on the peak) carries that difference. A copy of the run with the low MIM swapped in
(in build/predict_check, not committed) gives -4.8% and -2.7%. The model's nfet gate drive is
also high: the extracted GNA and GNB carry about 10 fF of wiring that the gate load leaves out,
so the run's gate swing is 0.97 V against 1.09 V predicted and the transfer resistance is about
twice the model's. The drop is dominated by I0 / (2 f C), so this moves it little, but it is why
the ripple is predicted 18% high. The predicted supply current holds 1 uA for the oscillator
and phase generator, which the run does not have.

Fit bench
---------

The locked rows fit_drop and fit_efficiency are judged by the fit bench (``python3 -m
kulpumpsizer bench fit``, a [[bench]] command of signoff on negpump_core at tt). It takes the
optimum of equation (6) for the design at tt and 1.8 V and runs the extracted core at half, one
and twice that clock through the first-cut drivers of benches/study/core_drivers.sp, from bench
phases at full plate swing (soft start would cap the current below the optimum, finding S1),
with 10 uA and the design's output capacitor on VNEG. Each run starts at the predicted mean,
settles for 16 periods and is measured over 8, and a run in which VNEG still moves by more than
5% of the drop over the window fails. The prediction is Evaluator.figures at the same clock with
soft start and the oscillator and phase generator left out, as the bench has neither. The
figures are from ``signoff sim signoff/negpump.toml fit --corner tt``, which took 3 min 16 s on 8
cores.

.. list-table::
   :header-rows: 1

   * - clock
     - drop, run (mV)
     - drop, predicted (mV)
     - efficiency, run (%)
     - efficiency, predicted (%)
   * - 0.624 MHz
     - 372.79
     - 374.04
     - 72.80
     - 73.11
   * - 1.25 MHz
     - 194.46
     - 193.17
     - 75.53
     - 76.49
   * - 2.5 MHz
     - 105.48
     - 102.82
     - 69.00
     - 70.68

The worst errors are 2.5% on the drop and 2.4% on the efficiency, against 15% for each row.

Errors
------

A limits file that is not TOML, a row the sizer needs that is missing, a kit other than sky130
in the limits file or a kit not under $PDK_ROOT (tests use the name nokit), a missing device
table, a table without one of the corners, and a specification that no candidate meets each
stop the sizer with a message that names the file and the item and exit status 2, and leave
the old design file as it was (tests/test_sizing.py).
