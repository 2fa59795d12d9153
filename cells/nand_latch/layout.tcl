# cells/nand_latch/layout.tcl -- Magic layout of the NAND SR latch: the NOR
# latch's drawing (cells/nor_latch/layout.tcl), which reads the cell's rest
# level from the spec and draws the NAND's NMOS stacks and PMOS pairs where the
# NOR has its PMOS stacks and NMOS pairs; the floorplan, mirror axis, dummies
# and guard ring are the same.
source [file join [file dirname [info script]] .. nor_latch layout.tcl]
