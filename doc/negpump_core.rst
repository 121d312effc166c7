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

Sizes are those of design/negpump.json, which ``python3 -m kulpumpsizer size`` writes (:doc:`model`).

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - between
   * - CA, CB
     - cap_mim_m3_1
     - 12 units of 30 by 30 um each
     - NA (top) and TA, NB and TB
   * - MPA, MPB
     - pfet_01v8, n-well at VSS
     - 12 / 0.3 um, 2 fingers
     - VSS and NA or NB, gate GPA or GPB
   * - MNA, MNB
     - nfet_01v8 in deep n-well
     - 4 / 0.3 um, 2 fingers
     - NA or NB and VNEG, gate GNA or GNB
   * - CPA, CPB
     - cap_mim_m3_1
     - 7.5 by 7.5 um
     - GPA (top) and SPA, GPB and SPB
   * - CNA, CNB
     - cap_mim_m3_1
     - 3.5 by 3.5 um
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
file that the netlist writer reads. The flying capacitors are one array of 4 rows of 6 units,
each row on one net, in the order A B B A from the bottom, so the array is common-centroid in
both directions. A 2 um strip of dummy capm rings the array and is tied to VSS on both plates.
The units of a row share one met3 bottom plate and keep 0.9 um between capm edges (capm.2a),
and the two B rows share one plate. Rows of different nets keep 1.5 um (capm.2b and Magic's
capm.11). Each row's plate reaches a column of via2 at one end, the left end for A and the
right end for B, and a 4 um met2 strip runs from there under the dummy strip to the met2 trunk
of its net. A 4 um met4 strap along the middle of each row lands on the via3 of its own units
and runs the same way to the met4 trunk. NA and TA have their trunks on the left, NB and TB on
the right. No strip, strap or trunk of one net passes over a unit of the other, because every
coupling between the A and B plates is switched through twice VDD each half period. The
extracted couplings are in :doc:`runs`, section Bottom-plate capacitance. No device is placed
under the flying array, because its plates swing.

Under the array, the pfet switches and pfet clamps share one n-well tied to VSS by a closed n+
ring, and the nfet switches and nfet clamps sit in one deep n-well island: a p+ ring to VNEG
on the isolated p-well, an n-well ring over the deep n-well edge with a closed n+ tap to VDD,
and an outer p+ ring to VSS. The switch pairs are interdigitated with a shared source, fingers
in the order A A B B for two fingers a device and A A B B B B A A for four. The island keeps
4.5 um from the pfet n-well (nwell.7). The four gate nets run on met2 tracks between the devices
and the coupling capacitors, and each coupling capacitor is moved along its row until a via
column over it keeps clear of the gate drops and of the island's VNEG and VDD drops.

The generator checks every net of the cell for opens and shorts on the drawn metal before it
writes the GDS, and fails on a net it could not complete. Sign-off runs the kit's DRC, LVS and
extraction on the written GDS.

Rules for the parts still to come
---------------------------------

The second review and the reviews of the rules that followed it (:doc:`design_review`) bind
parts that are not built yet. The runs behind them are the core studies of :doc:`runs`, which
drive the core from ideal sources.

Enable and disable
^^^^^^^^^^^^^^^^^^

- negpump_phases takes EN. While EN is low it holds the switch-gate phases P3 and P4 low, so
  every switch is off, and it holds both plates at VDD. With both plates high, NA and NB rest
  near VSS, above VNEG, while VNEG decays through a resistive load.
- EN passes two register stages clocked by the ring oscillator and is acted on at a
  half-period boundary. A disable completes the half-period in progress before the idle state
  is entered, and a pulse on EN that spans no boundary changes nothing.
- The ring keeps running after EN falls until the phase register has reached the idle state.
  EN starts the ring, and the first boundary is the end of the first full half-period that it
  produces.
- On enable from the idle state, TA falls first, and only then does P4 rise (MNA and MPB on).
  The sequence is fixed because the idle state is always the same.
- A power-on reset holds EN low inside the macro until VDD is up, and TA and TB stay low while
  VDD ramps. How the plates then reach VDD without forward-biasing the MPA and MPB drains, and
  how GPA and GPB are kept from rising with SPA and SPB during the ramp, are open.
- The load allowed on VNEG while EN is low must be stated in the datasheet. A load that pushes
  current into VNEG drives it above VSS once the pump stops, which forward-biases every junction
  on VNEG's side. A VNEG-to-VSS clamp that is on while EN is low is the alternative.

Soft start
^^^^^^^^^^

On every enable the plates swing between VDD and VDD - A, where

    A = min(VDD, max(0, 0.25 V - VNEG)),

and the shifter inputs of all four switches keep their full 0 to VDD swing. The idle level of
the plates is thus the top of their swing, and A grows as VNEG falls. The offset of 0.25 V must
stay between 0.20 and 0.28 V at every corner. Above that the junctions pass 0.3 V and MPA's
gate-drain voltage, which is close to the on level of GPA plus the offset, passes 2.05 V at the
fast corners. Below it the start-up current, about 2 f CA times the offset, no longer exceeds
20 uA at 2 MHz. A must fall to within 0.05 V of its final value within one clock period when
VNEG rises, so that the first counted edge after a short stays within 0.3 V. A first-order
tracker does this with a time constant of at most the clock period divided by
ln((VDD - 0.25)/0.05), taken at the fastest clock that the oscillator gives at that supply. This
is 63 ns at 4.5 MHz and 1.95 V (A falls by 1.70 V after a short), and 56 ns at 5.4 MHz and
1.62 V, the fast corner's clock at the low supply in finding S4. A slow rise is harmless and
only lengthens start-up.

With 1.04 nF on VNEG the pump takes 43 us to start at ss_cold. Any law that keeps every
junction within 0.3 V delivers at most about 2 f CA 0.3 V, so this start-up is judged on
stress and forward bias, and its t90 is reported.

Junction forward bias
^^^^^^^^^^^^^^^^^^^^^

The largest forward bias of any junction (forward_max_v) must stay at or below 0.3 V at every
corner on the start-up, disable, supply-ramp, re-enable and short benches. The report names the
junction and covers all eight drain junctions of the core and the p-well itself:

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
   * - isolated p-well to deep n-well
     - VNEG above VDD
     - diode into VDD

The last junction is in neither the schematic nor the extracted netlist, so the benches
measure it as the difference of VNEG and VDD.

On the short bench the limit applies from one period after VNEG is shorted, and the first
period is reported beside it. When the short hits, CA or CB holds the charge of a full swing
below VNEG. Only a low plate level that rises as fast as VNEG takes that charge away, and a
tracker with a lag of 60 ns already lets 1.28 V through in the first period.
