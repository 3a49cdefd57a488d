delay line test circuit
xdut clk vctrl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss delay_line
vdd vdd 0 {vdd}
vss vss 0 0
.param ctrl = {vdd - ctrl_margin}
vctrl vctrl 0 dc {ctrl}
vclk clk 0 pulse(0 {vdd} {0.1 / fclk} 20p 20p {clk_duty / fclk - 20p} {1 / fclk})
ctap0 tap0 0 {tap_load}
ctap1 tap1 0 {tap_load}
ctap2 tap2 0 {tap_load}
ctap3 tap3 0 {tap_load}
ctap4 tap4 0 {tap_load}
ctap5 tap5 0 {tap_load}
ctap6 tap6 0 {tap_load}
ctap7 tap7 0 {tap_load}
ctap8 tap8 0 {tap_load}
ctap9 tap9 0 {tap_load}
ctap10 tap10 0 {tap_load}
ctap11 tap11 0 {tap_load}
ctap12 tap12 0 {tap_load}
ctap13 tap13 0 {tap_load}
ctap14 tap14 0 {tap_load}
ctap15 tap15 0 {tap_load}
ctap16 tap16 0 {tap_load}
.option method=gear klu
.control
set num_threads=1
.endc
.end
