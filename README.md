# bandspread-cells

A Python library of transistor-level layout primitives for SKY130 and IHP SG13G2, and the blocks built from
them. The first block is the controllable delay line of a dithered-timing spread-spectrum clock generator,
after Kim, Kim and Jun, "Dithered Timing Spread Spectrum Clock Generation for Reduction of Electromagnetic
Radiated Emission from High-speed Digital System". A charge pump and a behavioural EMI model follow.

Every device is drawn by the library with `klayout.db`. Schematics are drawn in xschem with the project's own
`nch`, `nchlvt`, `pch`, `rpoly` and `cmim` symbols and mapped to the kit's devices by `python -m bandspread netlist`.
Sizes live in one table per kit in `bandspread/sizes.py`, which both the layout and the netlist read. A row
that gives a count of units is drawn in the schematic as a vector instance (`Cfloor_cap[2:0]`), and each unit is
written as a device of its own.

## Setup and use

On a machine with the tools below and `PDK_ROOT` pointing at the process kits:

    make        # every layout (build/KIT/gds) and netlist (build/KIT/netlist)
    make test   # pytest, then signoff run on every configuration in signoff/

`make test` extracts the SKY130 line first (`make extracted`) and holds each line's RC record against its layout
(`make rc-record`). `make lock-table` renews the lock bench's start table, `make noise-step` the trnoise step of the
jitter bench (`doc/noise_step_sky130.md`), `make jitter-check` holds the jitter bench against a second simulation at
one corner, and `make picture` draws the layout picture of the datasheet.

## Outside CI

CI signs off each line on its C extraction. A period of the line's RC netlist costs about 25 times one of the C
netlist, so the whole sign-off on RC takes about ten hours of CPU (618.6 CPU min for `make signoff-rc` at commit
1cc9795), against CI's budget of 120 minutes.

| command | what it does |
|---|---|
| `make signoff-rc` | the whole `signoff run` of the SKY130 line on its reduced RC netlist, on all cores, with its report in `build/signoff-rc/`; writes the record `signoff/rc/delay_line_sky130.toml`, which is committed |
| `make rc-extracted` | the line's RC extraction and its reduction |
| `make rc-check` | the reduction against the full RC netlist, every tap edge at three points |
| `make rc-shares` | what each group of the RC netlist's resistors costs |

The record holds the layout's digest. `make test` fails when the digest differs from the layout just built and
`signoff/pending` holds no `bandspread:rc_acceptance` row for the line, and when a row missed or not judged on RC
is not listed there as `bandspread:rc_acceptance:NAME/ROW`. A layout change is thus accepted again by `make signoff-rc`.
The digest covers the layout only: a change of bench, netlist or model that leaves the layout as it is does not
stale the record. A binding row that the configuration has and the record does not must be listed the same way.
The SKY130 line's floor changed after the RC run of commit 1cc9795, so its record no longer matches the layout and
the line is listed whole.

`.ci/run` does the same from a fresh checkout and an empty `HOME`, after installing the Python packages that the
code imports today (pytest, klayout, numpy).

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| xschem 3.4.7 | schematics and their netlists |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| ngspice 45 | the sizing study and the benches; on SG13G2 with the kit's PSP models as OSDI, from a `.spiceinit` that every run writes |

`signoff` is required. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything still failing is listed, with its reason, in `signoff/pending`, which CI prints.

`pyproject.toml` also names scipy and gdstk, which the plan lists. No code imports them yet, so CI does not
install them: scipy comes with the EMI model, and every layout is drawn and read with `klayout.db`
rather than gdstk.

## Contents

| path | contents |
|---|---|
| `bandspread/__main__.py` | the command line: `python -m bandspread build` and `python -m bandspread netlist` |
| `bandspread/sizes.py` | the size table of the delay line, one per kit |
| `bandspread/kits/` | one module per kit: layers, rule values keyed by rule name, the roles they take, devices, units |
| `bandspread/layout/drawing.py` | drawing helpers by role: contacts, vias, gate rows, implants, netlist lines of the drawn devices |
| `bandspread/layout/mos.py`, `device_array.py`, `guard_ring.py`, `poly_resistor.py`, `mim_capacitor.py` | the primitives, one module each |
| `bandspread/layout/plan.py` | the vertical plan and drawing steps that the stage and the bias share |
| `bandspread/layout/delay_stage.py`, `delay_bias.py`, `delay_line.py` | layouts of the delay stage, the bias and the whole line |
| `bandspread/layout/cells.py` | the cells that are built, their ports, and `build` of a cell's GDS |
| `bandspread/layout/picture.py` | PNG of a built layout in the kit's layer colours (`make picture`) |
| `bandspread/netlist/xschem.py` | xschem netlist to kit netlist |
| `bandspread/netlist/spice.py` | SPICE numbers with their scale letters |
| `bandspread/netlist/fingers.py` | the C-extracted line with each group of equal fingers as one device (`make extracted`), which the sign-off simulates |
| `bandspread/netlist/reduce.py` | the RC-extracted line with each resistor below 1e-3 of the conductance at both its nodes dropped where the resistors kept join its ends (`make rc-extracted`), and any group of resistors shorted |
| `bandspread/bench/line.py` | the `range` and `lock` command benches (`python3 -m bandspread.bench`), which drive one ngspice process in pipe mode; the lock holds the mean of the two tap 16 delays to one period |
| `bandspread/bench/jitter.py` | the `noise_static` and `jitter` command benches: the stage and bias noise densities from `.noise` at the lock point, trnoise sources set by `alterparam`, tap 16 against the ideal clock |
| `bandspread/bench/noise.py` | band power from `.noise` and from a sampled record, the white and 1/f fit, trnoise amplitudes, jitter in windows and its 95 % bound |
| `bandspread/netlist/noise.py` | one stage cut out of the flat extracted line, the bias devices by role, and the line with a trnoise source on every stage output and bias role |
| `bandspread/bench/edges.py` | crossings, edge pairing by edge number, settling, tap error, duty and supply current |
| `bandspread/bench/lock_search.py` | the lock search and the start table's rows |
| `bandspread/bench/lock_table.py` | the start table from a full search at every corner (`make lock-table`) |
| `bandspread/studies/sizing.py` | the schematic sizing study over the specification's corners, on settled edges (`make sizing`) |
| `bandspread/studies/floor_study.py` | floors of the bias at the bottom of the control range, the clocked floor and its alternatives |
| `bandspread/studies/tap_budget.py` | the tap error budget of the extracted line at one corner: the systematic terms, one device group's mismatch at a time, and the predicted worst of 40 samples |
| `bandspread/studies/lock_edges.py` | one sample of the sign-off locked on both edges of tap 16 and on the rising edge alone, the first held to a first-order estimate from the second |
| `bandspread/studies/device_mismatch.py` | the device mismatch table of starving devices, inverter and tap buffer (`doc/device_mismatch_sky130.md`) |
| `bandspread/studies/rc_line.py` | the shares of the RC line's resistance, and a reduced RC netlist held against the full one edge by edge (`make rc-shares`, `make rc-check`) |
| `bandspread/studies/noise_step.py` | the `noise_static` bench at every corner for each trnoise step of a fixed list (`make noise-step`) |
| `bandspread/studies/jitter_check.py` | the jitter bench against a deck written apart from it at one corner (`make jitter-check`) |
| `bandspread/studies/wiring.py` | wiring capacitance of the extracted stage against the sizing allowance (`make wiring`) |
| `bandspread/checks/layout.py` | dummies at both ends of every device row, and the layers under the MIM (capm.10 on SKY130), read from the GDS |
| `bandspread/checks/stretch.py` | stretch rows of a sign-off report that have no figure |
| `bandspread/checks/rc_record.py` | the record of the RC sign-off (`make signoff-rc`) and its check against the layout and the pending list (`make rc-record`) |
| `benches/` | the test circuit `line.sp` and the generated lock start table |
| `xschem/` | symbols, schematics and `xschemrc` |
| `signoff/` | configurations, locked limits, the pending list and the generated RC records (`signoff/rc/`) |
| `doc/` | the delay line datasheet, its layout picture, the design review table (`design_review.rst`) and the generated tables of the studies |

The generators name no kit's layers or rules. They draw on roles such as `diffusion`, `contact`, `local` (the
first conductor over the contacts), `route1` and `cut1` up the stack, and `mim_bottom`, `mim`, `mim_cut` and
`mim_top`, and they read rules such as `contact.size` or `cut2.enclosure_above_end`. Each kit module maps every
role in its `ROLES` table to its own layer or rule name. A kit that lacks an implant or the low-Vt layer
(`nplus`, `poly_block`, `low_vt`) maps it and its rules to None, and nothing is drawn for it. Other roles that a
kit does not have, such as the SG13G2 resistor layers or a rule its deck does not state, are named in its `LACKS`
tuple and mapped to None, where a layer draws nothing and a rule reads 0; the poly resistor is refused on a kit
without its body layer. Conductor and cut roles are numbered from the kit's `STACK`, so a stack with more levels
between the routing and the MIM plates gets more cuts. The vocabulary of roles is in `bandspread/kits/__init__.py`.

Contact columns, gate pads, rails and the guard ring take their widths from the rules of the contact, the first
cut and the local's minimum area, so the same code draws the 0.17 um contacts and cuts of SKY130 and the 0.16 um
contacts and 0.19 um vias of SG13G2. The few values that are the cells' choice rather than a rule, such as the
width of the bias rails, stand in each kit's `PLAN`. On SG13G2 the layers under a MIM are not judged by the
layout check, since that kit's DRC deck states no rule on them.
