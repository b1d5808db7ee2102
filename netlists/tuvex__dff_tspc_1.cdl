* ==============================================================================
* tuvex__dff_tspc_1.cdl  true single-phase clock (TSPC) D flip-flop, drive 1
* ==============================================================================

.SUBCKT tuvex__dff_tspc_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I

* local clock
MN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN1 CLKI CLKB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP1 CLKI CLKB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5

* first stage, X = !D while CLKI is low
MN2 MN D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MN3 X D MN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP2 MP D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
MP3 X CLKI MP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* X keeper: low while Y and CLKI are high
MNK0 X Y XN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
MNK1 XN CLKI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* second stage: Y precharged only where X is low, evaluated while CLKI is high
MN4 EN CLKI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MN5 Y X EN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP4 EP CLKI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
MP5 Y X EP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* Y keepers: low while QB and CLKI are high, high while QB is low
MNK2 Y QB YN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
MNK3 YN CLKI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MPK2 Y QB YP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
MPK3 YP QB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* QB keeper, a weak inverter from Q
MNK4 QB Q VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
MPK4 QB Q VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.3

* third stage, QB = !Y, pulled low only while CLKI is high, up by two fingers
MN6 QB Y SN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MN7 SN CLKI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP6 QB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
MP7 QB Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5

* output, two fingers
MN8 Q QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP8 Q QB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
MN9 Q QB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP9 Q QB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ENDS tuvex__dff_tspc_1
