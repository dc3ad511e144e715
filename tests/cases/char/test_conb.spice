* test_conb: hand-written tie cell for the characteriser's tests
.subckt test_conb HI LO VGND VNB VPB VPWR
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.58 l=0.5
.ends test_conb
