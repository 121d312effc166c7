# Supply split by device group

split.py reruns one point of the supply bench with the schematic netlist of negpump_phases in
place of the extracted one, and gives each device group its own 0 V source from VDD or VDDP.
The oscillator and the core stay extracted, because the schematic ring without wiring runs
about three times too fast. Its usage is in the script.

The two outputs are the runs at ff_hot, 1.95 V and no load:

| file | circuit | logic, schematic (uA) | logic, extracted bench (uA) |
| --- | --- | --- | --- |
| first_cut_ff_hot_1.95.txt | first drive-power cut, 3.5 MHz design | 5.23 | 13.22 |
| second_cut_ff_hot_1.95.txt | second drive-power cut, 3.25 MHz design | 4.07 | 10.94 |

The signs of the group currents are those of ngspice's source currents; their sizes are the
mean over the last five clock periods. One run takes about 20 minutes of one core.
