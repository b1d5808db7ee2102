* ==============================================================================
* tuvex__dff_c2mos_1.cdl  clocked-inverter (C2MOS) D flip-flop, drive 1
* ==============================================================================

.SUBCKT tuvex__dff_c2mos_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I

* local clock
MN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN1 CLKI CLKB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP1 CLKI CLKB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* data input
MN2 DB D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP2 DB D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* master input, drives M1 while CLK is low
MN3 MIN DB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MN4 M1 CLKB MIN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP3 MIP DB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MP4 M1 CLKI MIP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* master inverter and feedback, the feedback driving M1 while CLK is high
MN5 M2 M1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP5 M2 M1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN6 MFN M2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MN7 M1 CLKI MFN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP6 MFP M2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MP7 M1 CLKB MFP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* slave input from M1, drives S1 while CLK is high
MN8 SIN M1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MN9 S1 CLKI SIN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP8 SIP M1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
MP9 S1 CLKB SIP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* slave inverter and feedback, the feedback driving S1 while CLK is low
MN10 S2 S1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP10 S2 S1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MN11 SFN S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MN12 S1 CLKB SFN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP11 SFP S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
MP12 S1 CLKI SFP VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* output, driven from S1 so that CLK to Q passes one clocked inverter and one inverter
MN13 Q S1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
MP13 Q S1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
.ENDS tuvex__dff_c2mos_1
