* Block schematic test cells, written here with the port orders of the library's CDL
.subckt edgetherm_hv__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
.subckt edgetherm_hv__frontend_ss16 SEL VGND VPWR V_SENSOR
XMP1 VGND G V_SENSOR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 m=16
XMN0 G SEL VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 G SEL VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
.subckt edgetherm_hv__ro_ptat EN LVPWR VGND VNB VPB VPWR OUT
XMN0 OUT EN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 OUT EN LVPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
