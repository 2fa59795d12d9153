* rastab_nand_sr -- NAND SR latch entropy cell (hand-written).
*
* Two NAND2 gates, cross-coupled, with active-low S and R, wired as in the
* latch-TRNG literature ("Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators",
* sect. 2.1 and Fig. 9b): each gate takes its external input on input A (the
* inner pull-down, next to the output, and one parallel pull-up) and the
* feedback on input B (the outer pull-down, next to VGND).
* The external input sits next to the output so that the stack's middle node
* (na, nb) is reset to VGND at rest (S = R = 0 turns the inner device off while
* the feedback device, its gate at 1, ties the middle node to VGND); see the
* NOR cell for why.
*
*   xa = NAND(R, xb)  the Q half      xb = NAND(S, xa)  the QN half
*   Q  = INV(xa)                      QN = INV(xb)      (equal buffers on both sides)
*
* Rest: S = R = 0 holds xa = xb = 1 (Q = QN = 0). Evaluation: S and R rise;
* the half released first falls and wins. dt = t_rel(S) - t_rel(R) > 0 (R first)
* gives xa = 0, Q = 1.
* Sizes come from spec/rastab.tcl as .param nand_<key>.
.subckt rastab_nand_sr S R Q QN VPWR VGND
* gate A (Q half): output xa
XNA1 na  xb VGND VGND sky130_fd_pr__nfet_01v8 W={nand_wn} L={nand_l} ad={nand_wn*0.29} as={nand_wn*0.29} pd={2*nand_wn+0.58} ps={2*nand_wn+0.58}
XNA2 xa  R  na   VGND sky130_fd_pr__nfet_01v8 W={nand_wn} L={nand_l} ad={nand_wn*0.29} as={nand_wn*0.29} pd={2*nand_wn+0.58} ps={2*nand_wn+0.58}
XPA1 xa  R  VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_wp} L={nand_l} ad={nand_wp*0.29} as={nand_wp*0.29} pd={2*nand_wp+0.58} ps={2*nand_wp+0.58}
XPA2 xa  xb VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_wp} L={nand_l} ad={nand_wp*0.29} as={nand_wp*0.29} pd={2*nand_wp+0.58} ps={2*nand_wp+0.58}
* gate B (QN half): output xb, the mirror image of gate A
XNB1 nb  xa VGND VGND sky130_fd_pr__nfet_01v8 W={nand_wn} L={nand_l} ad={nand_wn*0.29} as={nand_wn*0.29} pd={2*nand_wn+0.58} ps={2*nand_wn+0.58}
XNB2 xb  S  nb   VGND sky130_fd_pr__nfet_01v8 W={nand_wn} L={nand_l} ad={nand_wn*0.29} as={nand_wn*0.29} pd={2*nand_wn+0.58} ps={2*nand_wn+0.58}
XPB1 xb  S  VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_wp} L={nand_l} ad={nand_wp*0.29} as={nand_wp*0.29} pd={2*nand_wp+0.58} ps={2*nand_wp+0.58}
XPB2 xb  xa VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_wp} L={nand_l} ad={nand_wp*0.29} as={nand_wp*0.29} pd={2*nand_wp+0.58} ps={2*nand_wp+0.58}
* output buffers, one per side
XPQ  Q   xa VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_bwp} L={nand_l} ad={nand_bwp*0.29} as={nand_bwp*0.29} pd={2*nand_bwp+0.58} ps={2*nand_bwp+0.58}
XNQ  Q   xa VGND VGND sky130_fd_pr__nfet_01v8 W={nand_bwn} L={nand_l} ad={nand_bwn*0.29} as={nand_bwn*0.29} pd={2*nand_bwn+0.58} ps={2*nand_bwn+0.58}
XPQN QN  xb VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_bwp} L={nand_l} ad={nand_bwp*0.29} as={nand_bwp*0.29} pd={2*nand_bwp+0.58} ps={2*nand_bwp+0.58}
XNQN QN  xb VGND VGND sky130_fd_pr__nfet_01v8 W={nand_bwn} L={nand_l} ad={nand_bwn*0.29} as={nand_bwn*0.29} pd={2*nand_bwn+0.58} ps={2*nand_bwn+0.58}
* dummy devices at the row ends of the layout, outside each output buffer
* (drain on the output, gate and source on the rail: always off)
XDNQ  Q   VGND VGND VGND sky130_fd_pr__nfet_01v8 W={nand_bwn} L={nand_l} ad={nand_bwn*0.29} as={nand_bwn*0.29} pd={2*nand_bwn+0.58} ps={2*nand_bwn+0.58}
XDPQ  Q   VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_bwp} L={nand_l} ad={nand_bwp*0.29} as={nand_bwp*0.29} pd={2*nand_bwp+0.58} ps={2*nand_bwp+0.58}
XDNQN QN  VGND VGND VGND sky130_fd_pr__nfet_01v8 W={nand_bwn} L={nand_l} ad={nand_bwn*0.29} as={nand_bwn*0.29} pd={2*nand_bwn+0.58} ps={2*nand_bwn+0.58}
XDPQN QN  VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={nand_bwp} L={nand_l} ad={nand_bwp*0.29} as={nand_bwp*0.29} pd={2*nand_bwp+0.58} ps={2*nand_bwp+0.58}
.ends rastab_nand_sr
