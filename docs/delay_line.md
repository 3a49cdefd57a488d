# Delay line, SKY130

The delay line has 16 current-starved inverting stages between tap 0 and tap 16, a front dummy stage driven by the
clock that gives tap 0, and a load dummy stage after stage 16. Each stage is an inverter with a starving pfet above
and a starving nfet below, followed by a minimum inverting tap buffer, so even taps are in phase with `clk` and odd
taps are inverted. The bias turns `vctrl` into the starving gate voltages `vbp` and `vbn`. This release has the
stage and the bias as signed-off cells; the whole line, its benches and its faults follow.

## Cells

| cell | ports, in order | devices |
|---|---|---|
| `delay_stage` | `in out tap vbn vbp vdd vss` | starve_p, inv_p, inv_n, starve_n, buf_p, buf_n |
| `delay_bias` | `clk vctrl vbn vbp vdd vss` | ctrl_n, diode_p, mirror_p, diode_n, charge_p, dump_n, floor_cap, dump_d, floor_n |

| net | connection |
|---|---|
| `vbp` | drain of ctrl_n (gate `vctrl`), diode_p, gate of mirror_p, drain of floor_n |
| `vbn` | drain of mirror_p, diode_n |
| `fx` | top plates of floor_cap, drains of charge_p and dump_n (gates `clk`) |
| `fd` | source of dump_n, diode dump_d, gate of floor_n |

At the top of the control range ctrl_n pulls `vbp` down and the starving gates sit close to the rails. At the
bottom, ctrl_n is off and the floor alone sets the current. The floor is referenced to the clock. While `clk` is
low, charge_p charges floor_cap to `vdd`. While `clk` is high, dump_n empties it into dump_d, a low-Vt nfet diode,
and floor_n mirrors the diode's average current onto `vbp`. That current is 3 C VDD f less the share that stays on
the capacitor at the diode's own Vgs, where C is one unit of 1.5 × 1.5 um, the unit of the stage's load
capacitor, so the floor follows the clock, the supply and the MIM capacitance of the stage load. Stage and bias
starving devices are ratioed 2 to 1 on both sides.

## Size table

W is the width of one finger. The table is `SIZES["sky130"]` in `bandspread/delay_line.py`; the layout and the
netlist are both written from it.

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| starve_n | 2.0 | 0.30 | 4 |
| starve_p | 4.0 | 0.30 | 4 |
| inv_n, buf_n | 0.42 | 0.15 | 1 |
| inv_p, buf_p | 0.84 | 0.15 | 1 |
| ctrl_n | 2.0 | 0.50 | 2 |
| diode_n | 2.0 | 0.30 | 2 |
| diode_p, mirror_p | 4.0 | 0.30 | 2 |
| charge_p, dump_n | 2.0 | 0.15 | 1 |
| dump_d, floor_n (nfet_01v8_lvt) | 5.0 | 1.0 | 2 |
| floor_cap (cap_mim_m3_1, three units) | 1.5 | 1.5 | |

The starving devices have 2.4 um² (nfet) and 4.8 um² (pfet) of gate area, four times that of the first probe's
devices, for matching.

## Sizing

The sizing and floor figures in this section and the next were taken with the former floor, the xhigh_po resistor
in series with a long nfet held on.

The sizing study simulates the schematic of the whole line with 1 fF on every stage node and the specification's
tap load on every tap. At each corner it sweeps `vctrl` over the control range in 13 steps, interpolates the
control voltage that gives one period from tap 0 to tap 16, runs the line there, and runs it once more at the
bottom of the range for four periods after ten periods of settling. Delays are read from the fourth rising edge
of tap 0 to the fourth of tap 16, which is the edge that it came from. The stage figures are stage 9, paired by
edge number.

    python -m bandspread.sizing --kit sky130 --jobs 4                    # commit 88bcc61
    python -m bandspread.sizing --kit sky130 --jobs 4 --allowance 1.5    # commit 88bcc61

| corner | fast (ns) | slow (ns) | lock vctrl (V) | rise - fall (ps) | supply (mA) | duty (%) | tap 16 at bottom (V) | slow, ninth edge (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 0.888 | 2.055 | 0.574 | 29.8 | 0.185 | 48.2 to 49.7 | -0.01 to 1.84 | 2.135 |
| tt_n40C_1v62 | 1.110 | 2.798 | 0.710 | 32.3 | 0.172 | 48.7 to 49.4 | -0.02 to 1.66 | 2.928 |
| tt_125C_1v80 | 0.911 | 1.770 | no lock | | | | -0.01 to 1.83 | 1.825 |
| tt_125C_1v62 | 1.070 | 2.112 | 0.483 | -23.2 | 0.177 | 49.7 to 50.4 | -0.01 to 1.65 | 2.169 |
| ss_n40C_1v80 | 1.103 | 2.482 | 0.707 | 28.4 | 0.189 | 49.0 to 49.6 | -0.02 to 1.84 | 2.585 |
| ss_n40C_1v62 | 1.412 | 3.390 | 0.777 | 22.2 | 0.182 | 49.1 to 50.1 | -0.03 to 1.67 | 3.546 |
| ss_125C_1v80 | 1.136 | 2.105 | 0.496 | -24.8 | 0.195 | 50.0 to 50.7 | -0.01 to 1.83 | 2.157 |
| ss_125C_1v62 | 1.357 | 2.571 | 0.622 | -24.5 | 0.178 | 50.3 to 50.7 | -0.01 to 1.65 | 2.627 |
| ff_n40C_1v80 | 0.739 | 1.731 | no lock | | | | -0.01 to 1.83 | 1.797 |
| ff_n40C_1v62 | 0.903 | 2.309 | 0.638 | 29.7 | 0.167 | 47.6 to 49.4 | -0.01 to 1.65 | 2.421 |
| ff_125C_1v80 | 0.755 | 1.578 | no lock | | | | -0.01 to 1.83 | 1.643 |
| ff_125C_1v62 | 0.876 | 1.831 | no lock | | | | -0.01 to 1.65 | 1.898 |

Duty is read on taps 0, 1, 8, 15 and 16. With 1.5 fF on every stage node, about what the drawn stage carries
(see Layout), the fast end rises to 1.559 ns at ss_n40C_1v62, the slow end lies between 1.825 ns (ff_125C_1v80)
and 5.872 ns (ss_n40C_1v62), the line locks at every corner but ff_n40C_1v80 and ff_125C_1v80, rise and fall
differ by 19.6 to 29.9 ps, the supply current is at most 0.216 mA, and tap 16 switches at full swing at the bottom
at every corner.

| rule | figure, 1 fF | result |
|---|---|---|
| fast end under 1.7 ns with margin | 1.412 ns at ss_n40C_1v62 | met, 17 % margin (8 % with 1.5 fF) |
| slow end over 2.3 ns | 1.578 ns at ff_125C_1v80; under 2.3 ns at 7 corners | missed, see Bottom of the control range |
| rise and fall of a stage within 1 % of the period (20 ps) | 22.2 to 32.3 ps | missed at every corner that locks |
| supply current at least 10 % inside 1 mA | 0.195 mA | met |
| clock passes at the bottom at ff_n40C_1v80 and both SS low-supply corners | full swing, ninth edge at 1.797, 3.546 and 2.627 ns | met, and at the other nine corners |
| starving devices about four times the probe's W·L | 2.4 and 4.8 um² | met |

Rise minus fall is positive at -40 °C and negative at 125 °C, by about the same amount, so no fixed ratio of the
pfet to the nfet side brings both inside 20 ps. Two changes were tried at tt_n40C_1v62 and tt_125C_1v62. A wider
inverter pfet (1.26 um) moves rise minus fall from 32.3 and -23.2 ps to 13.3 and -51.2 ps. Starving nfets as wide as
the pfets (8 fingers, with 2 in diode_n) give 23.4 ps when cold, and the line no longer reaches one period at
tt_125C_1v62. The spread of about 55 ps between the temperatures stays in both.

    python -m bandspread.sizing --corners tt_n40C_1v62,tt_125C_1v62,ss_n40C_1v62,ff_n40C_1v62 --jobs 3 --set inv_p.w=1.26                        # commit aa5f885
    python -m bandspread.sizing --corners tt_n40C_1v62,tt_125C_1v62,ss_n40C_1v62,ff_n40C_1v62 --jobs 4 --set starve_n.nf=8 --set diode_n.nf=2    # commit aa5f885 The judges of this are the tap error and duty rows of the lock
bench, which comes with the whole line. The duty figures above are inside 47.6 to 50.7 %.

## Bottom of the control range

At the bottom of the range the line must be slower than 2.3 ns and still pass the clock at every corner. A
current-starved stage stops passing the clock once its edges grow to about half a period: its internal nodes no
longer settle between edges, the delay of an edge starts to depend on the one before, and the pulses narrow along
the line until tap 16 stops. The first edges after the operating point still cross all 16 stages, which is why
the study reads the bottom on late edges and on the swing of tap 16 (second review, case 3). With the first size
table's inverters and a resistor of 20 um alone, the third rising edge at ff_n40C_1v80 reached tap 16 after
2.798 ns, while the fifteenth never did and the last stage node only moved between 1.22 and 1.85 V:

    python -m bandspread.floor_study --corners ff_n40C_1v80 --jobs 1 --set inv_n.w=1.0 --set inv_p.w=2.0 resistor:20    # commit da5f9d4

The floor study replaces the floor leg and reads the bottom of the range on the third and fifteenth rising edge.
A probe with an ideal current in place of the leg shows the window. At 3 uA the line passes at every corner, but
only with 2.10 to 3.63 ns, and at 2.5 uA it already stops at six corners. The floor current must therefore stay
within about 20 % of 3 uA over all corners to meet 2.3 ns everywhere, while a resistor's current moves by a factor
of three over process, supply and temperature.

    python -m bandspread.floor_study --kit sky130 --jobs 2 current:2.5 current:3 resistor:16 resistor:24 series:10:8 reference:22    # commit e6e63cf

Fifteenth-edge delay in ns, or "stops" where the last stage node does not swing to within 10 % of both rails in
the last 10 ns:

| floor leg | tt_n40C_1v80 | tt_n40C_1v62 | tt_125C_1v80 | tt_125C_1v62 | ss_n40C_1v80 | ss_n40C_1v62 | ss_125C_1v80 | ss_125C_1v62 | ff_n40C_1v80 | ff_n40C_1v62 | ff_125C_1v80 | ff_125C_1v62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ideal 2.5 uA (probe) | stops | stops | 2.162 | 2.387 | 5.323 | 5.928 | 2.403 | 2.745 | stops | stops | stops | 2.232 |
| ideal 3 uA (probe) | 2.774 | 3.240 | 2.101 | 2.276 | 3.056 | 3.625 | 2.319 | 2.625 | 2.614 | 2.984 | 2.111 | 2.144 |
| resistor 16 um | 1.987 | 2.671 | 1.428 | 1.692 | 2.414 | 3.257 | 1.755 | 2.115 | 1.643 | 2.167 | 1.198 | 1.389 |
| resistor 24 um | 2.421 | 3.225 | 1.661 | 1.950 | 2.906 | 5.890 | 2.006 | 2.403 | 2.048 | 2.683 | 1.424 | 1.631 |
| resistor 10 um and nfet 8 um (chosen) | 2.165 | 2.993 | 1.858 | 2.208 | 2.632 | 3.640 | 2.191 | 2.668 | 1.818 | 2.471 | 1.677 | 1.939 |
| threshold-referenced loop, resistor 22 um | stops | stops | 2.051 | stops | stops | stops | stops | stops | 10.814 | stops | 2.075 | 2.015 |

Three attempts were made on the slow end. The first two were also run with 1.5 fF on every stage node, which is
what the drawn stage carries:

    python -m bandspread.floor_study --kit sky130 --jobs 6 current:2 current:2.5 current:3 resistor:16 resistor:20 resistor:24 series:12:10 series:12:12 reference:16 reference:22    # commit 77699f4
    python -m bandspread.floor_study --kit sky130 --jobs 7 --allowance 1.5 series:12:10 series:10:8 series:8:8 series:10:10 series:12:8                                       # commit 74699aa

| attempt | floor leg | slowest corner, 1 fF | slowest corner, 1.5 fF | why it falls short |
|---|---|---|---|---|
| 1 | xhigh_po resistor alone, 16 to 24 um | 1.424 ns at ff_125C_1v80 with 24 um | not run | the resistor's temperature coefficient and the falling source-gate voltage of diode_p make the hot corners three times faster than ss_n40C_1v62 |
| 2 | resistor in series with an nfet held on | 2.019 ns at ff_125C_1v80 with 12 um and 12 um, the last stage node down to 0.14 V only at ss_n40C_1v62 | 1.960 ns at ff_125C_1v80 with 10 um and 8 um; legs of 12 um and 10 um or more stop the clock at ss_n40C_1v62 | temperature is nearly cancelled, but the nfet adds its own process spread |
| 3 | threshold-referenced loop of low-Vt devices with the resistor | 2.015 ns at ff_125C_1v62, with the line stopped at most corners | not run | the loop's current still rises by a factor of two towards the hot and fast corners |

The chosen leg, 10 um and 8 um, passes the clock at all twelve corners with both 1 fF and 1.5 fF. The slow-end row
stays open. Its best figure is 1.960 ns at ff_125C_1v80 for the drawn stage (1.5 fF), and 1.677 ns with 1 fF. With
1 fF the line does not reach one period at the bottom of the range at ff_n40C_1v80, ff_125C_1v80, ff_125C_1v62 and
tt_125C_1v80, and with 1.5 fF at ff_n40C_1v80 and ff_125C_1v80. A floor that follows the stage over corners, such
as a replica bias, is the next step.

## Mismatch

The mismatch probe runs the line at the lock voltage of the sizing study with the kit's mismatch models and reads
the delay of every stage on one rising and one falling edge. Its spread is taken about the mean of each edge, so
the rise and fall difference stays out. A run without the mismatch models gives the spread that the line's own
settling adds.

    python -m bandspread.mismatch_probe --kit sky130 --seeds 1,2,3,4 --jobs 6 ff_n40C_1v62:0.638 ss_n40C_1v62:0.777 ss_125C_1v62:0.622              # commit e6e63cf
    python -m bandspread.mismatch_probe --kit sky130 --nominal --seeds 1 --jobs 3 ff_n40C_1v62:0.638 ss_n40C_1v62:0.777 ss_125C_1v62:0.622      # commit e6e63cf

| corner | vctrl (V) | stage delay (ps) | sigma, 4 samples (% of period) | sigma without mismatch (% of period) |
|---|---|---|---|---|
| ff_n40C_1v62 | 0.638 | 145.7 | 0.706 | 0.219 |
| ss_n40C_1v62 | 0.777 | 122.0 | 0.452 | 0.038 |
| ss_125C_1v62 | 0.622 | 130.2 | 0.595 | 0.045 |

The spread at FF is half as large again as at SS, as the second review's case 1 expects, because the line is
starved hardest there to lock. With both ends held by the lock, the middle tap moves by about twice the stage
spread, 1.3 % of the period at ff_n40C_1v62 and 0.9 % at ss_n40C_1v62, so 40 samples of 32 values are likely to
exceed 2 % at both. With the first table's inverters (1.0 and 2.0 um) the spread at ss_n40C_1v62 was about half
as large, so the minimum inverters, which the bottom of the range needs, now set the mismatch. The 40-sample row
and a project row at ff_n40C_1v80 come with the lock bench.

## Layout

Each cell is drawn in its own substrate guard ring for this release. Every device row ends in a dummy at both
sides, and every port is labelled on metal in the top cell.

| cell | size (um) | area (um²) | drc | lvs | pex |
|---|---|---|---|---|---|
| delay_stage | 5.18 × 11.66 | 60.399 | pass | pass | pass |
| delay_bias | | 207.51 | pass | pass | pass |

Figures from `signoff run signoff/delay_line_sky130.toml` at commit e6e63cf.

The stage node of the line is this stage's `out` joined to the next stage's `in`. In the extracted stage
(`make wiring`, commit e6e63cf) `out` carries 0.857 fF and `in` 0.591 fF, 1.448 fF together, against the 1 fF
allowance of the sizing study, so the allowance is not met by this layout. Most of it sits on the gate and drain
columns of the inverter and the tap buffer rather than on the runs between stages. The sizing study with 1.5 fF
above shows what the drawn stage gives, and the floor leg was chosen to pass the clock with it.
