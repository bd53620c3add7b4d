* gad_ha_x1 -- half adder, SUM = A ^ B, COUT = A & B.  Hand-written schematic
* (Gaddra specification §9.2); never derived from the layout.  Port order:
* inputs, outputs, then VGND VVDD VDD.
* nfet_01v8: square ELTs, din 0.30 um; W is Magic's W of the drawn ring,
* elt::magic_w (Gaddra specification §5.6).  pfet_01v8_hvt: sources on VVDD,
* bodies on true VDD.
.SUBCKT gad_ha_x1 A B COUT SUM VGND VVDD VDD
* n1 = NAND2(A, B): two ELTs in series (middle node x1), two pfets in parallel
XMNA1 n1 A x1 VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMNB1 x1 B VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMPA1 n1 A VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.265 l=0.15
XMPB1 n1 B VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.265 l=0.15
* COUT = INV(n1): output stage, as gad_inv_x1
XMNC COUT n1 VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMPC1 COUT n1 VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
XMPC2 COUT n1 VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
* XNOR = OAI21(A, B; n1): pull-down (A || B) in series with n1 (middle node x2);
* pull-up A and B in series (middle node y2) in parallel with n1
XMNN2 xnor n1 x2 VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMNA2 x2 A VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMNB2 x2 B VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMPA2 y2 A VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.265 l=0.15
XMPB2 xnor B y2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.265 l=0.15
XMPN2 xnor n1 VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.265 l=0.15
* SUM = INV(XNOR): output stage, as gad_inv_x1
XMNS SUM xnor VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMPS1 SUM xnor VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
XMPS2 SUM xnor VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
.ENDS gad_ha_x1
