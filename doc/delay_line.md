# Delay line

The delay line has 16 current-starved inverting stages between tap 0 and tap 16, a front dummy stage driven by the
clock that gives tap 0, and a load dummy stage after stage 16. Each stage is an inverter with a starving pfet above
and a starving nfet below, a MIM load capacitor on its output on SKY130, and an inverting tap buffer, so even taps are
in phase with `clk` and odd taps are inverted. The bias turns `vctrl` into the starving gate voltages `vbp` and
`vbn`, with a floor current referenced to the clock at the bottom of the control range. Both kits take the same
schematics and topology; the size table is per kit, and SG13G2 places no load capacitor. This release has the whole
line on SKY130 (500 MHz, 1.8 V), signed off with its range and lock benches and its planted faults, and the stage and
the bias as cells on SG13G2 (1 GHz, 1.2 V), whose line follows.

## Cells

| cell | ports, in order | devices |
|---|---|---|
| `delay_stage` | `in out tap vbn vbp vdd vss` | starve_p, inv_p, inv_n, starve_n, buf_p, buf_n, load_cap |
| `delay_bias` | `clk vctrl vbn vbp vdd vss` | ctrl_n, diode_p, mirror_p, diode_n, charge_p, dump_n, floor_cap, dump_d, floor_n |

| net | connection |
|---|---|
| `out` | inverter drains, buffer gates, top plate of load_cap where it is placed (bottom plate on `vss`) |
| `vbp` | drain of ctrl_n (gate `vctrl`), diode_p, gate of mirror_p, drain of floor_n |
| `vbn` | drain of mirror_p, diode_n |
| `fx` | top plates of floor_cap, drains of charge_p and dump_n (gates `clk`) |
| `fd` | source of dump_n, diode dump_d, gate of floor_n |

At the top of the control range ctrl_n pulls `vbp` down and the starving gates sit close to the rails. At the
bottom ctrl_n is off and the floor alone sets the current. While `clk` is low, charge_p charges floor_cap to `vdd`.
While `clk` is high, dump_n empties it into the diode dump_d, and floor_n mirrors the diode's average current onto
`vbp`. The floor is then about C (VDD - Vgs) f times the mirror's ratio, where C is floor_cap and Vgs is the
diode's, so it follows the clock and the MIM capacitance over the corners.

On SKY130 dump_n, dump_d and floor_n are low-Vt nfets, and a load capacitor makes the stage node heavy against the internal
nodes between the starving devices and the inverter, so the stage does not run on charge shared with them at low
current. It is the kit's MIM capacitor rather than a MOS capacitor, because a MOS capacitor doubles the rise and
fall imbalance (stage rework review). SG13G2 has one thin-oxide nfet, which takes both the `nch` and the `nchlvt`
symbol. Every fF on its stage node cost about 43 ps of fast end in the probes of the stage rework review (SR-4),
so its table gives the load capacitor a count of 0, and the netlist and the layout leave it out.

Commands recorded here with a commit from before the package was split into sub-packages name the modules as they
stood at that commit. `bandspread.sizing` and `bandspread.floor_study` are now under `bandspread.studies`, and
`bandspread.picture` is `bandspread.layout.picture`. `bandspread.mismatch_probe` was retired at commit de6551d
(SKY130, Mismatch).

## SKY130

### Size table

W is the width of one finger. The table is `SIZES["sky130"]` in `bandspread/sizes.py`; the layout and the
netlist are both written from it.

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| starve_n | 2.0 | 0.30 | 8 |
| starve_p | 4.0 | 0.30 | 8 |
| inv_n | 0.84 | 0.15 | 2 |
| inv_p | 1.68 | 0.15 | 2 |
| buf_n | 1.26 | 0.15 | 1 |
| buf_p | 2.52 | 0.15 | 1 |
| load_cap (cap_mim_m3_1) | 1.06 | 1.06 | |
| ctrl_n | 2.0 | 0.50 | 2 |
| diode_n | 1.6 | 0.30 | 2 |
| diode_p, mirror_p | 4.0 | 0.30 | 2 |
| charge_p | 2.0 | 0.15 | 1 |
| dump_n (nfet_01v8_lvt) | 2.0 | 0.15 | 1 |
| floor_cap (cap_mim_m3_1, four units) | 1.5 | 1.5 | |
| dump_d (nfet_01v8_lvt) | 5.0 | 1.0 | 2 |
| floor_n (nfet_01v8_lvt) | 5.0 | 3.0 | 4 |

floor_n has two thirds of the diode's W/L, and at 3.0 um against the diode's 1.0 um it sits lower in threshold
(the kit's reverse short-channel effect), which raises its share of the diode's current more at -40 °C than at
125 °C. dump_n is low-Vt so that it empties floor_cap into dump_d at SS, -40 °C and 1.62 V, where a regular nfet
with its source at the diode left 0.81 V on the capacitor (Bottom of the control range). Each starving pfet is four times diode_p, and each starving nfet five times diode_n, which lets
the nfets carry more current than the pfets at the cold corners, where the extracted line otherwise lost its pulses
at the bottom of the range (Bottom of the control range). One floor unit is
5.47 fF at the nominal model and one load capacitor 2.93 fF: the model takes 25 nm off its width and its length and counts 2 fF/um²
of area and 0.19 fF/um of perimeter. The starving devices have 4.8 um² (nfet) and 9.6 um² (pfet) of gate area.
The tap buffer is three times the width and the load capacitor half the area that they had before commit de6551d
(0.42 and 0.84 um, 1.5 × 1.5 um), sized from the tap error budget (Mismatch of the whole line).

### Sizing

The sizing study simulates the schematic of the whole line with the MIM devices at the corner's capacitor model,
3.1 fF of wiring on every stage node (the drawn stage of that commit, see Layout; 3.2 fF since commit 8e31c32)
and the specification's tap load on every tap.
At each corner it sweeps `vctrl` over the control range in 13 steps and reads each point after 20 periods. It
interpolates the control voltage that gives one period from tap 0 to tap 16 and runs the line there. It runs the
top of the range for 20 periods and the bottom for 100. Delays are read by following one rising edge of tap 0
through every tap to tap 16, each tap at its next crossing, so no edge count is needed while the line settles.
A delay counts as settled when two successive periods agree within 0.1 % of the period.

    python -m bandspread.sizing --kit sky130 --jobs 3    # commit b365bd9

The decks set `wnflag`, so that a device of several fingers takes the model bin of one finger, as the kit's own
testbenches do. Runs before commit b365bd9, the floor study and the retired mismatch probe among them, took the bin of
the whole width, and their figures rank designs but are not the present line's. The sign-off figures of the
extracted line are in Sign-off.

| corner | fast (ns) | slow (ns) | lock vctrl (V) | rise - fall (ps) | supply (mA) | duty, taps 0 1 8 15 16 (%) |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 0.902 | 3.207 | 0.773 | 27.8 | 0.490 | 49.3 to 50.2 |
| tt_n40C_1v62 | 1.163 | 4.039 | 0.807 | 30.1 | 0.456 | 49.7 to 49.9 |
| tt_125C_1v80 | 0.956 | 2.724 | 0.656 | -21.7 | 0.533 | 50.3 to 50.8 |
| tt_125C_1v62 | 1.143 | 3.031 | 0.693 | -19.1 | 0.470 | 50.5 to 50.6 |
| ss_n40C_1v80 | 1.116 | 3.336 | 0.828 | 30.3 | 0.540 | 50.0 to 50.4 |
| ss_n40C_1v62 | 1.472 | 4.580 | 0.884 | 31.6 | 0.518 | 49.6 to 51.2 |
| ss_125C_1v80 | 1.167 | 2.742 | 0.713 | -11.0 | 0.553 | 51.1 to 51.4 |
| ss_125C_1v62 | 1.411 | 3.171 | 0.771 | -7.7 | 0.511 | 50.9 to 51.6 |
| ff_n40C_1v80 | 0.738 | 3.211 | 0.739 | 20.5 | 0.463 | 48.3 to 50.0 |
| ff_n40C_1v62 | 0.928 | 3.855 | 0.772 | 21.2 | 0.424 | 48.9 to 49.5 |
| ff_125C_1v80 | 0.796 | 2.966 | 0.629 | -36.2 | 0.554 | 49.4 to 50.0 |
| ff_125C_1v62 | 0.939 | 3.089 | 0.651 | -33.8 | 0.464 | 49.7 to 50.0 |

Tap 16 swings rail to rail at the bottom of the range at every corner, past each rail by 0.02 V at most.

| rule | figure | result |
|---|---|---|
| fast end at most 1.615 ns | 1.472 ns at ss_n40C_1v62 | met |
| slow end at least 2.415 ns | 2.724 ns at tt_125C_1v80 | met |
| slow end below 4.0 ns | 4.580 ns at ss_n40C_1v62, 4.039 ns at tt_n40C_1v62 | missed at both |
| line passes the clock at the bottom, full swing, settled edges | every corner, without mismatch and with a 50 % clock | met; under mismatch and off a 50 % clock see Bottom of the control range |
| lock to one period inside the control range | 0.629 to 0.884 V | met at every corner |
| supply current at most 0.9 mA | 0.554 mA at ff_125C_1v80 | met |
| third edge within 0.1 % of the period of the settled delay, top of the range | 0.04 % at ss_125C_1v62 | met |
| the same at the bottom of the range | 189 to 462 % of the period | missed, see Settling |

Rise minus fall of a stage is positive when cold and negative when hot, so it is judged by the tap error and duty
rows of the lock bench on the whole line.

The table above is the line of commit b365bd9, with a one-finger inverter of 3.36 and 1.68 um; the study was not
run again on the two-finger inverter of commit 8e31c32 or the buffer and capacitor of commit de6551d. The sizing
study on the RC extraction of the drawn stage and bias is not built. In its place the range and lock benches were
run on the full RC netlist of the whole line (Extraction) at all twelve corners, commit de6551d:

    signoff sim signoff/delay_line_sky130.toml range --corner <all twelve> -j 6 --out build/rc_range \
        -D line_extracted=build/sky130/extracted-rc/delay_line.spice -D line_parasitics=rc
    signoff sim signoff/delay_line_sky130.toml lock --samples 0 -j 6 --out build/rc_lock \
        -D line_extracted=build/sky130/extracted-rc/delay_line.spice -D line_parasitics=rc

The range run took 10 min 1 s of wall time and 53.7 user CPU minutes, the lock run 27 min 6 s and 148.2 user CPU
minutes.

| corner | fast (ns) | slow (ns) | lock vctrl (V) | tap error, worst (%) | duty (%) | supply (mA) | lock periods |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 1.066 | 2.893 | 0.769 | 0.91 | 48.9 to 49.8 | 0.550 | 44 |
| tt_n40C_1v62 | 1.344 | 3.611 | 0.808 | 0.61 | 49.1 to 49.9 | 0.509 | 51 |
| tt_125C_1v80 | 1.104 | 2.527 | 0.653 | 0.53 | 49.2 to 50.4 | 0.615 | 51 |
| tt_125C_1v62 | 1.303 | 2.838 | 0.697 | 0.18 | 49.4 to 50.5 | 0.535 | 49 |
| ss_n40C_1v80 | 1.284 | 3.029 | 0.814 | 0.70 | 49.0 to 50.1 | 0.582 | 42 |
| ss_n40C_1v62 | 1.655 | 4.503 | 0.890 | 0.34 | 48.7 to 50.8 | 0.557 | 58 |
| ss_125C_1v80 | 1.314 | 2.580 | 0.710 | 0.32 | 49.3 to 50.6 | 0.615 | 56 |
| ss_125C_1v62 | 1.569 | 3.010 | 0.782 | 0.17 | 49.4 to 50.6 | 0.566 | 65 |
| ff_n40C_1v80 | 0.908 | 2.833 | 0.732 | 0.99 | 48.6 to 50.0 | 0.532 | 71 |
| ff_n40C_1v62 | 1.117 | 3.421 | 0.763 | 0.81 | 49.1 to 49.7 | 0.481 | 54 |
| ff_125C_1v80 | 0.947 | 2.665 | 0.624 | 0.74 | 48.8 to 50.5 | 0.668 | 71 |
| ff_125C_1v62 | 1.105 | 2.845 | 0.649 | 0.40 | 49.2 to 50.5 | 0.547 | 60 |

| rule | figure on RC | result |
|---|---|---|
| fast end at most 1.615 ns | 1.655 ns at ss_n40C_1v62 | missed by 40 ps |
| fast end at most 1.7 ns (the row) | 1.655 ns at ss_n40C_1v62 | met at every corner |
| slow end at least 2.415 ns | 2.527 ns at tt_125C_1v80 | met at every corner |
| slow end below 4.0 ns | 4.503 ns at ss_n40C_1v62 | missed there, met at the other eleven |
| lock inside the control range | 0.624 to 0.890 V | met at every corner |
| supply current at most 0.9 mA, the bias's own current counted | 0.668 mA at ff_125C_1v80 | met |
| systematic tap error at most 0.6 % | 0.99 % at ff_n40C_1v80; 0.91, 0.81, 0.74, 0.70 and 0.61 % at tt_n40C_1v80, ff_n40C_1v62, ff_125C_1v80, ss_n40C_1v80 and tt_n40C_1v62 | missed at six corners |
| line drawn under 4000 um² | 2930.3 um² (Whole line) | met |

The RC line is 11 to 17 % slower at the top than the C line of the sign-off at the same commit (Sign-off), and its
supply current at the lock lies within 3 % of the C line's. The systematic tap error is largest at the cold and fast
corners, as on C (Mismatch of the whole line).

Three attempts at the fast end on RC are recorded in Extraction: the straps (1.848 ns), the rails and the bias's bars
(1.761 ns) and the two-finger inverter (1.680 ns). What is left is mostly contact resistance in the internal nodes
(96 ps) and the stage nodes (63 ps); the next step is the internal node as shared diffusion, the starving device and
the inverter finger in one active strip, which no contact then interrupts.

### Bottom of the control range

At the bottom the line must be slower than 2.3 ns, below two periods, and still pass the clock at every corner.
On the C extraction it does so in `signoff run` at commit f574d8b at all twelve corners without mismatch, and on 40
mismatch samples at ss_n40C_1v62 and at ss_125C_1v62, with a 50 % clock (Under mismatch and off a 50 % clock).
A probe with an ideal floor current shows why a fixed current cannot do it with the drawn stage: at 10 uA the
line stops at seven corners, all six at -40 °C among them. A starved stage crosses its neighbour's threshold
rather than mid-rail, so at a given current its delay follows the thresholds, and even at a current referenced to
the clock and the supply (`clock:3:vdd`) the -40 °C corners are 24 to 36 % slower than the 125 °C ones at the
same process and supply. A resistor's current moves the other way (earlier attempts below).

The floor study replaces the bias's floor by a variant and reads the bottom of the range as the sizing study does.

    python -m bandspread.floor_study --kit sky130 --jobs 7 design    # commit 0cecdd0
    python -m bandspread.floor_study --kit sky130 --jobs 4 design dump:3 dump:5 charge:3 follow:1 clock:3:vdd clock:9:vgs current:10 series:10:8    # commit 0b21d8b

At commit 0b21d8b floor_n was 1.0 um long; the variants other than the design replace the whole floor.
Settled delay in ns, or "stops" where the last stage node swings by less than 1 V in the last four of 100 periods:

| floor | tt_n40C_1v80 | tt_n40C_1v62 | tt_125C_1v80 | tt_125C_1v62 | ss_n40C_1v80 | ss_n40C_1v62 | ss_125C_1v80 | ss_125C_1v62 | ff_n40C_1v80 | ff_n40C_1v62 | ff_125C_1v80 | ff_125C_1v62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| design, floor_n 1.15 um (0cecdd0) | 3.184 | 3.988 | 2.470 | 2.750 | 3.290 | 4.456 | 2.553 | 2.955 | 3.213 | 3.858 | 2.608 | 2.726 |
| four units, floor_n 1.0 um (0b21d8b) | 3.083 | 3.890 | 2.351 | 2.652 | 3.186 | 4.409 | 2.452 | 2.865 | 3.092 | 3.755 | 2.465 | 2.620 |
| dump:3 | 3.598 | stops | 2.689 | 2.965 | 3.707 | stops | 2.763 | 3.169 | stops | stops | 2.765 | 2.905 |
| dump:5 | 2.734 | 3.471 | 2.111 | 2.414 | 2.853 | 4.298 | 2.229 | 2.639 | 2.722 | 3.322 | 2.165 | 2.349 |
| charge:3 | stops | not settled | stops | 3.529 | stops | stops | 3.281 | 3.662 | stops | stops | stops | not settled |
| follow:1 | 2.209 | 2.871 | 1.897 | 2.208 | 2.475 | 3.199 | 2.130 | 2.520 | 1.908 | 2.435 | 1.748 | 1.987 |
| clock:3:vdd | 3.321 | 3.917 | 2.675 | 2.873 | 3.261 | 3.884 | 2.629 | 2.950 | stops | 4.007 | 2.721 | 2.938 |
| clock:9:vgs | 3.068 | 3.370 | 2.794 | 2.826 | 2.970 | 3.281 | 2.685 | 2.849 | 3.360 | 3.541 | not settled | 2.941 |
| current:10 | stops | stops | stops | 3.216 | stops | stops | 3.392 | 3.602 | stops | stops | not settled | 2.927 |
| series:10:8 | stops | stops | stops | stops | stops | stops | stops | stops | stops | stops | stops | stops |

"not settled" means that the line still swings but two successive periods differ by more than 0.1 % of the period.

The clocked floor was chosen over a replica stage in a small loop because it holds no loop to stabilise and is
built from the stage's own capacitor. Three clocked floors were tried on transistors, after the ideal probes had
shown the window. A current proportional to the clock, three load capacitors and the supply (`clock:3:vdd`) spreads the slow end by 1.52 (2.629 to 4.007 ns)
but stops the line at ff_n40C_1v80. One proportional to the Vgs of a starving nfet finger at 1 uA (`clock:9:vgs`)
spreads it by 1.32 (2.685 to 3.541 ns), against at most 1.66 for 2.415 to 4.0 ns, and has not settled at
ff_125C_1v80 in 100 periods.

| attempt | floor | slowest and fastest corner (ns) | why it falls short |
|---|---|---|---|
| 1 | capacitor charged from `vbp` through a transmission gate (`charge:3`) | stops at seven corners, settles at three | its charge is C times `vbp`, the supply less Vsg of diode_p, which is smallest at the cold low-supply corners where the stage is slowest, and the gate passes `vbp` weakly there |
| 2 | capacitor charged to `vdd`, emptied into the low-Vt diode (`design`, and `dump:3`, `dump:5` with the mirror 1:1) | 4.456 at ss_n40C_1v62, 2.470 at tt_125C_1v80 | C (VDD - Vgs) falls at the cold corners, where the stage is already slowest; three units stop the line at four cold corners, five take the hot corners under 2.3 ns, and four with a mirror of 1:1 leave the hot corners at 2.351 ns |
| 3 | capacitor charged from a follower held at one regular Vgs, low-Vt level shift and mirror (`follow:1`) | 3.199 at ss_n40C_1v62, 1.748 at ff_125C_1v80 | in scratch decks of the same circuit its floor rose by about a fifth from 1.62 to 1.8 V through the mirrors' drain voltages, while its reference moved by about a tenth over temperature; with regular-Vt mirrors the stack of a Vgs, a level shift and a pfet diode had no headroom at 1.62 V and -40 °C |

At commit 0cecdd0 the chosen floor met the slow end's 2.415 ns at every corner, 2.470 ns at tt_125C_1v80, and
missed the two-period stretch row at ss_n40C_1v62 (4.456 ns). With its low-Vt dump switch and floor_n of 3.0 um
(Under mismatch and off a 50 % clock, below) the extracted line meets it, 2.503 to 3.270 ns.

Earlier floors, on the first stage without a load capacitor (commits 77699f4 and 74699aa): the xhigh_po resistor
alone (1.424 ns at ff_125C_1v80), the resistor in series with a long nfet (1.960 ns at ff_125C_1v80 and 5.872 ns
at ss_n40C_1v62), and a threshold-referenced loop with the resistor (stops at most corners). With the load
capacitor and the extracted wiring the series leg of 10 um and 8 um stops the line at every corner (`series:10:8`).

On the extracted line the table first took diode_n of 2.0 um, and the range bench printed no slow delay at
ss_n40C_1v62, where the schematic of the same table swung fully. The pulses shrank along the line until they were
lost: in the last 30 ns of a 100-period run at the bottom, tap 8 reached only 1.09 V and tap 16 stayed at `vss`.
Scratch decks of the extracted line at that corner, 100 periods after a step from the top of the range to its
bottom, each with the layout and extraction rebuilt (commit 64d0269 with the table changed):

| change | even taps that still swing fully |
|---|---|
| none (diode_n 2.0 um) | tap 8 reaches only 1.09 V and tap 16 none; taps 0 to 6 not read |
| floor_n 0.9 um long, about 28 % more floor current | up to tap 8; n10 falls only to 0.64 V |
| floor_n 1.0 um long, about 15 % more | none printed by the range bench |
| load_cap 1.6 um | up to tap 4 |
| diode_n 2.2 um | up to tap 2 |
| diode_n 1.8 um | up to tap 12 |
| diode_n 1.6 or 1.4 um | all, to tap 16 |

A heavier node and more pfet current against the nfets both made it worse, and more floor current did not mend it,
so the pulses were lost to the imbalance of the nfet and pfet currents. The table takes diode_n of 1.6 um. The
sizing study repeated with the kit's model bins (above) meets every rule on this table except the two-period row.

#### Under mismatch and off a 50 % clock

The project's row `delay_slow_mismatch` runs the range bench on 40 mismatch samples at ss_n40C_1v62 and
ss_125C_1v62; the bench prints no slow delay where any tap fails to come within 10 % of each rail in its last two
periods. At the bottom the line amplifies a duty error from stage to stage: a stage node whose phase ends before
the slow tail of its transition reaches the rail starts its next edge nearer the next stage's threshold. The gain
grows steeply with the stage delay, so the floor is drawn to give the cold, low-supply corners the most current:
dump_n is low-Vt and floor_n is 3.0 um long (Size table).

| line | slow end, nominal (ns) | tap 16 duty at ss_n40C_1v62, `clk` at 50 and 49 % | ss_n40C_1v62, samples without a slow delay | ss_125C_1v62 |
|---|---|---|---|---|
| commit 6fa9704, regular dump_n, floor_n 1.15 um | 2.491 to 4.251 | 47.0, 32.8 % | 14 of 40 | none, 2.785 to 3.288 ns |
| commit f574d8b | 2.503 to 3.270 | 49.0, 47.9 % | none, 2.942 to 3.704 ns | none, 2.675 to 3.086 ns |

The slow ends are the range bench's in `signoff run signoff/delay_line_sky130.toml` at each commit (at commit 6fa9704
the samples come from `signoff sim` with the row added, commit 65a9f67). The duty figures come from decks of the C
extraction at the bottom, started from the settled `vbn`, `vbp` and `fd` and read over the last three of 30 to 100
periods (session decks, not committed).

The clock's duty cycle is a parameter of the test circuit (`clk_duty`, 50 % unless a run sets it):

    signoff sim signoff/delay_line_sky130.toml range --samples 0 -j 8 --out build/clk_duty \
        --at clk_duty=0.36,0.40,0.44,0.48,0.52,0.56,0.60,0.64    # commit f574d8b

From 40 to 60 % every tap swings fully at the bottom at every corner. This holds without mismatch only. Under
mismatch a clock 5 % off 50 % was seen to lose the pulses of a sample at ff_n40C_1v62 (failing), so the line is
specified for a 50 % clock. At 36 % the pulses are lost at ss_n40C_1v62, tt_n40C_1v62, ff_n40C_1v62, ff_125C_1v62
and ff_125C_1v80, and at 64 % at tt_n40C_1v62, ff_n40C_1v62, ff_125C_1v62 and ff_125C_1v80. The slow end moves with
the duty cycle, since the bench reads rising edges: 2.417 to 2.527 ns at tt_125C_1v80 from 60 to 40 %, 3.144 to
3.319 ns at ss_n40C_1v62. The run of 96 transients took 4 min 13 s of wall time and 28.8 CPU minutes.

Under mismatch, on 40 samples at each of three corners:

    signoff sim signoff/delay_line_sky130.toml range --corner ff_n40C_1v62,ff_125C_1v62,ss_n40C_1v62 \
        --samples 40 --at clk_duty=0.45,0.55 -j 8 --out build/clk_mm    # commit 07c8300

With 45 % on `clk`, samples 9 and 15 at ff_n40C_1v62 lose their pulses: taps 0 to 15 swing fully and tap 16 stays
at `vss`. No other sample at the three corners loses them with 45 or 55 %. Session decks of the C extraction with
another draw of eight samples at ff_n40C_1v62 (not committed) lost one sample's pulses with 55 % on `clk`. The run
of 246 transients took 4 min 47 s of wall time and 37.4 CPU minutes.

### Settling

The top of the range settles by the third rising edge of tap 0 at every corner (0.04 % of the period at most
against 0.1 %), because ctrl_n holds `vbp` near `vss` and diode_n carries a large current there.

At the bottom the third edge lies 1.8 to 3.7 periods from the settled delay, so the rule is missed there. The
floor's capacitor passes no current at the operating point, so the line starts from ctrl_n's leakage alone, and
`vbp` and `vbn` slew at the floor current across 0.7 pF (`vbn`) and 1.5 pF (`vbp`) of starving gates, 18 stages of
4.8 and 9.6 um² at about 8 fF/um². With three floor units a run of 60 periods did not settle at ff_n40C_1v62,
and the chosen floor settles at every corner within the 100 periods of the study.
A bench at the bottom of the range must therefore read settled edges (the range bench, with the rule in
`signoff/pending`), and the lock bench reads them at every control voltage.

### Mismatch

The tap error budget (`python -m bandspread.studies.tap_budget`) runs the lock bench's search on the merged C
extraction of the line (Extraction) at one corner and reads the signed error of every tap edge at the lock. Its
systematic terms come from the nominal line: the floor's charge pulse is the difference from a run in which a DC
current of the floor's own average replaces the clocked floor, the rise and fall imbalance is half the difference
between the mean falling and the mean rising stage output, and the front and load terms are the excess of stage 1
and stage 16 over the other stages of their sense. Its random terms switch on the kit's mismatch in one device group
at a time and give every other device a `mult` of 1e12, since the sky130 models divide a device's mismatch by
sqrt(l w mult) and use `mult` nowhere else. One seed draws the same numbers for every device whichever group is on,
so the groups of one seed add up: the sum of the group runs stays within 0.04 % of the period of the run with every
group on in the median and 0.23 % at most, against tap errors of about 1 %. The prediction of the worst of 40 samples
is `systematic + 2.5 sqrt(8 s_edge² + 2 s_buffer²)`, with s_edge the stage groups' stage edge sigmas added in
quadrature and s_buffer one tap buffer's. The sum of the rise and fall differences of the 16 stages walks over 32
stage edges, and the lock on both edges of tap 16 (Benches) leaves half of it on each edge, a sigma of sqrt(8)
stage edges. A tap error holds two buffers. `tests/test_tap_budget.py` holds the formula on a hand-worked case, the worst picks and the refusal of
missing and garbled runs.

    python -m bandspread.studies.tap_budget --corner ss_125C_1v62 --seeds 1-16,25,29 --every --jobs 4    # commit de6551d
    python -m bandspread.studies.tap_budget --corner ss_n40C_1v62 --seeds 1-16,25,29 --every --jobs 4    # commit de6551d
    python -m bandspread.studies.tap_budget --corner ss_n40C_1v62 --seeds 1-16 --every --jobs 4          # commit 3a20e9e

Each run took about 5 min 45 s of wall time and 21 to 22 CPU minutes. Figures in % of the period; a stage edge
sigma is pooled over the 32 stage edges, and the figure in brackets is the largest sigma of one tap edge. Seeds 25
and 29 were added because those samples were over the limit in the sign-off; the study's seed does not give the
sign-off's sample of the same number, since the study's header takes the kit's resistor and capacitor models by
another include than signoff's, which moves the draws, so the two agree only as draws of the same spread. Its runs
also start ngspice without the `.spiceinit` that signoff writes (`ngbehavior=hsa` among others): the lock study of
Mismatch of the whole line, run first without that file on the header and cells of sample 12 at ss_125C_1v62, locked
at 0.7495 V with a worst signed error of 0.896 %, and with the file at 0.7432 V and 1.616 %, as the sign-off's run of
that sample (commit 1697fb5). The study's draws may therefore differ from the sign-off's for this reason too; it was
not rerun with the file.

| term | ss_125C_1v62, de6551d | ss_n40C_1v62, de6551d | ss_n40C_1v62, 3a20e9e |
|---|---|---|---|
| lock vctrl (V) | 0.7509 | 0.8602 | not kept |
| nominal worst | 0.207 | 0.415 | 0.214 |
| floor pulse against its DC average | 0.157 | 0.115 | 0.110 |
| rise and fall imbalance on odd taps | +0.002 | -0.303 | -0.092 |
| front dummy's stage 1 excess | +0.130 | -0.051 | -0.051 |
| load dummy's stage 16 excess | -0.033 | -0.082 | -0.089 |
| starve_n, stage edge | 0.0281 | 0.0507 | 0.0594 |
| starve_p, stage edge | 0.0213 | 0.0234 | 0.0316 |
| inverter, stage edge (largest tap) | 0.1553 (0.969) | 0.1473 (1.023) | 0.1476 (not kept) |
| load_cap, stage edge | 0.0044 | 0.0047 | 0.0062 |
| buffer, stage edge (s_buffer) | 0.1537 (0.1087) | 0.1446 (0.1022) | 0.7385 (0.522) |
| bias, stage edge (largest tap) | 0.0281 (0.0523) | 0.0574 (0.065) | 0.1182 (0.1305) |
| every group, stage edge (largest tap) | 0.2187 (1.203) | 0.2187 (1.312) | not kept |
| s_edge | 0.1593 | 0.1576 | 0.1622 |
| random, 2.5 sqrt(32 s_edge² + 2 s_buffer²), rising-edge lock | 2.286 | 2.258 | 2.944 |
| predicted worst of 40 (with the bias term) | 2.493 (2.497) | 2.672 (2.678) | 3.160 (3.178) |
| sign-off, worst of 40 samples | 3.17 | 3.15 | 3.05 |
| floor current (uA) | 19.42 | 14.42 | not kept |
| vbn, vbp (V) | 0.8107, 0.6412 | 0.8789, 0.3617 | not kept |

These runs locked the rising edge of tap 16 alone, so the whole walk lay on its falling edge and the formula
counted it on 32 stage edges. The study was not rerun after the lock moved to both edges (commit 1697fb5). With the
same sigmas the random term is 1.251 % at ss_125C_1v62 and 1.226 % at ss_n40C_1v62, and with the nominal worst of
the sign-off at commit 1697fb5 (0.185 and 0.362 %) the prediction is 1.436 and 1.588 % against the sign-off's
worst of 1.629 and 1.800 % (Mismatch of the whole line), still about 0.2 % low.

Before the redraw the tap buffer came first: 0.52 % of the period for one buffer, strongly one-sided, about 0.8 to
1.35 % on a tap's falling edge (the buffer's input rising on the slow ramp of the stage node) against 0.25 % on its
rising edge. A buffer three times as wide cut it by about 5, and its rise and fall asymmetry against the stage's ramp,
32 ps at ss_125C_1v62 and -34 ps at ff_n40C_1v80 with the narrow buffer, gave most of the odd taps' systematic error.
Now the inverters come first, whose switching thresholds have a sigma of 8 to 9 mV (below). The prediction falls
below the sign-off's worst by 0.5 to 0.7 % of the period. With every group on, the largest sigma of one tap edge
is 1.2 to 1.3 %, and 2.5 times that is 3.0 to 3.3 %, near the worst of 40 samples; the formula spreads s_edge evenly
over 32 stage edges, while the tap edges are not equally spread.

The device mismatch table is generated by `python -m bandspread.studies.device_mismatch` from 40 copies of each
geometry in one deck, at the starving currents of the lock (`doc/device_mismatch_sky130.md`, commit de6551d). At
ss_n40C_1v62 a starving nfet of 2 × 8 / 0.3 um gives 1.78 % of drain current and one of 2 × 8 / 1 um 0.52 %; the
inverter's threshold has a sigma of 8.15 mV and the tap buffer's 10.38 mV, against 6.31 and 4.05 mV at two and four
times its width. `tests/test_device_mismatch.py` holds the threshold and current reads on hand-built cases.

The mismatch probe of earlier releases (`bandspread.mismatch_probe`, the stage spread after 20 periods) is retired,
because the budget reads the same spread group by group on the locked line. Its figures on the line of commit
0cecdd0, taken before the decks set `wnflag` and before merged fingers carried `mult` (Extraction), were a stage
spread of 0.252, 0.188 and 0.120 % of the period at ff_n40C_1v80, ff_n40C_1v62 and ss_n40C_1v62 over 8 samples.

### Layout

Drawn alone, each cell stands in its own substrate guard ring; in the whole line they abut inside one ring (Whole
line). Every device row ends in a dummy at both sides, and every port is labelled on metal in the top cell. Every capacitor lies where no nwell, diff, tap, poly,
li1 or met1 edge runs under capm (SkyWater capm.10, which neither DRC deck checks), which `tests/test_layout.py`
holds on the built cells. The stage's capacitor sits in the p middle row's gap between the inverter and the
buffer, wholly inside the n-well, with its top plate on `out`. The bias's four floor units lie along its bottom.

| cell | size (um) | area (um²) | drc | lvs | pex |
|---|---|---|---|---|---|
| delay_stage | 7.50 × 14.18 | 106.35 | pass | pass | pass |
| delay_bias | 18.16 × 22.265 | 404.33 | pass | pass | pass |

Figures from `signoff run signoff/delay_line_sky130.toml` at commit f574d8b. The bias's floor row holds floor_n and
dump_d in one island under one low-Vt implant; dump_n has an implant of its own in the middle of the nfet row.

The stage is drawn for resistance (commit 8e31c32). The inverter has two fingers, which share their drain column
and put their sources on both sides of it; both source columns are strapped on metal 1 over every contact and joined
on metal 2. The starving drains are strapped on metal 1 along their columns, and the starving sources from the rail
up to the drains' track. In the line a metal 1 plate fills the band under the stages and reaches each stage's tap
strip through two necks, which keep the strip clear of the spacing of wide metal 1 (m1.3b), and the `vdd` rail runs
on over the ring's top side. The bias's two `vss` bars are strapped on metal 1 across the cell; before, the diode
nfet's sources reached `vss` through about 390 ohm of local interconnect, which raised `vbn` by 48 mV at the top of
the range. A metal 1 strap on the inverter's drain column was tried and left out: it added 0.77 fF to the stage node
and made the RC fast end 44 ps slower (1.806 against 1.761 ns, runs of 10 periods at the top at ss_n40C_1v62).

The stage node of the line is this stage's `out` joined to the next stage's `in`. In the extracted stage
(`make wiring`, commit de6551d) `out` carries 2.144 fF of wiring and `in` 0.842 fF, 2.986 fF together besides the
load capacitor, within the 3.2 fF allowance by 0.214 fF; 0.156 fF of it lies between `out` and `in`. The schematic
studies carry 3.2 fF on every stage node, and `make wiring` fails if the drawn stage exceeds it.

### Whole line

`delay_line` is drawn by `bandspread.layout.delay_line` and signed off by `signoff run signoff/delay_line_sky130.toml`
on its extraction at all twelve corners.

| port | direction | function |
|---|---|---|
| `clk` | input | clock, 50 % duty cycle; at the bottom of the control range a duty error of `clk` grows along the line, so 40 to 60 % holds without mismatch only, and under mismatch a clock 5 % off 50 % was seen to lose a sample's pulses at ff_n40C_1v62 (failing) (Bottom of the control range) |
| `vctrl` | input | control voltage, 0.2 V to the supply less 0.2 V; the line is faster as it rises |
| `tap0` to `tap16` | output | buffered stage outputs on metal 2 at the top edge, tap 0 at the clock end |
| `vdd`, `vss` | supply | line and bias supply; `vss` is the guard ring |

Tap 0 is the front dummy stage's output through its buffer, and tap k follows it by k stages. Even taps are in
phase with `clk` and odd taps are inverted, so a rising edge of tap 0 reaches tap k as a rising edge for even k and
as a falling edge for odd k. Locked, tap k lags tap 0 by k/16 of the period. The nets `vbn` and `vbp` are
labelled in the top cell as well, so that benches can probe them.

The bias stands at the clock end, mirrored so that its `clk` track meets the front stage's `in` track. The front
dummy stage, the 16 stages and the load dummy stage follow in one row, abutted, each drawn without a ring of its
own, and the whole line sits in one substrate tap ring with metal 1 along its bottom. The stages share their rails,
and each stage keeps a tap strip under its n-row, tied to the ring at the right-hand end. The cells' n-wells and n
implants are joined across the abutments, since each cell leaves a gap at its sides that is narrower than the
spacing rules. `vctrl` runs only across the bias. Every device row ends in a dummy at both sides
(`tests/test_layout.py` runs the dummy check on the line). The line has no deep n-well yet, which comes with the
isolated guard ring primitive.

| cell | size (um) | area (um²) | drc | lvs | pex |
|---|---|---|---|---|---|
| delay_line | 138.22 × 22.265 | 3077.5 | pass | pass | pass |

Figures from `signoff run signoff/delay_line_sky130.toml` at commit f574d8b. The area meets the
4000 um² row but not the plan's target of 2000 um². The bias is 21.7 um tall, because its floor row and capacitors
sit under the rows that it shares with the stages; the band about 7.8 um tall under the 18 stages holds the `vss`
plate.

![delay_line on SKY130](delay_line_sky130.png)

The picture is drawn by KLayout with the kit's layer colours (`make picture`, which runs
`python -m bandspread.layout.picture`, commit f574d8b).

### Extraction

The sign-off simulates the line as Magic extracts it with C only, with each group of fingers that share their four
nets, width and length written once with `m` (`make extracted`, `bandspread/netlist/fingers.py`). Magic writes every
finger as a device of its own, 560 of them, and the merged netlist holds 125 devices. Since commit c86b476 each
merged device carries the kit's `mult` beside `m`, because the kit's models divide a device's mismatch by the
square root of `mult`; before, a merged device of eight fingers took the mismatch of one (Mismatch of the whole
line). The merged netlist is the
configuration's `extracted` netlist, which `signoff` requires to match the schematic and to hold at least half of
Magic's capacitance, and which it simulates. `tests/test_fingers.py` holds the merge against the fingers on an
inverter of four fingers.

Magic's RC extraction of the line (`make rc-extracted`) holds 22,946 resistors at commit 1cc9795, 19,410 of them on
`vdd` and `vss`, and gives each finger its own terminal nodes. Its resistance is measured in three shares by shorting each group
of resistors (`make rc-shares`, `python -m bandspread.studies.rc_line shares`), at the top of the range at
ss_n40C_1v62 after 16 periods:

| netlist | fast end, commit e3a0920 (ns) | share (ps) | fast end, commit 8e31c32 (ns) | share (ps) | fast end, commit 1cc9795 (ns) | share (ps) |
|---|---|---|---|---|---|---|
| as extracted | 1.8734 | | 1.6803 | | 1.6549 | |
| internal nodes `np`, `nn` shorted | 1.6498 | 224 | 1.5845 | 96 | 1.5598 | 95 |
| stage nodes and taps shorted | 1.7918 | 82 | 1.6170 | 63 | 1.5930 | 62 |
| rails and bias nets shorted | 1.7773 | 96 | 1.6426 | 38 | 1.6229 | 32 |

The e3a0920 column is the line before the stage was drawn for resistance, extracted at that commit; its column and
the 8e31c32 one were run with the study at commit 46c6783. The 1cc9795 column is `make rc-shares` at that commit,
5.0 CPU min. The steps between them, each a run of 10 periods at the top at
ss_n40C_1v62 on the full RC netlist (session decks of the same test circuit):

| step | fast end, RC (ns) |
|---|---|
| as at commit e3a0920 | 1.873 |
| the inverter's source strapped on metal 1 | 1.866 |
| the starving sources strapped on metal 1 | 1.848 |
| the `vss` plate and the wide `vdd` rail (one plate, no necks) | 1.790 |
| the plate with necks, the bias's `vss` bars on metal 1, the inverter's drain strapped | 1.806 |
| the inverter's drain strap left out | 1.761 |
| the inverter in two fingers (commit 8e31c32) | 1.680 |

With the bias's bars mended `vbn` fell by 48 mV at the top of the range, which slowed the line; the bars' resistance
had been speeding it up by mismatching the mirror. The contacts set what is left: Magic gives a diffusion contact of
sky130 585 ohm (p) and 185 ohm (n), and the internal node `np` still carries about 280 ohm between the starving
drains and the inverter's sources.

The RC netlist costs about 6 s of ngspice CPU a period with KLU (27 s without it on the line of commit e3a0920),
against 0.24 s for the merged C netlist. Magic's mesh of a wide wire holds many resistors in parallel with far
stronger ones. `bandspread/netlist/reduce.py` drops a resistor whose conductance is below a fraction of the total
resistor conductance at each of its two nodes, and only where the resistors kept already join its ends: candidates
are taken from the strongest down, and one that would join two parts not yet joined is kept. Every node, device and
capacitor stays as Magic wrote it. The fraction is `RC_FRACTION` of the Makefile, 1e-3.

    make rc-extracted    # commit 1cc9795

| netlist | nodes | resistors | devices | capacitors |
|---|---|---|---|---|
| as extracted | 3,122 | 22,946 | 582 | 2,232 |
| reduced at 1e-3 | 3,122 | 12,998 | 582 | 2,232 |

`make rc-check` (`python -m bandspread.studies.rc_line check`) holds the reduced netlist against the full one at the
top, the lock point and the bottom at ss_n40C_1v62, every edge of taps 1 to 16 after both edges of tap 0 three
periods before the end, within 0.1 % of the period. Each edge is measured as its delay from the tap 0 edge and
printed to 1 fs.

| point | vctrl (V) | line delay, RC (ns) | reduced (ns) | largest edge move (% of period) | edge | CPU per period, RC (s) | reduced (s) |
|---|---|---|---|---|---|---|---|
| top | 1.4200 | 1.6549 | 1.6549 | 0.005 | tap 1 after a rising tap 0 | 5.93 | 5.12 |
| lock | 0.8975 | 1.9765 | 1.9765 | 0.006 | tap 1 after a rising tap 0 | 5.69 | 5.05 |
| bottom | 0.2000 | 4.5023 | 4.5031 | 0.042 | tap 16 after a rising tap 0 | 5.01 | 4.31 |

    python -m bandspread.studies.rc_line check build/sky130/extracted-rc/delay_line.spice \
        build/sky130/extracted-rc/delay_line.reduced.spice --lock 0.8975 --jobs 6    # commit 1cc9795, 23.9 CPU min

(`make rc-check`, beside the RC sign-off run on the same machine.) The reduced netlist passes, with the line delay
unchanged at the top and the lock point and 0.8 ps longer at the bottom. It saves only 11 to 14 % of a period's
CPU: the resistors it drops are the mesh's weakest, and the rails' strong ones stay.

Reductions that collapsed `vdd` and `vss`, whole or under 10 ohm, moved the fast end by 26 to 33 ps on the lines of
commit 8e31c32 and before, so no rail is collapsed. The reduction before this one merged equal fingers with their
terminal nodes joined and opened the rails' branches of 2 kohm or more (4,981 resistors); it failed the check by up
to 0.9 % of the period on single tap edges at commit 3459379. Scratch runs at commit b224752 traced both parts to
the resistance in series with transistor sources: joining the sources of the eight starving fingers shorted about
127 ohm on `vdd` and 90 ohm on `vss`, and opening rail branches raised a tap buffer's source resistance to the rail
port from 283 to 446 ohm on `vdd`. Those runs are not repeated here. At a fraction of 1e-2 the pruning failed at the
bottom (0.300 %, the same scratch runs).

### Benches

Both benches are `command` benches of `signoff/delay_line_sky130.toml`, `python3 -m bandspread.bench range` and
`python3 -m bandspread.bench lock`. Each writes a deck from `benches/line.sp` (the line, an ideal 50 % clock at
`{fclk}`, `{tap_load}` on every tap, `vctrl` from a parameter), with signoff's header and netlist, and drives one
ngspice process in pipe mode, so the models load once. One transient runs in pieces: ngspice stops at a set time,
the bench reads the taps with `wrdata`, parsing only the rows added since its last read, and `alter` moves `vctrl`
before the transient resumes. The transient starts from the operating point at the top of the range, because an
operating point low in the range swallowed the first pulses on the schematic and spoiled the edge count. The lock
bench steps `vctrl` to its first control 0.05 of a period into the transient, before the clock's first edge (commit
e66b90d). An operating point at the first control itself lost the first edge at ff_n40C_1v80 on the same line.
Neither bench names a kit. The test circuit solves with KLU (`.option klu`, commit 46c6783): on the merged C netlist
of commit e3a0920 a run of 10 periods at the top at ss_n40C_1v62 gave the same tap 0 to tap 16 delay (1.47014 ns)
with and without it, and on the RC netlist the same delay (1.87343 ns) in 53 s of ngspice CPU against 273 s.

Edges are the crossings of half the supply. The n-th edge of tap k is paired with the n-th edge of tap 0 that it came
from, counted from the start, odd taps inverted, and every stage must switch after the tap before it and within
half a period of it, else the bench stops with an error rather than pair edges a period apart. The line counts as
settled when the delays that the bench judges (the rising edges in the range bench, the lock target below in the lock
bench) of three successive periods agree within half the lock residual (0.05 % of the period), comparing only edges launched at least two periods after the last step of `vctrl`. The bias answers
a small step over a few periods, and the first periods after it agree only because it has not moved yet. Looser
rules left drift as large as the residual, and the lock search then failed to meet 2 ps within four control
voltages at some samples:

| settling rule | commit | samples locked at ff_n40C_1v80 | at the SS low-supply corners |
|---|---|---|---|
| two successive periods within the residual, from the step on (the plan's) | 64d0269 | 35 of 40 | 77 of 80 |
| three successive periods within the residual, two periods after the step | 0164355 | 37 of 40 | 80 of 80 |
| three successive periods within half the residual, two periods after the step | a12352d | 40 of 40 | 80 of 80 |

With the first rule and a 10 ps step (commit b365bd9 with the step changed) the nominal lock at ff_125C_1v80 failed as well.

The lock holds the mean of the settled rising-edge and falling-edge delays of tap 16, each against the tap 0 edge of
its own sense, to one period within the lock residual (commit 1697fb5). That is where the loop of the next release
settles, whose detector compares each edge of tap 16 with the tap 0 edge of the same sense one period earlier and
feeds one charge pump. The two edges of tap 16 differ by the sum D of the sixteen stages' rise and fall differences,
and the lock puts them at -D/2 and +D/2 (printed as `tap16_rise_pct` and `tap16_fall_pct`), where a lock on the
rising edge alone left all of D on the falling edge. `tests/test_bench.py` holds the target on tables of a known D
of either sign and refuses a table whose falling edges of tap 16 are missing or one short.

| bench | what it does | figures |
|---|---|---|
| `range` | settles at the top of the range, steps `vctrl` to the bottom and settles again; prints the bottom's delay only if every tap comes within 10 % of each rail between every two crossings in the last two periods | `delay_fast_ns`, `delay_slow_ns` |
| `lock` | at most five control voltages (four before commit 3459379), each settled and then measured over two more periods; every voltage clamped to the control range; no figure when the residual stays above 0.1 % of the period or the lock lies outside the range | `tap_error_pct` (32 values, magnitudes), `duty_pct` (17), `idd_ma`, `tap16_rise_pct`, `tap16_fall_pct`, `lock_residual_ps`, `vctrl_lock`, `lock_controls`, `lock_periods` |

Tap error is `(t_k - t_0) - k T/16` in % of the period for taps 1 to 16 and both edges of tap 0, the larger of the
two measured periods. Duty and supply current are taken over the two measured periods, from the tap 0 edge on.

The lock search starts from its corner's row of `benches/lock_start.csv`, the measured point nearest the lock and a
partner whose delay differs from it by more than four lock residuals, and steps along their slope. Each delay in it
is the lock target. Later steps take the slope of the latest two points that differ by as much, and interpolate once
the lock is bracketed. `make lock-table` writes the table from a full search of up to ten control voltages at every
corner on the extracted line, which then measures one more control about 16 ps of delay from the lock, so that the
pair gives the local slope (commit e66b90d, 2 min 48 s wall and 11.3 CPU minutes with `LOCK_TABLE_FLAGS="--jobs
6"`). Without it the partner could be one of the search's first points: at ff_n40C_1v80 it lay at 0.9 V and 0.977
ns, a slope of -5.87 ns/V against -9.05 ns/V near the lock, so mismatch samples overshot and took a control more.
Mismatch samples start from their corner's row.

The maximum time step comes from `benches/step_study.sh`, which runs the lock bench at one fixed control voltage
with each step. At ss_n40C_1v62 and 0.8676 V on the extracted line (commit b365bd9):

| max step (ps) | largest tap error difference from 2 ps (% of period) | ngspice CPU (s) |
|---|---|---|
| 20 | 0.130 | 3.4 |
| 10 | 0.023 | 4.7 |
| 8 | transient failed, timestep too small | |
| 6 | 0.003 | 6.3 |
| 5 | 0.005 | 7.5 |
| 2 | reference | 16.5 |

The benches take 10 ps, the largest step within 0.05 % of the period of the 2 ps run. The failure at 8 ps is
ngspice's, at a clock edge; no bench run at 10 ps has failed it in the two sign-off runs at commits 0164355 and
a12352d, 156 runs each.

The bench figures were compared with a second simulation of the same extracted line at ss_n40C_1v62:
`benches/meas_check.py` writes a plain ngspice deck with a DC control voltage from the operating point, a 2 ps
step, and `.meas` lines that find each tap's edge as the next crossing after the tap before it (commit a12352d).

| figure | lock bench or range bench | second simulation |
|---|---|---|
| tap error at 0.8679 V, 32 values | 0.006 to 0.250 % | within 0.016 % of the bench on every value, same edges largest |
| duty at 0.8679 V, 17 taps | 49.4 to 51.0 % | within 0.015 % of the bench on every tap |
| supply current at 0.8679 V | 0.5318 mA | 0.5322 mA |
| line delay at 1.42 V, 12 periods | 1.4701 ns | 1.4674 ns |
| line delay at 0.2 V, 160 periods | 4.5088 ns | 4.517 ns (0.517 ns after the edge two periods on) |

    python3 benches/meas_check.py build/signoff/delay_line_sky130/spec/lock/ss_n40C_1v62 0.86789 60 lock.sp

The other two decks take 1.42 V for 12 periods and 0.2 V for 160. On the schematic, before the line was drawn, a
deck of the same kind agreed with the lock bench within 0.046 % on all 32 tap errors.

### Sign-off

    signoff run signoff/delay_line_sky130.toml -j 4    # commit f574d8b
    make signoff-rc                                    # commit 1cc9795, outside CI, the floor before f574d8b

The sign-off in CI simulates the merged C extraction (Extraction) and locks on both edges of tap 16 (Benches).
`make signoff-rc` runs the same sign-off on the reduced RC netlist, with `half_starving_nfet` rebuilding that netlist,
and writes the record `signoff/rc/delay_line_sky130.toml`, which `make test` holds against the layout just built. On C
the sign-off ends in SIGNOFF PASS at commit f574d8b, every row, check and fault included. The RC run of commit
1cc9795 is of the line before its floor changed (a regular dump switch, floor_n 1.15 um); it ended in SIGNOFF OPEN on
the jitter row, which had no bench then, and met every other row. `make signoff-rc` has not been run on the present
line, which `bandspread:rc_acceptance:delay_line_sky130` lists. The range bench alone was run on its RC netlist at
the four SS corners (below).

| row | limit | on C, f574d8b | corner | result | on RC, 1cc9795 (floor before) | corner |
|---|---|---|---|---|---|---|
| delay_fast | at most 1.7 ns | 1.464 ns | ss_n40C_1v62 | met | 1.655 ns | ss_n40C_1v62 |
| delay_slow | at least 2.3 ns | 2.503 ns | tt_125C_1v80 | met | 2.526 ns | tt_125C_1v80 |
| tap_error | at most 2.0 % | 0.866 % | ff_n40C_1v80 | met | 1.080 % | ff_n40C_1v80 |
| tap_error_mismatch | at most 2.0 %, every one of 40 samples | 1.627 % | ss_n40C_1v62, sample 29 | met | 1.346 % | ss_n40C_1v62, sample 11 |
| duty | 47 to 53 % | 48.27 % | ff_n40C_1v80 | met | 48.60 % | ff_n40C_1v80 |
| supply_current | at most 1.0 mA | 0.683 mA | ff_125C_1v80 | met | 0.668 mA | ff_125C_1v80 |
| area | at most 4000 um² | 3077.5 um² | | met | 2930.3 um² | |
| jitter | at most 3.0 ps | 2.89 ps | ff_n40C_1v80 | met | not run | |
| noise_static (project row) | -1 to +1 dB | -0.71 dB | tt_125C_1v80 | met | not run | |
| delay_slow_mismatch (project row) | at least 2.3 ns, every one of 40 samples at each SS low-supply corner | 2.675 ns | ss_125C_1v62, sample 4 | met | not run | |
| tap_error_mismatch_ff (stretch) | at most 2.0 %, every one of 40 samples | 1.994 % | ff_n40C_1v80, sample 18 | met | 2.244 % | ff_n40C_1v80, sample 36 |
| duty_mismatch (stretch) | 47 to 53 %, every one of 40 samples | 47.38 % | ss_n40C_1v62, sample 26 | met | 46.78 % | ss_n40C_1v62, sample 36 |
| delay_slow_below_two_periods (stretch) | at most 4.0 ns | 3.270 ns | ss_n40C_1v62 | met | 4.505 ns | ss_n40C_1v62 |

The range bench on the RC netlist of commit f574d8b (`make rc-extracted`, then `signoff sim
signoff/delay_line_sky130.toml range --samples 0 --corner` the four SS corners `-j 4 -D
line_extracted=build/sky130/extracted-rc/delay_line.reduced.spice -D line_parasitics=rc`, 7 min 33 s wall, 27.9 CPU
min) reads a fast end of 1.660 ns at ss_n40C_1v62, 1.574 ns at ss_125C_1v62, 1.289 ns at ss_n40C_1v80 and 1.319 ns
at ss_125C_1v80, 5 ps slower than at commit 1cc9795, and slow ends of 3.250, 2.896, 2.668 and 2.533 ns.

On RC each finger is a device of its own with its own mismatch draw, where the merged C netlist draws once for a
group of fingers with `mult`, so a sample's number names another draw on RC than on C. On RC no sample of the two
SS corners is over 2 % (medians 0.819 and 0.731 %), one of 40 at ff_n40C_1v80 is, and one sample's duty (46.78 to
52.41 % at ss_n40C_1v62) is outside 47 to 53 % against three on C.

| corner | fast (ns) | slow (ns) | tap error, worst (%) | duty (%) | supply (mA) | lock vctrl (V) | lock periods |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 0.921 | 2.605 | 0.67 | 48.7 to 50.1 | 0.548 | 0.7455 | 20 |
| tt_n40C_1v62 | 1.177 | 3.134 | 0.60 | 49.3 to 49.8 | 0.506 | 0.7844 | 20 |
| tt_125C_1v80 | 0.979 | 2.503 | 0.47 | 49.4 to 50.1 | 0.621 | 0.6400 | 26 |
| tt_125C_1v62 | 1.166 | 2.750 | 0.33 | 49.6 to 50.2 | 0.534 | 0.6775 | 23 |
| ss_n40C_1v80 | 1.121 | 2.699 | 0.54 | 49.2 to 49.9 | 0.579 | 0.7880 | 17 |
| ss_n40C_1v62 | 1.464 | 3.270 | 0.39 | 49.0 to 50.5 | 0.546 | 0.8400 | 19 |
| ss_125C_1v80 | 1.176 | 2.531 | 0.36 | 49.6 to 50.2 | 0.614 | 0.6902 | 24 |
| ss_125C_1v62 | 1.417 | 2.876 | 0.22 | 49.6 to 50.5 | 0.556 | 0.7459 | 19 |
| ff_n40C_1v80 | 0.779 | 2.575 | 0.87 | 48.3 to 50.3 | 0.534 | 0.7117 | 22 |
| ff_n40C_1v62 | 0.970 | 3.044 | 0.74 | 48.8 to 49.9 | 0.479 | 0.7440 | 20 |
| ff_125C_1v80 | 0.832 | 2.679 | 0.78 | 49.2 to 49.9 | 0.683 | 0.6173 | 29 |
| ff_125C_1v62 | 0.981 | 2.788 | 0.46 | 49.5 to 50.1 | 0.553 | 0.6349 | 36 |

On C, per corner, in `signoff run signoff/delay_line_sky130.toml -j 4` at commit f574d8b. The nominal line's two
tap 16 edges differ by 0.26 % at most. The slow end at tt_125C_1v80 meets the row and the sizing rule of 2.415 ns.
The jitter figures per corner are in Noise and jitter.

On RC, per corner, in `make signoff-rc` at commit 1cc9795, with the lock's control and its periods:

| corner | fast (ns) | slow (ns) | tap error, worst (%) | duty (%) | supply (mA) | lock vctrl (V) | lock periods |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 1.066 | 2.892 | 0.95 | 48.9 to 49.8 | 0.550 | 0.7687 | 48 |
| tt_n40C_1v62 | 1.344 | 3.610 | 0.61 | 49.1 to 49.9 | 0.509 | 0.8080 | 37 |
| tt_125C_1v80 | 1.104 | 2.526 | 0.55 | 49.2 to 50.4 | 0.615 | 0.6530 | 54 |
| tt_125C_1v62 | 1.303 | 2.838 | 0.25 | 49.4 to 50.5 | 0.535 | 0.6971 | 43 |
| ss_n40C_1v80 | 1.284 | 3.028 | 0.73 | 49.0 to 50.1 | 0.583 | 0.8147 | 46 |
| ss_n40C_1v62 | 1.655 | 4.505 | 0.36 | 48.7 to 50.8 | 0.557 | 0.8902 | 53 |
| ss_125C_1v80 | 1.314 | 2.580 | 0.34 | 49.3 to 50.6 | 0.615 | 0.7101 | 51 |
| ss_125C_1v62 | 1.569 | 3.010 | 0.15 | 49.4 to 50.6 | 0.565 | 0.7818 | 48 |
| ff_n40C_1v80 | 0.908 | 2.831 | 1.08 | 48.6 to 50.0 | 0.533 | 0.7324 | 42 |
| ff_n40C_1v62 | 1.116 | 3.420 | 0.84 | 49.1 to 49.7 | 0.481 | 0.7627 | 40 |
| ff_125C_1v80 | 0.947 | 2.664 | 0.81 | 48.8 to 50.5 | 0.668 | 0.6247 | 66 |
| ff_125C_1v62 | 1.104 | 2.844 | 0.43 | 49.2 to 50.5 | 0.547 | 0.6488 | 55 |

Resistance slows the fast end by 11 to 17 % and the slow end by 0.2 to 6 %, and moves the nominal worst tap error by
-0.09 to +0.12 % of the period. The 132 lock runs of the specification on RC took 52.2 periods and 3.40 controls on
the mean, 34 to 70 periods, against 38.6 periods and 2.36 controls on C (18 to 74): the lock start table is made on
C, and the RC lock lies 8 to 31 mV above the C one at the three nominal corners read (tt_n40C_1v80, ss_n40C_1v62,
ff_125C_1v80). A lock run on RC took 244 s of ngspice CPU on the mean (4.7 s a period), against 0.19 s a period on
C on the same machine.

| fault | patch | caught by, on C (f574d8b) | on RC (1cc9795) |
|---|---|---|---|
| `half_starving_nfet` | stage 9 drawn and netlisted with a starving nfet of half the width | `spec:tap_error`, 6.17 % at tt_n40C_1v80 | `spec:tap_error`, 5.90 % at tt_n40C_1v80 |
| `short_taps` | taps 4 and 5 joined by metal 2 along the top edge | `lvs`, tap4 and tap5 shorted | the same |
| `cut_well_spacing` | the n-well join between stages 8 and 9 left out | `drc`, nwell.2a | the same |

`no_guard_ring` comes with the guard ring part of the layout check. With the lock on both edges the halved nfet's
error is shared by the two edges of tap 16, so the fault reads 6.17 % (6.46 % before commit f574d8b) where the rising-edge lock read 10.00 %.

| run | commit | wall | CPU (min) | against 50 |
|---|---|---|---|---|
| `.ci/run` on a clean clone, empty HOME | b6a9789 | 5 min 42 s | 35.9 (34.4 user, 1.5 system) | met |
| `signoff run signoff/delay_line_sky130.toml` | de6551d | 10 min 17 s | 70.1 (68.6 user, 1.6 system) | missed |
| the same with `-j 4` | de6551d | 19 min 55 s | 66.7 | missed |
| `signoff run signoff/delay_line_sky130.toml`, lock on both edges | 1697fb5 | 10 min 7 s | 63.9 (62.5 user, 1.4 system) | missed |
| the same, control stepped at the start, local start pair | e66b90d | 8 min 30 s | 51.0 (49.9 user, 1.2 system) | missed |
| `.ci/run` on a clean clone, empty HOME: the SKY130 run | bb3a1fb | 9 min 7 s | 56.3 (55.1 user, 1.3 system) | missed |
| the same | bb7cb47 | 7 min 59 s | 50.1 (49.0 user, 1.1 system) | missed |
| the same, on the machine of `make signoff-rc` | 36bd2ca | 3 min 35 s | 21.1 (20.1 user, 1.0 system) | met |
| `make signoff-rc`, outside CI, beside `make rc-check`, `make rc-shares` and pytest for its first 14 min | 1cc9795 | 100 min 56 s | 618.6 (614.8 user, 3.7 system) | outside CI |
| `.ci/run` on a clean clone, empty HOME: the SKY130 run with the jitter and noise_static benches | 5cd163b | 5 min 21 s | 35.6 (34.1 user, 1.5 system) | met |
| `signoff run signoff/delay_line_sky130.toml -j 4`, with `delay_slow_mismatch`, beside an RC range run for its first 7 min | f574d8b | 31 min 40 s | 110.9 (108.1 user, 2.9 system) | missed |

At commit f574d8b the machine of the runs took 0.46 s of ngspice CPU a period for one lock run alone (tt_n40C_1v80,
20 periods, 9.3 s), two and a half times the 0.19 s of the machine of commit 36bd2ca. Of the 100.2 ngspice CPU minutes of
that run's benches the 132 lock runs took 39.8 (37.6 periods on the mean, 66 at most), the 12 jitter runs 31.9, the 92
range runs 23.1, of which the 80 samples of `delay_slow_mismatch` 19.5 (38.0 periods on the mean), and
`noise_static` 5.4.

The lock on both edges left the periods as they were: the 132 lock runs of the specification took 46.6 periods each
on the mean and 92 at most at commit 1697fb5, against 47.4 and 92 at de6551d. Commit e66b90d took them to 38.6 and
74: the control steps to the lock search's start as the transient begins rather than after the line has settled at
the top (about five periods a run), and the start table's local slope saves a control on many FF samples (2.70
controls on the mean at ff_n40C_1v80 against 3.30). The CPU a period is the machine's. On the machine of the runs at
e66b90d to bb7cb47 a lock run took 0.45 to 0.53 s of ngspice CPU a period with eight runs at once and 0.37 s alone,
against about 0.26 s on the machine of the `.ci/run` at b6a9789 and 0.19 s, eight at once, on the machine of the run
at 36bd2ca, whose 132 lock runs took the same 38.6 periods on the mean. With `-j 4` a period cost 4 % less on the same 16 samples. The
lock bench writes the taps with `wrdata` at every look, which on an 8,500-row transient costs 0.11 s a call.

### Mismatch of the whole line

`tap_error_mismatch` runs the lock bench on 40 samples at each SS low-supply corner, and the stretch row
`tap_error_mismatch_ff` on 40 more at ff_n40C_1v80. The stretch row `duty_mismatch` reads the duty cycle of every
tap on the samples of `tap_error_mismatch`. Every sample locks in every run below. Up to commit de6551d the lock
held the rising edge of tap 16 alone, so its falling edge carried the whole sum D of the stages' rise and fall
differences; from commit 1697fb5 it holds the mean of both edges (Benches).

| line | lock | ss_n40C_1v62, over 2 % | worst (%) | ss_125C_1v62, over 2 % | worst (%) | ff_n40C_1v80, over 2 % | worst (%) |
|---|---|---|---|---|---|---|---|
| 3459379, stage drawn for resistance | rising edge | 28 of 40 | 4.28 | 40 of 40 | 4.72 | 39 of 40 | 7.47 |
| c86b476, merged fingers carry `mult` | rising edge | 13 of 40 | 3.05 | 40 of 40 | 4.12 | 37 of 40 | 4.85 |
| de6551d, buffer three times as wide, load capacitor at half area | rising edge | 4 of 40 | 3.154 | 3 of 40 | 3.172 | 14 of 40 | 3.487 |
| 1697fb5, the same line | both edges | 0 of 40 | 1.796 | 0 of 40 | 1.628 | 2 of 40 | 2.375 |
| e66b90d, the same line | both edges | 0 of 40 | 1.799 | 0 of 40 | 1.629 | 2 of 40 | 2.339 |
| f574d8b, low-Vt dump switch, floor_n 3.0 um | both edges | 0 of 40 | 1.627 | 0 of 40 | 1.615 | 0 of 40 | 1.994 |

Figures of `signoff run signoff/delay_line_sky130.toml` at each commit. At de6551d the samples over 2 % were 4, 12,
25 and 29 at ss_n40C_1v62 and 12, 25 and 29 at ss_125C_1v62, the worst sample 12 at both. At e66b90d the worst
samples are 4 (1.799 %) and 12 (1.663 %) at ss_n40C_1v62, 29 (1.629 %) and 12 (1.611 %) at ss_125C_1v62, and 4
(2.339 %) and 1 (2.099 %) at ff_n40C_1v80. Commit e66b90d changed where the search starts, not what it locks, so its
figures differ from 1697fb5's by the lock residual.

| corner, commit e66b90d | worst tap error (%) | tap 16 after a rising tap 0 (%) | after a falling tap 0 (%) | duty (%) | duty outside 47 to 53 % | lock periods, mean and most | controls, mean and most |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v62 | 1.799, sample 4 | -1.454 to +1.154 | -1.255 to +1.546 | 46.68 to 53.25 | samples 4 and 12 | 35.2, 55 | 2.52, 4 |
| ss_125C_1v62 | 1.629, sample 29 | -1.605 to +1.176 | -1.292 to +1.489 | 47.01 to 53.31 | sample 12 | 36.3, 60 | 2.25, 4 |
| ff_n40C_1v80 | 2.339, sample 4 | -1.242 to +1.444 | -1.609 to +1.237 | 45.55 to 52.60 | samples 17, 25, 29 and 33 | 48.3, 74 | 2.70, 4 |

The two edges of tap 16 now lie on either side of the lock, about D/2 each, and the worst tap error of a sample is
about half its D plus the systematic error. The duty cycle does not split: tap 16 is high for D longer than tap 0
(sample 4 at ss_n40C_1v62 reads -1.007 and +1.039 % on its tap 16 edges, D = 2.046 %, and a duty of 49.781 % on
tap 0 and 51.827 % on tap 16), so the duty under mismatch spans 45.5 to 53.3 % with either lock, and the samples
with the largest D miss the stretch row. At ss_n40C_1v62 and ss_125C_1v62, sample 12 has D of 3.00 and 3.09 %.
Keeping the duty within 3 % takes a sigma of D under about 0.8 % of the period (2.5 sigma on top of a nominal duty
offset of up to 1 %), where the line's stage edges give about 0.9 % (sqrt(32) times 0.159 %, Mismatch).

The lock on both edges was held against a second simulation of one sample: `python -m bandspread.studies.lock_edges`
locks a sample of the sign-off twice in folders of its own, from that run's header, cells and `.spiceinit`, once on
both edges as the bench does and once on the rising edge of tap 16 alone. The first must repeat the bench's run of
the sign-off (control within 1 uV, both tap 16 figures within 0.001 %). Moving the rising-edge lock until the mean
of the two tap 16 errors is zero moves tap k by k/16 of that mean, to first order, and the lock on both edges must lie
within 0.15 % of the period of that estimate on every tap edge. `tests/test_lock_edges.py` holds the estimate on a
hand-worked case, a difference just inside and just past 0.15 %, the larger of two differences in both orders, and
the refusal of garbled errors, a missing run file or `.spiceinit`, and a log without the bench's figures.

    signoff run signoff/delay_line_sky130.toml                                                             # commit e66b90d
    python -m bandspread.studies.lock_edges build/signoff/delay_line_sky130/spec/lock/ss_n40C_1v62_sample_4  # commit e66b90d

| sample | rising-edge lock, worst (%) | estimate, worst (%) | lock on both edges, worst (%) | largest difference (%) |
|---|---|---|---|---|
| ss_n40C_1v62, sample 4 | 2.860, tap 15 after a falling tap 0 | 1.851 | 1.798 | 0.070, tap 15 after a rising tap 0 |
| ss_125C_1v62, sample 12 (commit 1697fb5) | 3.169, tap 16 after a falling tap 0 | 1.573 | 1.616 | 0.113, tap 15 after a falling tap 0 |

The worst figures are of the signed errors averaged over the two measured periods, where the sign-off prints the
larger of the two, so they lie a little below the sign-off's (1.799 %). The two locks of one study took 31 s of wall
time and 54 s of CPU.

Until commit c86b476 the merged netlist wrote a device of eight fingers with `m=8` alone, and the sky130 models,
which divide mismatch by sqrt(l w mult), gave it the mismatch of one finger, about 2.8 times too much. The merged
device now carries `mult` beside `m` (Extraction). `tests/test_fingers.py` holds the two against a second
simulation: 40 copies of a starving device of 8 fingers at ss_mm and 125 °C give a drain current sigma of 3.41 % as
fingers, 4.08 % merged with `mult` and 11.5 % with `m` alone (`tests/cases/fingers_starving.spice`).

The sizes then came from the tap error budget (Mismatch). Three attempts at the random part, all under the
rising-edge lock:

| attempt | change | figures | why it falls short |
|---|---|---|---|
| 1 | tap buffer three times as wide, load capacitor at half area (commit de6551d) | 4 and 3 of 40 over at the SS low-supply corners, worst 3.17 %; random part 2.26 to 2.29 % in the budget; RC fast end 1.655 ns | the inverters' spread stays, 0.15 % per stage edge against about 0.07 % for a random part of 1.1 % |
| 2 | inverter 1.5 times as wide; the same with the floor 1.5 and 2 times; the inverter 1.5 and 2 times as wide with the load capacitor back at 1.5 um | fast end 1.275 ns at ss_n40C_1v62 on C; at the bottom of that corner the range bench finds a tap that missed or added an edge; the floor twice as large takes the slow end at tt_125C_1v80 to 2.19 ns; with the full capacitor ss_n40C_1v62 gives no slow figure and tt_125C_1v80 reads 3.39 ns | the larger internal nodes share charge with the stage node at the bottom of the range, where the pulses are lost |
| 3 | inverter 0.25 um long, with two load capacitor sizes | fast end 2.62 and 2.96 ns at ss_n40C_1v62 on C | a long inverter passes the starved current slowly; the fast end goes far past 1.7 ns |

Attempts 2 and 3 changed the devices' sizes in the merged C netlist of commit de6551d, with the wiring as drawn
(session decks, not committed), and ran the range bench on them. By area, an inverter stage edge of 0.07 % needs
about five times the inverter's gate area. A wider inverter adds gate load and internal node capacitance, which the
fast end on RC cannot carry (1.655 ns against the 1.615 ns rule, Sizing) and which loses pulses at the bottom of the
range. The next step is the internal node as shared diffusion, the starving device and the inverter finger in one
active strip, which cuts both the internal node's capacitance and its contact resistance, and then a longer or wider
inverter.

With the lock on both edges `tap_error_mismatch` is met with 0.20 % of the period to spare. The budget's own rules
are still missed. The systematic part exceeds 0.6 % at six corners: the nominal tap error of the sign-off at commit
e66b90d reaches 0.96 % at ff_n40C_1v80, 0.90 % at ff_125C_1v80, 0.84 % at tt_n40C_1v80 and 0.68 to 0.76 % at
ss_n40C_1v80, ff_n40C_1v62 and tt_n40C_1v62. At ss_n40C_1v62 the budget puts -0.30 % of it on the rise and fall
imbalance of the odd taps (commit de6551d). The random part, 1.23 to 1.25 % with the lock on both edges (Mismatch),
exceeds its 1.1 %. At commit f574d8b every sample meets the FF
stretch row (1.994 % at sample 18) and the duty under mismatch (47.38 to 52.49 %, sample 26 at both SS low-supply
corners; 45.40 to 53.18 % at ff_n40C_1v80, which no row judges); the budget's rules were not run again.

### Noise and jitter

The `jitter` bench locks the line as the lock bench does, on both edges of tap 16, and then sizes its noise sources
at that corner and lock point in the same ngspice process. One stage (stage 8) is cut out of the flat extracted
line with every element on its own nets, held at its switching point by an inductor from output to input and a
large capacitor on the input, and fed with the line's mean `vbn` and `vbp` at the lock. `.noise` at its output and an
ac run with a current into it give the current density at a stage output, the output density divided by the
squared impedance. Each bias role (ctrl_n, diode_p, mirror_p, diode_n and the floor's dump_d and floor_n) is taken
out with its devices held by ideal sources at the lock point's mean voltages, and `.noise` of its drain current,
read as a voltage through a current-controlled source, gives its density. Each density is fitted as white plus
1/f^alpha from 10 MHz to 10 GHz. A current source then goes on every stage output (the front stage, the sixteen
stages and the load stage) and from each role's drain net to its rail, `alterparam` switches them on and `reset`
starts the transient. The line steps to the lock control from the top of the range, waits as many periods as the
lock's longest settling, and then runs three windows of 100 edges of tap 16, both senses. In each window each sense is
held against its own mean, so the figure is the jitter against an ideal clock over 50 periods. `jitter_rms_ps` is
the upper 95 % bound `rms (1 + 2/sqrt(2N))` over all 300 edges, `jitter_rms_raw_ps` the bare rms. A second
transient with the bias sources switched off and the same stage samples gives `jitter_stage_ps`, and
`jitter_bias_ps` is the root of the difference of squares.

Each source is a sequence drawn as ngspice's trnoise draws one, a Gaussian sample every step with its 1/f part
filtered from a second white sequence (Kasdin's method), linear between samples. It is written from a fixed seed
to a file that an XSPICE `filesource` reads, so a run repeats exactly. With ngspice's own trnoise, which draws anew on
every run and cannot be seeded, the figure at ff_125C_1v80 read 2.02 to 2.60 ps raw over six runs of three windows,
and 3.39 ps (bound) in one whole sign-off run, so the verdict changed from run to run (bench at commit be1716a with
the session's trnoise sources, not committed). The fixed seeds give one draw per corner: the line's 24 sources take
seeds 2 to 25 in a fixed order at every corner, and the static stage takes seed 1. A trnoise source also breaks the time step at
every sample and doubled the bench's CPU, which the file source does not.

The sample step is the largest of 100, 50, 20 and 10 ps whose static case stays within 1 dB of `.noise` in both
parts of its band at every corner. The `noise_static` bench holds the cut stage at its switching point with the
bias at the start table's control (the bias taken out with ctrl_n, the diodes and the mirror, floor off), puts the
stage's source on its output, and compares the power of a 2 us record with `.noise` integrated over 50 MHz to 1
GHz and over 1 to 10 GHz. The upper part shows the step, where the stage's own roll-off leaves little of the whole
band. The project's row `noise_static` holds both parts within 1 dB at every corner.

    make noise-step    # commit b01025a, 89.6 s wall, 8.0 CPU min; doc/noise_step_sky130.md

| step (ps) | worst part over the twelve corners (dB) | result |
|---|---|---|
| 100 | -2.42 (ff_125C_1v62, 1 to 10 GHz) | missed |
| 50 | -1.08 (ss_125C_1v80, 1 to 10 GHz) | missed |
| 20 | -0.74 (tt_125C_1v80, 50 MHz to 1 GHz) | chosen |
| 10 | -0.43 (tt_125C_1v62, 1 to 10 GHz) | |

At 20 ps the lower part reads -0.11 to -0.74 dB and the upper part -0.23 to -0.55 dB. The lower part of one fixed
draw is the less certain: the white sequence of seed 1 alone reads 0.4 dB low from 100 to 500 MHz against its own
density.

Per corner, in `signoff run signoff/delay_line_sky130.toml -j 4` at commit f574d8b (periods are the lock's and the two
jitter transients'; the CPU is of that machine, Sign-off):

| corner | jitter_rms_ps | raw | stage alone | bias | bias share of the power (%) | stage white density (pA/rtHz) | noise_db, 50 MHz to 1 GHz / 1 to 10 GHz | periods | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 2.15 | 1.99 | 0.82 | 1.81 | 83 | 2.47 | -0.14 / -0.38 | 20 + 246 | 171 |
| tt_n40C_1v62 | 1.77 | 1.63 | 0.44 | 1.57 | 93 | 1.50 | -0.16 / -0.31 | 20 + 246 | 167 |
| tt_125C_1v80 | 2.12 | 1.96 | 1.14 | 1.59 | 66 | 4.09 | -0.71 / -0.52 | 26 + 258 | 173 |
| tt_125C_1v62 | 2.09 | 1.93 | 1.12 | 1.58 | 67 | 3.65 | -0.10 / -0.54 | 23 + 252 | 165 |
| ss_n40C_1v80 | 1.92 | 1.77 | 0.59 | 1.67 | 89 | 1.92 | -0.13 / -0.27 | 17 + 240 | 126 |
| ss_n40C_1v62 | 1.14 | 1.05 | 0.22 | 1.03 | 96 | 0.92 | -0.13 / -0.23 | 19 + 244 | 124 |
| ss_125C_1v80 | 1.87 | 1.72 | 0.95 | 1.44 | 70 | 3.81 | -0.11 / -0.56 | 24 + 254 | 133 |
| ss_125C_1v62 | 1.34 | 1.24 | 0.85 | 0.90 | 52 | 3.34 | -0.15 / -0.34 | 19 + 244 | 128 |
| ff_n40C_1v80 | 2.89 | 2.67 | 1.12 | 2.42 | 82 | 2.98 | -0.16 / -0.46 | 31 + 250 | 195 |
| ff_n40C_1v62 | 2.25 | 2.08 | 0.81 | 1.91 | 85 | 2.19 | -0.15 / -0.34 | 20 + 246 | 165 |
| ff_125C_1v80 | 2.63 | 2.44 | 1.39 | 2.00 | 67 | 4.47 | -0.36 / -0.35 | 29 + 264 | 186 |
| ff_125C_1v62 | 2.29 | 2.12 | 1.34 | 1.64 | 60 | 3.98 | -0.15 / -0.54 | 36 + 260 | 182 |

The jitter row is met at every corner, 2.89 ps at most (ff_n40C_1v80) against 3.0 ps, and the `noise_static` row
with -0.71 dB at most. The bias carries 52 to 96 % of the jitter power. Its white and 1 GHz flicker densities (pA/rtHz) at three corners,
in the `.ci/run` at commit 5cd163b, with the floor before commit f574d8b:

| corner | ctrl_n | diode_p | mirror_p | diode_n | dump_d | floor_n |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 2.15 / 0.36 | 2.08 / 0.06 | 2.05 / 0.05 | 2.98 / 0.93 | 2.19 / 0.00 | 2.13 / 0.00 |
| ff_125C_1v80 | 2.07 / 0.19 | 2.22 / 0.03 | 2.26 / 0.04 | 3.54 / 0.67 | 2.71 / 0.00 | 2.62 / 0.00 |
| ss_n40C_1v62 | 2.99 / 0.66 | 2.35 / 0.08 | 2.28 / 0.07 | 3.32 / 1.15 | 2.17 / 0.00 | 2.08 / 0.00 |

The margin is 0.11 ps (0.17 ps at ff_125C_1v80 before commit f574d8b), and it holds for these seeds only. Over the six trnoise runs at ff_125C_1v80 above the
bound read 2.18 to 2.81 ps, and one run in a whole sign-off read 3.39 ps, so with other draws the line misses the
row at FF in about one run in seven. With each role's sources alone at ff_125C_1v80 (one window, two trnoise
runs each, session scripts on the bench of commit be1716a) the roles read 0.51 to 1.12 ps each, diode_n the most,
then floor_n, dump_d, ctrl_n, mirror_p and diode_p, and the stage sources alone 1.20 and 1.28 ps. White noise
alone left the bias share where it was (1.44 to 2.61 ps over four runs), so flicker is not what sets it. Changes of the bias were tried on copies of the extracted netlist at ff_125C_1v80 (session decks, not committed):

| attempt | bias or total jitter | cost |
|---|---|---|
| every bias device and the floor capacitor three times as wide | bias alone 2.06 ps, one run (1.9 ps before) | about 124 uA more supply, from the bias currents at the lock |
| 1 pF more on `vbn` | bias alone 1.40 to 1.96 ps over four runs | lock 42 periods against 30 |
| 0.3 pF more on the floor's `fd` | bias alone 1.63 to 2.21 ps over four runs | lock 34 periods against 30 |
| 1 pF more on `vbp` | | no lock: a control did not settle within 40 periods |
| the bias twice as wide, with 1.5 pF on `vbp`, 1 pF on `vbn` and 0.2 pF on `fd` | total 1.88 to 2.29 ps raw over four runs (2.34 on the mean before) | lock 82 periods against 30 |

The bias nodes' white noise is set by their capacitance, the starving gates' about 1.5 pF on `vbp` and 1 pF on
`vbn`, since a wider diode lowers its impedance as much as it raises its noise current and widens the band into the
window. Capacitance slows the bias, which the lock pays for in periods against the CPU budget. A line with margin at
FF needs less sensitivity of the stage current to its gate voltage (longer starving devices at the same current, so
that their gate capacitance grows as their gm over current falls) and a bias whose current grows with that
capacitance.

#### Hand checks and a second simulation

At tt_n40C_1v80 (`noise_static` and `jitter` in the sign-off run above):

| check | hand | simulation | ratio |
|---|---|---|---|
| integrated white output noise of the static stage against kT/C: C = 26.1 fF and R = 42.8 kohm from the ac run's single pole, kT/C = (351 uV)², white density W = (2.34 pA)²/Hz, so W R / 4C = kT/C × W R / 4kT with W R / 4kT = 18.0 | 1.49 mV | 1.54 mV (`.noise` white fit times the ac run's impedance, 1 MHz to 100 GHz) | 1.03 |
| one stage's edge jitter against its output noise divided by the slew at the switching point: 2.01 mV in 10 MHz to 10 GHz at the lock point, 7.44 V/ns at stage 8's crossings | 0.271 ps | 0.206 ps, the stage-alone jitter of tap 16 over the square root of the 17 stage outputs before it | 0.76 |

Over the twelve corners the first ratio is 1.00 to 1.05. The second is 0.36 to 0.88: the static stage's pole
(R of 36 to 215 kohm) sets its output noise, while a switching edge gathers noise for about one stage delay, so the
hand figure is high where R is large (0.36 at ss_n40C_1v62, R = 215 kohm). A factor of 2 in the sources' amplitude
would put the second ratio at 1.52 at tt_n40C_1v80.

`make jitter-check` runs the jitter bench at tt_n40C_1v80 and then a deck of its own (`bandspread/studies/jitter_check.py`):
the line at the bench's lock control from its operating point, ngspice trnoise sources with amplitudes worked out
in its `.param` lines from the bench's printed densities, 60 periods of settling and 400 edges in windows of 100.

| figure at tt_n40C_1v80 | jitter bench | second simulation, two runs |
|---|---|---|
| rms, all sources (ps) | 2.338 | 1.777, 1.925 |
| rms, stage sources alone (ps) | 0.849 | 0.734, 0.775 |
| bias share (ps) | 2.178 | 1.619, 1.762 |

    make jitter-check    # 1.777 ps: the tree just before commit b01025a, with the same code, 3 min 50 s wall, 3.9 CPU min
    make jitter-check    # 1.925 ps: commit b01025a, 4 min 5 s wall, 4.1 CPU min

The bench's fixed draw reads 21 to 32 % above the two trnoise runs, within the spread that the trnoise runs of the
bench showed at one corner (1.41 and 2.37 ps raw for one window at tt_n40C_1v80). The line's jitter is not run on
its RC extraction yet (Sign-off): a jitter run there would take about 25 CPU minutes a corner, some 330 periods at
the RC lock's 4.7 s a period. The `noise_static` bench on the reduced RC netlist at ss_n40C_1v62 (commit 72ce129,
27 s of ngspice CPU) reads +0.15 dB from 50 MHz to 1 GHz and -1.74 dB from 1 to 10 GHz. `.noise` counts the thermal
noise of the wire resistors on the cut stage's nets, which no source carries: with every resistor of the netlist
made noiseless (`noisy=0`) the same run reads -0.12 and -0.28 dB. On RC the jitter bench leaves the wires' own
noise out likewise.

## SG13G2

### Size table

W is the width of one finger. The table is `SIZES["sg13g2"]` in `bandspread/sizes.py`. Every device is the
kit's `sg13_lv_nmos` or `sg13_lv_pmos`, and the floor capacitor is `cap_cmim`.

| device | W (um) | L (um) | fingers |
|---|---|---|---|
| starve_n | 3.0 | 0.13 | 12 |
| starve_p | 6.0 | 0.13 | 12 |
| inv_n | 3.5 | 0.13 | 1 |
| inv_p | 5.5 | 0.13 | 1 |
| buf_n | 0.3 | 0.13 | 1 |
| buf_p | 0.45 | 0.13 | 1 |
| load_cap | not placed (count 0) | | |
| ctrl_n | 2.0 | 0.13 | 2 |
| diode_p, mirror_p | 2.0 | 0.13 | 1 |
| diode_n | 1.0 | 0.13 | 1 |
| charge_p, dump_n | 1.0 | 0.13 | 1 |
| floor_cap (cap_cmim, four units) | 1.15 | 1.15 | |
| dump_d | 10.0 | 0.13 | 4 |
| floor_n | 1.6 | 1.5 | 2 |

Each starving device is 36 times the bias diode on its side, all at the minimum length, so that a small ctrl_n can
pull `vbp` near `vss` against a small diode at the top of the range. ctrl_n is kept
small because at 0.2 V and ff_125C_1v20 its 4 um conduct 1.37 uA (a scratch DC deck at 0.7 V on the drain), which
the mirror multiplies into the stages. With that leakage alone (floor study, `current:0`) the line at ff_125C_1v20
runs at about 3.1 ns and has not settled in 200 periods, far slower than the floor holds it.

The stage node carries no load capacitor. The tap buffer's pfet of 0.45 um against the nfet's 0.3 um sets the duty
cycle of the taps; with a pfet of 0.6 um the sizing study read up to 53.6 % at ss_n40C_1v08 (commit b8a9b1a).

### Sizing

The study is the one of the SKY130 line, with the PSP models loaded as OSDI from a `.spiceinit` that every run
writes. Every stage node carries 3.0 fF of wiring, the drawn stage's 2.956 fF (Layout), and every node has a
1 Tohm shunt, without which ngspice finds no operating point at the top of the range at ss_n40C_1v20. The bottom
of the range runs for 200 periods.

    python -m bandspread.sizing --kit sg13g2 --jobs 8    # commit a64557b

| corner | fast (ns) | fast, third edge (% of period) | slow (ns) | slow, third edge (% of period) | tap 16 at bottom (V) | top, vbp and vdd - vbn (V) | lock vctrl (V) | rise - fall (ps) | supply (mA) | duty (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v20 | 0.493 | +0.00 | 1.313 | +920.03 | -0.02 to 1.23 | 0.087, 0.240 | 0.462 | -2.5 | 0.812 | 50.2 to 50.9 |
| tt_n40C_1v08 | 0.632 | -0.05 | 1.559 | +1115.26 | -0.03 to 1.12 | 0.087, 0.200 | 0.492 | -1.9 | 0.741 | 50.0 to 51.1 |
| tt_125C_1v20 | 0.523 | -0.00 | 1.558 | +4128.34 | -0.01 to 1.22 | 0.096, 0.267 | 0.333 | -0.8 | 0.831 | 50.1 to 50.8 |
| tt_125C_1v08 | 0.633 | +0.00 | 1.748 | +6621.89 | -0.01 to 1.10 | 0.092, 0.228 | 0.362 | 0.1 | 0.742 | 50.0 to 51.0 |
| ss_n40C_1v20 | 0.594 | +0.00 | 1.391 | +719.10 | -0.04 to 1.25 | 0.079, 0.227 | 0.537 | -1.0 | 0.806 | 50.2 to 51.5 |
| ss_n40C_1v08 | 0.785 | +0.01 | 1.969 | +1300.51 | -0.04 to 1.13 | 0.081, 0.189 | 0.590 | 0.1 | 0.745 | 49.8 to 51.9 |
| ss_125C_1v20 | 0.640 | +0.00 | 1.708 | +1706.87 | -0.02 to 1.23 | 0.085, 0.253 | 0.432 | 2.0 | 0.810 | 50.1 to 51.3 |
| ss_125C_1v08 | 0.793 | +0.00 | 1.956 | +1735.58 | -0.02 to 1.11 | 0.083, 0.216 | 0.475 | 2.5 | 0.742 | 49.9 to 51.7 |
| ff_n40C_1v20 | 0.404 | -0.00 | 1.238 | +5491.77 | -0.02 to 1.22 | 0.099, 0.249 | 0.389 | -3.6 | 0.831 | 50.1 to 50.6 |
| ff_n40C_1v08 | 0.504 | +0.00 | 1.437 | +1608.21 | -0.02 to 1.11 | 0.095, 0.209 | 0.414 | -3.1 | 0.746 | 50.1 to 50.7 |
| ff_125C_1v20 | 0.430 | +0.00 | 1.278 | +47.97 | -0.01 to 1.22 | 0.114, 0.270 | 0.256 | -3.9 | 0.889 | 50.1 to 50.6 |
| ff_125C_1v08 | 0.510 | +0.00 | 1.402 | +137.27 | -0.01 to 1.10 | 0.106, 0.233 | 0.276 | -2.7 | 0.770 | 50.2 to 50.8 |

The starving gates at the top of the range are the averages of `vbp` and `vdd` less `vbn` over the last four
periods of the top run.

| rule | figure | result |
|---|---|---|
| fast end at most 0.8075 ns | 0.793 ns at ss_125C_1v08, 0.785 ns at ss_n40C_1v08 | met |
| slow end at least 1.2075 ns | 1.238 ns at ff_n40C_1v20, 1.278 ns at ff_125C_1v20 | met |
| slow end below 2.0 ns | 1.969 ns at ss_n40C_1v08 | met |
| line passes the clock at the bottom, full swing, settled edges | every corner, without mismatch and with a 50 % clock | met; not run under mismatch |
| lock to one period inside the control range | 0.256 to 0.590 V | met at every corner |
| supply current at most 0.9 mA | 0.889 mA at ff_125C_1v20 | met |
| stage delay spread under mismatch at most 0.3 % of the period | 0.183 % at ff_125C_1v20 (Mismatch) | met |
| third edge within 0.1 % of the period of the settled delay, top of the range | 0.05 % at tt_n40C_1v08 | met |
| the same at the bottom of the range | 48 to 6622 % of the period | missed, see Settling |

The starving gates do not reach the rails at the top of the range: `vbp` stands 0.08 to 0.11 V above `vss` and
`vbn` 0.19 to 0.27 V below `vdd`. The fast end meets its rule with the gates there. In scratch decks a mirror_p of two
fingers raised `vbn` to 0.13 V below `vdd` and gained about 6 ps at ss_125C_1v08, but it doubles the n side's gain
at the bottom, and then no ideal floor current held ff_n40C_1v20 over 1.2075 ns and ss_n40C_1v08 under two periods.

Rise minus fall of a stage lies within ±4 ps and the duty of taps 0, 1, 8, 15 and 16 within 49.8 to 51.9 %.

Earlier tables, each run with the same command at its commit, show how the table came about.

| commit | change | fast end, worst (ns) | slow end, least to most (ns) | supply, most (mA) |
|---|---|---|---|---|
| a06e7ad | first table: SKY130's bias shape, four starving fingers, 1.0 fF of wiring | 1.206 at ss_n40C_1v08, no lock there and at ss_125C_1v08 | stops at every corner | 1.077 |
| 2d3cdfa | stage of 2.5 and 5 um with twelve starving fingers, bias one to thirty at 0.13 um, floor diode of 80 um at 0.13 um and floor_n of 8 um at 2 um; 1.5 fF (`--allowance 1.5`) | 0.796 at ss_125C_1v08 | 0.759 at ff_n40C_1v20 to 1.354 at ss_125C_1v08 | 0.748 |
| a5a190a | floor diode of 40 um and floor_n of 4 um, as the floor probes had them; 1.5 fF | 0.796 | 1.024 at ff_n40C_1v20; not settled in 100 periods at four corners | 0.747 |
| 8dcaa4d | stage of 3 and 6 um with its extracted 2.911 fF, floor units of 1.185 um, 200 periods at the bottom | 0.815 at ss_125C_1v08 | 1.169 at ff_n40C_1v20 to 1.905 at ss_125C_1v08 | 0.890 |
| b8a9b1a | inverter of 3.5 and 5.5 um, floor units of 1.15 um | 0.798 | 1.173 at ff_n40C_1v20 to 1.905 | 0.899, duty 53.6 % at ss_n40C_1v08 |
| c013418 | tap buffer pfet of 0.45 um, floor_n of 1.6 by 1.5 um, the 1 Tohm shunt | 0.793 | 1.238 to 1.969 | 0.889 |

### Bottom of the control range

The floor window on SG13G2 is narrow. With an ideal current in place of the floor, the line at the cold low-supply
corner needs about 1.7 times the current that keeps the hot fast corner over 1.2075 ns.

    python -m bandspread.floor_study --kit sg13g2 --jobs 6 design current:3 current:5 current:7    # commit c013418
    python -m bandspread.floor_study --kit sg13g2 --jobs 2 --set dump_d.l=1.0 --set floor_n.l=1.0 --set floor_n.w=4.0 design    # commit c013418
    python -m bandspread.floor_study --kit sg13g2 --corners ff_125C_1v20,ff_n40C_1v20 --jobs 2 current:0    # commit a64557b

Settled delay in ns after 200 periods, "stops" where the last stage node swings by less than 1 V in the last four
periods, and "not settled" where it swings but two successive periods differ by more than 0.1 % of the period.
`current:I` is an ideal current of I uA from `vbp` to `vss` in place of the floor.

| floor | tt_n40C_1v20 | tt_n40C_1v08 | tt_125C_1v20 | tt_125C_1v08 | ss_n40C_1v20 | ss_n40C_1v08 | ss_125C_1v20 | ss_125C_1v08 | ff_n40C_1v20 | ff_n40C_1v08 | ff_125C_1v20 | ff_125C_1v08 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| design | 1.313 | 1.559 | 1.558 | 1.748 | 1.391 | 1.969 | 1.708 | 1.956 | 1.238 | 1.437 | 1.278 | 1.402 |
| current:3 | 1.869 | 2.164 | 1.557 | 1.704 | 2.105 | not settled | 1.822 | 2.033 | 1.647 | 1.849 | 1.225 | 1.316 |
| current:5 | 1.476 | 1.694 | 1.239 | 1.366 | 1.690 | 1.958 | 1.468 | 1.647 | 1.279 | 1.436 | 0.997 | 1.083 |
| current:7 | 1.220 | 1.406 | 1.056 | 1.171 | 1.411 | 1.646 | 1.243 | 1.409 | 1.054 | 1.186 | 0.869 | 0.950 |
| design, dump_d and floor_n both 1.0 um long | stops | stops | 1.597 | 1.844 | stops | stops | 1.886 | stops | stops | stops | 1.230 | 1.388 |

At 3 uA ff_125C_1v20 reads 1.225 ns while ss_n40C_1v08 has not settled, and it takes 5 uA to bring ss_n40C_1v08
under two periods (1.958 ns), where ff_125C_1v20 falls to 0.997 ns.

The clocked floor of SKY130 gives the opposite spread, because C (VDD - Vgs) is smallest where the supply is low
and the diode's threshold is high. With its diode and mirror of one length the cold corners stop (last row
above). The SG13G2 floor therefore takes a short diode and a long floor_n. In this kit a 0.13 um device has a higher
threshold than a long one at the same current, and the difference grows in the cold, so a long device mirrored
from a short diode carries more current at -40 °C. In scratch decks of the floor alone into a fixed `vbp`, a 0.13 um
diode of 80 um mirrored by a floor_n of 4 by 2 um gave 5.08 uA at ss_n40C_1v08 and 2.29 uA at ff_125C_1v20,
against 2.26 and 4.88 uA for a 1 um diode of 20 um. floor_n's 1.5 um balances two pairs of corners: the cold
low-supply corners against the hot fast ones, which want more of this rise, and ff_n40C_1v20 against
ss_125C_1v08, which want less of it. The chosen table leaves 2.5 % at ff_n40C_1v20 and 1.6 % at ss_n40C_1v08.

### Settling

The top of the range settles by the third edge at every corner, 0.05 % of the period at most. At the bottom the
line starts from ctrl_n's leakage alone, as on SKY130, and the floor slews `vbp` across the gates of 18 starving
pfets of 72 um by 0.13 um at a few uA, so the third edge lies 0.5 to 66 periods from the settled delay. Every corner
settles within the 200 periods of the study. The range bench must read settled edges there.

### Mismatch

The mismatch probe is retired (SKY130, Mismatch); its figures below stand as the run at commit c013418, and the
tap error budget comes to SG13G2 with the lock bench.

    python -m bandspread.mismatch_probe --kit sg13g2 --seeds 1,2,3,4,5,6,7,8 --jobs 8 ff_n40C_1v20:0.389 ff_125C_1v20:0.256 ss_n40C_1v08:0.590 ss_125C_1v08:0.475 tt_125C_1v20:0.333    # commit c013418

    python -m bandspread.mismatch_probe --kit sg13g2 --nominal --seeds 1 --jobs 5 (the same points)    # commit c013418

| corner | vctrl (V) | stage delay (ps) | sigma, 8 samples (% of period) | sigma without mismatch (% of period) |
|---|---|---|---|---|
| ff_n40C_1v20 | 0.389 | 62.0 | 0.182 | 0.093 |
| ff_125C_1v20 | 0.256 | 62.1 | 0.183 | 0.098 |
| ss_n40C_1v08 | 0.590 | 61.6 | 0.103 | 0.050 |
| ss_125C_1v08 | 0.475 | 61.6 | 0.098 | 0.038 |
| tt_125C_1v20 | 0.333 | 62.7 | 0.147 | 0.067 |

The spread is largest at the FF corners, where the line locks nearest the bottom of the range and the starving
devices run at the least overdrive: 0.183 % of the period at ff_125C_1v20, inside the 0.3 % rule. About half of it
is there without the mismatch models, as on SKY130.

### Layout

The cells are drawn by the same generators as on SKY130, through the kit's roles (Metal1 as the local conductor,
Metal2 upward for routing, the floor units between Metal5 and TopMetal1). Each cell has its substrate guard ring and
a dummy at both ends of every device row. The kit's DRC deck states no rule on what lies under a MIM, so the layout
check's MIM test does not run on SG13G2. The Metal5 plates of the floor units stand M5.e (0.24 um) apart, as each
is wider than 0.39 um over a run of more than 1.0 um. The kit's deck, which signoff runs, does not report plates
closer than that, so `tests/test_layout.py` holds their gap.

| cell | size (um) | area (um²) | drc | lvs | pex |
|---|---|---|---|---|---|
| delay_stage | 9.20 × 22.92 | 210.86 | pass | pass | pass |
| delay_bias | 10.78 × 36.06 | 388.67 | pass | pass | pass |

Figures from `signoff run signoff/delay_line_sg13g2.toml` at commit 0e27194 for the stage, with drc and lvs run
again at commit de6551d (`--only drc,lvs`) with the same sizes, and at commit ad47472 for the bias. In the
extracted stage (`make wiring`, commit 0e27194) `out` carried 2.253 fF and `in` 0.703 fF of wiring, 2.956 fF
together, and the studies carry 3.0 fF. Since the stage was drawn for resistance (commit 8e31c32) `out` carries
2.330 fF and `in` 0.716 fF, 3.046 fF together (`make wiring`, commit de6551d), and `make wiring` fails on SG13G2:
the drawn stage is over the allowance of the schematic studies by 0.046 fF. Neither the studies nor the stage has
been changed for it, and CI does not run `make wiring`.
