Pump core
=========

negpump_core is the power stage of the negpump macro. Two flying capacitors, CA and CB, have
their bottom plates on the driven nodes TA and TB and their top plates on the pumped nodes NA
and NB. When TA is high, MPA clamps NA to VSS and CA charges to VDD. When TA falls, NA drops
to about -VDD and MNA passes its charge to VNEG. CB does the same half a period later. The
gates of the four switches are driven through MIM coupling capacitors from 0 to VDD phases, and
cross-coupled clamp pairs restore the off level of each gate: the pfet pair holds the high
level of GPA and GPB at VSS, and the nfet pair in the isolated p-well holds the low level of
GNA and GNB at VNEG. The plate drivers and the phase generator belong to negpump_phases.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - VDD
     - supply
     - deep n-well of the nfet island, through its n-well ring
   * - VSS
     - ground
     - substrate, pfet n-well, pfet sources, dummy capacitor plates
   * - VNEG
     - output
     - negative rail, nfet sources and isolated p-well
   * - TA, TB
     - input
     - bottom plates of CA and CB, driven between VSS and VDD
   * - SPA, SPB
     - input
     - shifter inputs of MPA and MPB, high turns the switch off
   * - SNA, SNB
     - input
     - shifter inputs of MNA and MNB, high turns the switch on

Every port is a pin on the bottom edge of the cell, labelled on its metal: TA and TB on met2,
the shifter inputs, VNEG and VDD on met3, VSS on met1.

Devices
-------

Sizes are those of design/negpump.json.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - between
   * - CA, CB
     - cap_mim_m3_1
     - 14 units of 30 by 30 um each
     - NA (top) and TA, NB and TB
   * - MPA, MPB
     - pfet_01v8, n-well at VSS
     - 24 / 0.3 um, 4 fingers
     - VSS and NA or NB, gate GPA or GPB
   * - MNA, MNB
     - nfet_01v8 in deep n-well
     - 8 / 0.3 um, 4 fingers
     - NA or NB and VNEG, gate GNA or GNB
   * - CPA, CPB
     - cap_mim_m3_1
     - 14 by 14 um
     - GPA (top) and SPA, GPB and SPB
   * - CNA, CNB
     - cap_mim_m3_1
     - 5 by 5 um
     - GNA (top) and SNA, GNB and SNB
   * - MCPA, MCPB
     - pfet_01v8, n-well at VSS
     - 1 / 0.3 um, 2 fingers
     - GPA to VSS gated by GPB, and the reverse
   * - MCNA, MCNB
     - nfet_01v8 in deep n-well
     - 1 / 0.3 um, 2 fingers
     - GNA to VNEG gated by GNB, and the reverse

Each MOS finger in cells/negpump_core.spice carries the source and drain areas and perimeters
of the drawn diffusion (ad, as, pd, ps), so that simulation of the schematic models the drain
junctions. A drain column of 0.28 um is shared by two fingers of one device and each end
column of 0.285 um is a source. The perimeters include the gate edges, as Magic books them.
LVS does not compare these values.

Layout
------

The layout is drawn by ``python3 -m kulpumpsizer layout`` with klayout.db from the same design
file that the netlist writer reads. The flying capacitors are one array of 4 by 7 units, ABBA
in both directions (rows A B B A B B A and B A A B A A B), with a 2 um strip of dummy capm
around it tied to VSS on both plates. Units on different bottom plates keep 1.5 um between
capm edges across a row and 1.775 um between rows, because each bottom plate reaches past its
capm for a row of via2 onto a met2 strip. Each row carries two 1 um met4 straps over the units,
one for NA and one for NB, and each unit has via3 only under the strap of its own net. The
straps and strips end in met4 and met2 trunks on the left (NA, TA) and right (NB, TB) of the
array. No device is placed under the flying array, because its plates swing.

Under the array, the pfet switches and pfet clamps share one n-well tied to VSS by a closed n+
ring, and the nfet switches and nfet clamps sit in one deep n-well island: a p+ ring to VNEG
on the isolated p-well, an n-well ring over the deep n-well edge with a closed n+ tap to VDD,
and an outer p+ ring to VSS. The switch pairs are interdigitated with a shared source, fingers
in the order A A B B B B A A. The island keeps 4.5 um from the pfet n-well (nwell.7). The four
gate nets run on met2 tracks between the devices and the coupling capacitors.

The generator checks every net of the cell for opens and shorts on the drawn metal before it
writes the GDS, and fails on a net it could not complete. Sign-off runs the kit's DRC, LVS and
extraction on the written GDS.

Rules for the parts still to come
---------------------------------

The second review and the review of the adopted rules (:doc:`design_review`) bind parts that
are not built yet. The runs behind them are the core studies of :doc:`runs`.

Enable and disable
^^^^^^^^^^^^^^^^^^

- negpump_phases takes EN. While EN is low it holds the switch-gate phases P3 and P4 low, so
  every switch is off, and it holds both plates high (TA and TB at VDD). With both plates
  high, NA and NB rest near VSS, above VNEG, while VNEG decays through its load.
- EN is sampled by the phase state register at a half-period boundary. A disable completes
  the half-period in progress before the idle state is entered, and an EN pulse shorter than
  one half-period changes no phase.
- On enable from the idle state, TA falls first, and only then does P4 rise (MNA and MPB on).
  The sequence is fixed because the idle state is always the same.
- A power-on reset holds EN low inside the macro until VDD is up, and TA and TB stay low while
  VDD ramps. How the plates then reach the idle state without forward-biasing the MPA and MPB
  drains is not settled yet.

Junction forward bias
^^^^^^^^^^^^^^^^^^^^^

The largest forward bias of any junction (forward_max_v) must stay at or below 0.3 V at every
corner on the start-up, disable, VDD-ramp, re-enable and short benches. The report names the
junction and covers all eight:

.. list-table::
   :header-rows: 1

   * - junction
     - forward when
     - parasitic device
   * - drains of MNA and MNB in the isolated p-well
     - NA or NB below VNEG
     - NPN to the deep n-well at VDD
   * - drains of MPA and MPB in the n-well
     - NA or NB above VSS
     - PNP to the substrate
   * - drains of MCNA and MCNB in the isolated p-well
     - GNA or GNB below VNEG
     - NPN to the deep n-well at VDD
   * - drains of MCPA and MCPB in the n-well
     - GPA or GPB above VSS
     - PNP to the substrate

On the short bench the limit applies from one period after VNEG is shorted, and the first
period is reported beside it. When the short hits, CA or CB holds the charge of a full swing,
and it is passed through the p-well junction whatever the drive does.

Soft start
^^^^^^^^^^

The plate drive amplitude follows the output, min(VDD, |VNEG| + 0.25 V), from the first edge
after enable, while the shifter inputs of all four switches keep their full 0 to VDD swing.
Started from VNEG at 0 V against 10 uA, this keeps every junction within 0.26 V and MPA within
2.00 V from gate to drain at ss_cold and ff_cold, and VNEG reaches 90% of its final value in
2.6 us (ss_cold) and 3.2 us (ff_cold). With VNEG shorted, the same law holds the junctions
within 0.25 V from one period after the short.

Applied to the nfet shifter inputs as well, the same law leaves the switches nearly off and
the pump never starts against 10 uA. A 2 us time ramp of every drive forward-biases the
junctions by 0.49 V, and full drive from the first edge overstresses MPA (2.54 V from gate to
drain at ff_cold).
