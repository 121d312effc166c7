Recorded runs
=============

Every figure on this page comes from the commands shown, run on 2026-12-23 on an 8-core machine
of the project's kind, with design/negpump.json as committed. The times, capacitances and area
were taken in the change that added the first pump core layout. The study figures were taken
in the change that gave every MOS finger of the netlist its source and drain areas. Runs marked
two cores were started under ``taskset -c 0,1``.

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
