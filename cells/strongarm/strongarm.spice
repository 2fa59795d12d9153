* rastab_sa -- StrongARM latch used as an entropy harvester (hand-written).
*
* Classic StrongARM: clocked tail, input pair, cross-coupled NMOS/PMOS latch,
* four precharge PMOS (outputs xa/xb and the input-pair drains pa/pb), and an
* output inverter on each side. In the bank INA and INB are tied to one node
* (VPWR); here they are pins so that the benches can apply the balance knob
* dv = v(INA) - v(INB).
*
*   CLK = 0: precharge, xa = xb = pa = pb = VPWR, Q = QN = 0
*   CLK = 1: evaluate and regenerate; the side with the stronger input falls
*            first and wins. dv > 0 gives xa = 0, Q = 1.
*   Q = INV(xa), QN = INV(xb)
* Sizes come from spec/rastab.tcl as .param sa_<key>; each role has its own
* gate length (lt tail, lin input pair, ln latch NMOS, lp latch PMOS, lpre
* precharge, lb output buffers). The layout (cells/strongarm/layout.tcl) draws
* a dummy device (gate tied off) beside each regenerating device where it ends
* its diffusion run: the latch NMOS (sharing its drain xa/xb) and the latch
* PMOS (sharing its source VPWR), each at that device's W and the dummies' gate
* length ld; they are the XD lines at the end. Every device here is one that is
* drawn.
.subckt rastab_sa CLK INA INB Q QN VPWR VGND
* the tail is drawn as two halves of W/2 in the layout (in parallel)
XT   tail CLK  VGND VGND sky130_fd_pr__nfet_01v8 W={sa_wt} L={sa_lt} ad={sa_wt*0.29} as={sa_wt*0.29} pd={2*sa_wt+0.58} ps={2*sa_wt+0.58}
* side a (Q side)
XIA  pa   INA  tail VGND sky130_fd_pr__nfet_01v8 W={sa_win} L={sa_lin} ad={sa_win*0.29} as={sa_win*0.29} pd={2*sa_win+0.58} ps={2*sa_win+0.58}
XNA  xa   xb   pa   VGND sky130_fd_pr__nfet_01v8 W={sa_wn} L={sa_ln} ad={sa_wn*0.29} as={sa_wn*0.29} pd={2*sa_wn+0.58} ps={2*sa_wn+0.58}
XPA  xa   xb   VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wp} L={sa_lp} ad={sa_wp*0.29} as={sa_wp*0.29} pd={2*sa_wp+0.58} ps={2*sa_wp+0.58}
XRXA xa   CLK  VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wpre} L={sa_lpre} ad={sa_wpre*0.29} as={sa_wpre*0.29} pd={2*sa_wpre+0.58} ps={2*sa_wpre+0.58}
XRPA pa   CLK  VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wpre} L={sa_lpre} ad={sa_wpre*0.29} as={sa_wpre*0.29} pd={2*sa_wpre+0.58} ps={2*sa_wpre+0.58}
* side b (QN side), the mirror image of side a
XIB  pb   INB  tail VGND sky130_fd_pr__nfet_01v8 W={sa_win} L={sa_lin} ad={sa_win*0.29} as={sa_win*0.29} pd={2*sa_win+0.58} ps={2*sa_win+0.58}
XNB  xb   xa   pb   VGND sky130_fd_pr__nfet_01v8 W={sa_wn} L={sa_ln} ad={sa_wn*0.29} as={sa_wn*0.29} pd={2*sa_wn+0.58} ps={2*sa_wn+0.58}
XPB  xb   xa   VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wp} L={sa_lp} ad={sa_wp*0.29} as={sa_wp*0.29} pd={2*sa_wp+0.58} ps={2*sa_wp+0.58}
XRXB xb   CLK  VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wpre} L={sa_lpre} ad={sa_wpre*0.29} as={sa_wpre*0.29} pd={2*sa_wpre+0.58} ps={2*sa_wpre+0.58}
XRPB pb   CLK  VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wpre} L={sa_lpre} ad={sa_wpre*0.29} as={sa_wpre*0.29} pd={2*sa_wpre+0.58} ps={2*sa_wpre+0.58}
* output buffers, one per side
XPQ  Q    xa   VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_bwp} L={sa_lb} ad={sa_bwp*0.29} as={sa_bwp*0.29} pd={2*sa_bwp+0.58} ps={2*sa_bwp+0.58}
XNQ  Q    xa   VGND VGND sky130_fd_pr__nfet_01v8 W={sa_bwn} L={sa_lb} ad={sa_bwn*0.29} as={sa_bwn*0.29} pd={2*sa_bwn+0.58} ps={2*sa_bwn+0.58}
XPQN QN   xb   VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_bwp} L={sa_lb} ad={sa_bwp*0.29} as={sa_bwp*0.29} pd={2*sa_bwp+0.58} ps={2*sa_bwp+0.58}
XNQN QN   xb   VGND VGND sky130_fd_pr__nfet_01v8 W={sa_bwn} L={sa_lb} ad={sa_bwn*0.29} as={sa_bwn*0.29} pd={2*sa_bwn+0.58} ps={2*sa_bwn+0.58}
* dummy devices of the layout (gates tied off, always off): beside the latch
* NMOS on xa/xb (far side VGND), beside the latch PMOS on VPWR
XDNA xa   VGND VGND VGND sky130_fd_pr__nfet_01v8 W={sa_wn} L={sa_ld} ad={sa_wn*0.29} as={sa_wn*0.29} pd={2*sa_wn+0.58} ps={2*sa_wn+0.58}
XDNB xb   VGND VGND VGND sky130_fd_pr__nfet_01v8 W={sa_wn} L={sa_ld} ad={sa_wn*0.29} as={sa_wn*0.29} pd={2*sa_wn+0.58} ps={2*sa_wn+0.58}
XDPA VPWR VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wp} L={sa_ld} ad={sa_wp*0.29} as={sa_wp*0.29} pd={2*sa_wp+0.58} ps={2*sa_wp+0.58}
XDPB VPWR VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 W={sa_wp} L={sa_ld} ad={sa_wp*0.29} as={sa_wp*0.29} pd={2*sa_wp+0.58} ps={2*sa_wp+0.58}
.ends rastab_sa
