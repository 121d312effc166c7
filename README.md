# kulpumpsizer

kulpumpsizer sizes, netlists and draws on-chip cross-coupled charge pumps on the SKY130 kit. Its first product is `negpump`, a -1X negative-rail pump for 1.8 V supplies built from nfet_01v8 in deep n-well, pfet_01v8 and cap_mim_m3_1. This release sizes the macro and draws three of its cells: the pump core, `negpump_core` (the two flying capacitors as one common-centroid MIM array, the four switches, and the gate shifters with their clamp pairs), the ring oscillator, `negpump_osc`, and the four-phase generator, `negpump_phases`, with the logic cells it is built from. The soft-start tracker of the phase generator and the top cell are not built yet.

## Setup and test

On a fresh machine, from the repository's root:

    make
    make test

`make` installs the Python packages the tool imports (numpy, scipy, pandas, matplotlib, pytest, klayout) with pip, then writes every netlist under build/cells and every layout under build/gds from design/negpump.json, and rebuilds the device table and the sized design under build/design, which sign-off compares with the committed ones. `make test` runs pytest and then `signoff run signoff/negpump.toml`. `make cells` refreshes the committed netlists in cells/ from the design, and `make wiring` the excerpt of the core's extracted wiring capacitance that tests/test_extracted.py holds to the plate-coupling bounds (`python3 -m kulpumpsizer plates` prints them). The tool's commands:

| command | what it does |
|---|---|
| `python3 -m kulpumpsizer characterise` | simulates single devices at the five locked corners into design/devices.csv, with the rows of design/overhead.csv |
| `python3 -m kulpumpsizer overhead` | draws negpump_phases at two plate-stage widths and negpump_osc at two resistor lengths, extracts them and measures their supply current per unit into design/overhead.csv (`make overhead`, 17 minutes with seven runs at once on 8 cores, outside CI) |
| `python3 -m kulpumpsizer size` | chooses the macro's sizes from the limits and the device table and writes design/negpump.json; `--load-ua`, `--vdd-min`, `--vdd-max` and `--pareto` |
| `python3 -m kulpumpsizer predict --corner NAME` | predicted output, ripple, supply current, the measured overhead's share of it (overhead_ua) and efficiency of the design at one corner |
| `python3 -m kulpumpsizer netlist`, `layout` | the cell netlists and layouts from the design |
| `python3 -m kulpumpsizer plates NETLIST` | the flying plates' couplings of an extracted core against their bounds |
| `python3 -m kulpumpsizer bench osc`, `bench fit` | the oscillator's bench at each corner and the core's fit bench at tt, run by signoff |
| `benches/phases.sp` with `bench phases_post` | the phase generator on the extracted core, clocked by the oscillator, and its gap measurement, run by signoff |
| `benches/supply.sp` with `bench supply_post` | the supply current of the oscillator, the phase generator's logic, its last plate stage and the core apart, in steady state, with the efficiency and the prediction's error, run by signoff |

`make sized` refreshes the committed device table and design, `make plots` the manual's plot, and `make crossings` runs the oscillator's bench at the crossings of the ranges outside CI (`signoff/crossings.toml`). `make study` runs the studies of benches/study, which drive the core alone from ideal sources; they are not part of sign-off or CI, and the page Recorded runs of the manual holds their figures.

## Tools needed

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification table |
| magic, netgen | called by signoff for DRC, extraction and LVS |
| klayout (the klayout.db module and the program) | layout generators, and the kit's DRC deck run by signoff |
| ngspice | simulation of the benches |
| the sky130A kit under $PDK_ROOT | models, rule decks and Magic's technology file |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints at the end. No package had to be replaced.

## Layout

| path | content |
|---|---|
| kulpumpsizer/ | the Python package: analysis model, device table, sizing, design file, netlist writer, area model, layout generators and router |
| design/ | devices.csv, the device table, and negpump.json, the macro's sizes, both written by the tool and committed |
| cells/ | cell netlists, written by `make cells` and compared with fresh ones by signoff |
| signoff/ | negpump.toml, the locked negpump.limits.toml, pending, and crossings.toml for the runs outside the locked corners |
| doc/ | reference manual pages, the design review and recorded runs |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere, tests/faults the planted faults |
