* planted deck for checks/consistency.tcl: a release level not a rail
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
VDD vdd 0 1.8
VS0 s0 0 pulse(1.2 0.0 0.1e-9 130e-12 130e-12 1 2)
VR0 r0 0 pulse(1.8 0.0 0.1e-9 130e-12 130e-12 1 2)
.end
