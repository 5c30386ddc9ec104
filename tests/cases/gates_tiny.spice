* three cells in the kit's layout: signal pins first, the conb's outputs after its supplies,
* and the flop's pins continued on a second line
.subckt tiny_nand2 A B VGND VNB VPB VPWR Y
X0 Y A n1 VNB nfet w=1 l=0.15
X1 n1 B VGND VNB nfet w=1 l=0.15
X2 Y A VPWR VPB pfet w=1 l=0.15
X3 Y B VPWR VPB pfet w=1 l=0.15
.ends

.subckt tiny_conb VGND VNB VPB VPWR HI LO
R0 VGND LO 10
R1 HI VPWR 10
.ends

.subckt tiny_dff CLK D RESET_B VGND VNB
+ VPB VPWR Q
X0 Q D VGND VNB nfet w=1 l=0.15
.ends
