* stand-in block schematic for the coupling bench tests, written by hand
.subckt sensor_select A[2] A[1] A[0] EN V_SENSOR RING_EN F_CTAT F_PTAT VPWR VGND LVPWR
Xbuf_a0 A[0] VGND VGND VPWR VPWR a0_buf edgetherm_hv__buf_2
Xnor_sel3 p3_n q0_n tie_hi VGND VGND VPWR VPWR sel[3] edgetherm_hv__a21oi_1
Xfrontend0 sel[0] V_SENSOR VPWR VGND edgetherm_hv__frontend_ss16
Xring_ptat RING_EN LVPWR VGND VGND VPWR VPWR F_PTAT edgetherm_hv__ro_ptat
.ends
