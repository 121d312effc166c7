Phase generator
===============

negpump_phases makes the four phases of the pump core from the clock of negpump_osc, and drives
the core's plates and shifter inputs. CLK high is the A half period (MNA and MPB on, TA low) and
CLK low is the B half period (MPA and MNB on, TB low). At every clock edge the switches that were
on turn off at once, the plates move one delay step later, and the switches of the new half
period turn on one further step later. The steps are current-limited inverters, so the dead time
does not depend on the clock. The devices come from ``kulpumpsizer.phases.circuit``, which both
the netlist writer and the layout generator read. The circuit is the schematic of the phase
study (benches/study/phases/README.md) with a shorter bias stack.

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
   * - CLK
     - input
     - clock of negpump_osc
   * - EN
     - input
     - high runs the pump, synchronised inside the cell
   * - TA, TB
     - output
     - bottom plates of CA and CB, between VDD and VSR, both at VDD while idle
   * - SPA, SPB
     - output
     - shifter inputs of MPA and MPB, 0 to VDD, high while idle
   * - SNA, SNB
     - output
     - shifter inputs of MNA and MNB, 0 to VDD, low while idle
   * - KEEP
     - output
     - high until the phase register is idle, to the KEEP input of negpump_osc
   * - VSR
     - input
     - low rail of the plate drivers, the soft-start rail; held at VSS until the tracker is
       built into the cell

Timing
------

One period in steady state, with one delay step t between events (not to scale)::

    CLK    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾
    P3     ‾‾‾\____________________________________/‾‾‾‾‾‾‾‾‾‾\____   MPA, MNB on
    TA     ‾‾‾‾‾‾‾‾\_________________________\__/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    TB     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
    P4     ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________   MNA, MPB on
               |<-t->|<-t->|

P3 falls with the falling request at the clock edge, the plates move one step later, and P4
rises one step after that; the falling edge of CLK mirrors the sequence. P3 and P4 are never
high together.

Enable and disable
^^^^^^^^^^^^^^^^^^

EN passes two registers clocked on the rising edge of CLK. The phase register then starts
with an A half period, TA first, at the third rising edge after EN rises, and stops after a B
half period at the third rising edge after EN falls, so every run is a whole number of periods.
KEEP stays high from the first register until the phase register is idle, so the ring runs on
until then. A pulse on EN that spans no rising edge changes nothing. The power-on reset holds
every register clear and both plates low until the delay bias runs.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - group
     - content
   * - registers
     - four transmission-gate master-slave registers (sync 1, sync 2, run A, run B), cleared
       by the power-on reset
   * - phase delay buffer
     - two delay steps a side, each a slow current-limited inverter on a gate load followed by
       a current-limited inverter that squares its edge
   * - bias
     - two pfets of 0.42 / 16 um with their gates on VSS into an nfet diode (VBN), mirrored
       into a pfet diode (VBP)
   * - power-on reset
     - a hold capacitor charged by a copy of the bias current, and an inverter with feedback
   * - plate drivers
     - tapered chains of 1 / 2, 2 / 4 and 10 / 20 um (nfet / pfet) at L 0.3 um, the last
       nfet's source on VSR
   * - shifter drivers
     - two stages of 0.42 / 0.84 and 1 / 2 um at L 0.3 um between VDD and VSS

The logic gates are the project's own cells phases_inverter, phases_nand, phases_nor,
phases_register and phases_limited_inverter. Each is drawn from the same builder as the
generator and passes DRC, LVS and extraction on its own. The generator itself is drawn flat
from those devices in one pfet row and one nfet row. The long-channel bias and reset devices
are placed at the right end, because placed first they pushed the pfet row 150 um ahead of the
nfet row and stretched every logic net after them.

Layout
------

The cell is drawn by the row generator (kulpumpsizer/layout/rows.py). It uses met1 to met3, so
it can't sit under the output capacitor, whose bottom plate is met3. The top cell will place it
beside the capacitor arrays.
