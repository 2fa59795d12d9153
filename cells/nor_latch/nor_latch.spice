* rastab_nor_sr -- NOR SR latch entropy cell (hand-written).
*
* Two NOR2 gates, cross-coupled, wired as in the latch-TRNG literature
* ("Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators", sect. 2.1, Fig. 1):
* each gate takes its external input on input A (the inner pull-up, next to
* the output, and one parallel pull-down) and the feedback on input B (the
* outer pull-up, next to VPWR), so both gates see the same drive.
* The external input sits next to the output so that the stack's middle node
* (pa, pb) is reset to VPWR at rest (S = R = 1 turns the inner device off while
* the feedback device, its gate at 0, ties the middle node to VPWR). With the
* order reversed the middle node floats at rest and keeps a trace of the last
* outcome, which makes successive bits anti-correlated (docs/characterization.md).
*
*   xa = NOR(R, xb)   the Q half      xb = NOR(S, xa)   the QN half
*   Q  = INV(xb)                      QN = INV(xa)      (equal buffers on both sides)
*
* Rest: S = R = 1 holds xa = xb = 0 (Q = QN = 1). Evaluation: S and R fall;
* the half released first rises and wins. dt = t_rel(S) - t_rel(R) > 0 (R first)
* gives xa = 1, Q = 1.
* Sizes come from spec/rastab.tcl as .param nor_<key> (spec::size_params).
* Diffusion area and perimeter: a single-finger device with 0.29 um contacted
* diffusion on each side (sky130 li1 contact pitch), as the layout draws it.
.subckt rastab_nor_sr S R Q QN VPWR VGND
* gate A (Q half): output xa
XPA1 pa  xb VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_wp} L={nor_l} ad={nor_wp*0.29} as={nor_wp*0.29} pd={2*nor_wp+0.58} ps={2*nor_wp+0.58}
XPA2 xa  R  pa   VPWR sky130_fd_pr__pfet_01v8 W={nor_wp} L={nor_l} ad={nor_wp*0.29} as={nor_wp*0.29} pd={2*nor_wp+0.58} ps={2*nor_wp+0.58}
XNA1 xa  R  VGND VGND sky130_fd_pr__nfet_01v8 W={nor_wn} L={nor_l} ad={nor_wn*0.29} as={nor_wn*0.29} pd={2*nor_wn+0.58} ps={2*nor_wn+0.58}
XNA2 xa  xb VGND VGND sky130_fd_pr__nfet_01v8 W={nor_wn} L={nor_l} ad={nor_wn*0.29} as={nor_wn*0.29} pd={2*nor_wn+0.58} ps={2*nor_wn+0.58}
* gate B (QN half): output xb, the mirror image of gate A
XPB1 pb  xa VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_wp} L={nor_l} ad={nor_wp*0.29} as={nor_wp*0.29} pd={2*nor_wp+0.58} ps={2*nor_wp+0.58}
XPB2 xb  S  pb   VPWR sky130_fd_pr__pfet_01v8 W={nor_wp} L={nor_l} ad={nor_wp*0.29} as={nor_wp*0.29} pd={2*nor_wp+0.58} ps={2*nor_wp+0.58}
XNB1 xb  S  VGND VGND sky130_fd_pr__nfet_01v8 W={nor_wn} L={nor_l} ad={nor_wn*0.29} as={nor_wn*0.29} pd={2*nor_wn+0.58} ps={2*nor_wn+0.58}
XNB2 xb  xa VGND VGND sky130_fd_pr__nfet_01v8 W={nor_wn} L={nor_l} ad={nor_wn*0.29} as={nor_wn*0.29} pd={2*nor_wn+0.58} ps={2*nor_wn+0.58}
* output buffers, one per side
XPQ  Q   xb VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_bwp} L={nor_l} ad={nor_bwp*0.29} as={nor_bwp*0.29} pd={2*nor_bwp+0.58} ps={2*nor_bwp+0.58}
XNQ  Q   xb VGND VGND sky130_fd_pr__nfet_01v8 W={nor_bwn} L={nor_l} ad={nor_bwn*0.29} as={nor_bwn*0.29} pd={2*nor_bwn+0.58} ps={2*nor_bwn+0.58}
XPQN QN  xa VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_bwp} L={nor_l} ad={nor_bwp*0.29} as={nor_bwp*0.29} pd={2*nor_bwp+0.58} ps={2*nor_bwp+0.58}
XNQN QN  xa VGND VGND sky130_fd_pr__nfet_01v8 W={nor_bwn} L={nor_l} ad={nor_bwn*0.29} as={nor_bwn*0.29} pd={2*nor_bwn+0.58} ps={2*nor_bwn+0.58}
* dummy devices at the row ends of the layout, outside each output buffer
* (drain on the output, gate and source on the rail: always off)
XDNQ  Q   VGND VGND VGND sky130_fd_pr__nfet_01v8 W={nor_bwn} L={nor_l} ad={nor_bwn*0.29} as={nor_bwn*0.29} pd={2*nor_bwn+0.58} ps={2*nor_bwn+0.58}
XDPQ  Q   VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_bwp} L={nor_l} ad={nor_bwp*0.29} as={nor_bwp*0.29} pd={2*nor_bwp+0.58} ps={2*nor_bwp+0.58}
XDNQN QN  VGND VGND VGND sky130_fd_pr__nfet_01v8 W={nor_bwn} L={nor_l} ad={nor_bwn*0.29} as={nor_bwn*0.29} pd={2*nor_bwn+0.58} ps={2*nor_bwn+0.58}
XDPQN QN  VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={nor_bwp} L={nor_l} ad={nor_bwp*0.29} as={nor_bwp*0.29} pd={2*nor_bwp+0.58} ps={2*nor_bwp+0.58}
.ends rastab_nor_sr
