* unripple_nand2_1 with B listed before A on its .subckt line
.subckt unripple_nand2_1 B A VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
CY Y VGND 1f
.ends unripple_nand2_1
