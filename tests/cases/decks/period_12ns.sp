* planted deck for checks/consistency.tcl: a clock period not the spec's
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
VDD vdd 0 1.8
VCLK clk 0 pulse(0 1.8 5e-9 130e-12 130e-12 5.87e-9 12e-9)
.end
