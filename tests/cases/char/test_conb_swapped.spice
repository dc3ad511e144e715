* test_conb_swapped: hand-written tie cell for the characteriser's tests, with its outputs swapped, so that
* the pfet pulls LO to VPWR and the nfet pulls HI to VGND
.subckt test_conb_swapped HI LO VGND VNB VPB VPWR
XMN0 HI LO VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
XMP0 LO HI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.58 l=0.5
.ends test_conb_swapped
