* ==============================================================================
* tuvex__dff_tg_1.cdl  transmission-gate D flip-flop, drive 1
* ==============================================================================

.SUBCKT tuvex__dff_tg_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I

* local clock
MN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN1 CLKI CLKB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP1 CLKI CLKB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* data input
MN2 DB D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP2 DB D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* master latch, open while CLK is low
MN3 DB CLKB M1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP3 DB CLKI M1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN4 M2 M1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP4 M2 M1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
MN5 MF M2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP5 MF M2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN6 MF CLKI M1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP6 MF CLKB M1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* slave latch, open while CLK is high
MN7 M2 CLKI S1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP7 M2 CLKB S1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN8 S2 S1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP8 S2 S1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
MN9 SF S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP9 SF S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN10 SF CLKB S1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP10 SF CLKI S1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* output, two fingers
MN11 Q S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
MP11 Q S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
MN12 Q S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
MP12 Q S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
.ENDS tuvex__dff_tg_1
