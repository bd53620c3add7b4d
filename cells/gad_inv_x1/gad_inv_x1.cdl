* gad_inv_x1 -- inverter, Y = !A.  Hand-written schematic (Gaddra specification §9.2);
* never derived from the layout.  Port order: signals, then VGND VVDD VDD.
* MN: nfet_01v8 ELT, din 0.30 um; W is Magic's W of the drawn ring, elt::magic_w (Gaddra specification §5.6).
* MP1, MP2: the two pfet_01v8_hvt fingers; sources on VVDD, body on true VDD.
.SUBCKT gad_inv_x1 A Y VGND VVDD VDD
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.725 l=0.15
XMP1 Y A VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
XMP2 Y A VVDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.595 l=0.15
.ENDS gad_inv_x1
