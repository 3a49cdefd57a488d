# Review table

The design review of the first plan found DR-1 to DR-13. A second review of the plan and the specification
added five cases, numbered R2-1 to R2-5 here, and the stage rework review SR-1 to SR-5. Each row names the test or run that covers the finding in this
project, or the part that is not built yet. A finding whose part is not built yet is carried as a row of
`signoff/pending` with the rule it sets.

## First review

| id | finding | covered by | state |
|---|---|---|---|
| DR-1 | CI CPU budget broken about tenfold | `.ci/run` prints the CPU time of pytest and of each `signoff run`; the lock search starts from `benches/lock_start.csv` (`make lock-table`) and runs in one ngspice process; the line is simulated from its C extraction with equal fingers merged; the time step comes from the step study (delay line datasheet, Benches) | covered on SKY130: the `delay_line_sky130` run takes 31.0 CPU minutes against its 45; SG13G2's line is not built yet |
| DR-2 | jitter runs exceed the 30-minute run limit | the jitter bench | not built yet |
| DR-3 | noise sized once, wrong at hot corners | the jitter bench and the `noise_static` study | not built yet |
| DR-4 | odd taps inverted, wrong edge pairing | the lock bench pairs each tap edge with the tap 0 edge it came from by edge number and prints magnitudes (`bandspread/edges.py`); `tests/test_bench.py` covers odd taps, residuals of either sign, unequal delays in both orders and a tap that misses an edge; a second simulation agreed within 0.046 % of the period | covered |
| DR-5 | rise and fall imbalance | tap error and duty on every tap and both edges at all twelve corners, on the extracted line (delay line datasheet, Sign-off) | covered on SKY130: tap error 1.736 % at most (ss_125C_1v80), duty 47.98 to 51.95 % |
| DR-6 | SG13G2 fast end | the SG13G2 sizing study at all twelve corners with the drawn stage's 2.956 fF of wiring (delay line datasheet, SG13G2, Sizing) | covered on the schematic: 0.793 ns at ss_125C_1v08 against 0.8075 ns; the range bench comes with the whole line |
| DR-7 | a MOS floor leg cannot hold the bottom of the range | the clocked floor; the range bench on the extracted line at all twelve corners, on settled edges and the swing of tap 16 (delay line datasheet, Sign-off) | covered on SKY130: slow end 2.481 ns at least (tt_125C_1v80); below two periods is missed at ss_n40C_1v62 (4.509 ns), a stretch row |
| DR-8 | primitives and charge pump could never pass `spec` | the primitives and charge pump configurations | not built yet |
| DR-9 | a crashed stretch bench passes as a note | `make test` runs `python -m bandspread.stretch` on each report; `tests/test_stretch.py` | covered; a stretch row whose bench does not exist yet is printed as not built, because signoff refuses a pending row for it |
| DR-10 | 500 Monte Carlo samples cost about 53 CPU hours | `make monte-carlo-500` | not built yet |
| DR-11 | SKY130 tap error under mismatch close to 2 % | `tap_error_mismatch` with 40 samples at each SS low-supply corner on the extracted line | missed: 5.078 % worst, 25 of 40 samples over 2 % at ss_n40C_1v62 and 40 of 40 at ss_125C_1v62 (pending row) |
| DR-12 | xschem writes the top cell as a comment | `xschem/xschemrc` sets `top_is_subckt`; `tests/test_netlist.py::test_top_cell_ports` and `test_missing_top_cell` | covered |
| DR-13 | 16 rounded taps fall short of the EMI stretch row | the EMI model | not built yet |

## Second review

| id | case | result | covered by |
|---|---|---|---|
| R2-1 | mismatch is sampled only at SS, where the starving devices matter least | held: with the first stage the mismatch probe gave 0.706 % of the period at `ff_n40C_1v62` against 0.452 % at `ss_n40C_1v62`; with the present stage it gives 0.252 % at `ff_n40C_1v80`, 0.188 % at `ff_n40C_1v62` and 0.120 % at `ss_n40C_1v62` (delay line datasheet, Mismatch); on SG13G2 0.183 % at `ff_125C_1v20` against 0.103 % at `ss_n40C_1v08` and 0.098 % at `ss_125C_1v08` | SKY130: the stretch row `tap_error_mismatch_ff`, 40 samples at `ff_n40C_1v80`, printed by every sign-off run; it stays a stretch row while the locked row is missed, since the pending list takes no new row (6.325 % worst, 35 of 40 samples over 2 %); SG13G2: the pending row `delay_line_sg13g2:spec:tap_error_mismatch` asks for the same at `ff_125C_1v20` |
| R2-2 | jitter leaves out bias noise, which moves all stages together | held for the plan | pending row `delay_line_sky130:spec:jitter`: one shared trnoise source on each bias rail, sized from `.noise` of the bias |
| R2-3 | a line that stops passing the clock at the bottom can pass `delay_slow` | held, and shown on the schematic with the first stage: the third rising edge at `ff_n40C_1v80` crossed the line in 2.798 ns while the fifteenth never reached tap 16 | the range bench prints no slow delay unless tap 16 comes within 10 % of each rail between every crossing in its last two periods, and refuses edges that a stage missed (`tests/test_bench.py`); on the extracted line with diode_n at 2.0 um it printed none at ss_n40C_1v62, which led to diode_n of 1.6 um |
| R2-4 | the pump's up input is naturally active low, with no idle check | held for the plan | pending rows `charge_pump_*`: port `up_n`, active low, and an idle check with both inputs off |
| R2-5 | signed ratio and mismatch errors can pass a maximum-only row | held for the plan | pending rows `primitives_*` and `charge_pump_*`: magnitudes printed, tests with mixed signs |

## Stage rework review

| id | finding | covered by | state |
|---|---|---|---|
| SR-1 | the bias settles over many periods | the sizing study's third-edge rule at both ends of the range; the range and lock benches count the line settled only when three successive periods agree within half the lock residual, comparing edges launched two periods or more after a step of `vctrl` (delay line datasheet, Benches) | partly: the benches judge settled edges only; the design still misses the rule at the bottom, and after a step to the lock point on the extracted line at ss_n40C_1v62 the delay moves by about half its remaining distance each period (Settling) |
| SR-2 | the load capacitor's own corners | the studies place the kit's MIM device at the corner's capacitor model with the drawn stage's extracted 3.1 fF of wiring (`bandspread/sizing.py`, `make wiring`, `tests/test_wiring.py`) | covered |
| SR-3 | no resistor floor holds the window | the clocked floor and three recorded attempts in the floor study (delay line datasheet, Bottom of the control range); on SG13G2 the same floor with a short diode and a long floor_n (delay line datasheet, SG13G2, Bottom of the control range) | partly: as DR-7 on SKY130; met on the SG13G2 schematic |
| SR-4 | SG13G2 cannot carry a load capacitor | the load capacitor is a row of the size table with a count of 0 on SG13G2, left out by the netlist mapper and the layout (`tests/test_netlist_kits.py`, `tests/test_layout.py`); the same clocked floor with a short diode and a long floor_n; the SG13G2 sizing study (delay line datasheet, SG13G2) | covered on the schematic: slow end 1.238 to 1.969 ns, fast end 0.793 ns at most; the starving gates at the top stand near but not at the rails (SG13G2, Sizing) |
| SR-5 | bias noise in the jitter figure | the jitter bench, with trnoise sources on the bias devices | not built yet |
