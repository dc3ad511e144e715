* stand-in extracted block for the coupling bench tests, written by hand
.subckt sensor_select A[2] A[1] A[0] EN V_SENSOR RING_EN F_CTAT F_PTAT VPWR VGND LVPWR
X0 VPWR a0_buf xinv_y VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Cw1 VGND V_SENSOR 1.2e-14
Cw2 VPWR V_SENSOR 5f
Cw3 V_SENSOR a0_buf 2.5e-16
Cw4 sel[3] V_SENSOR 0.5f
Cw5 V_SENSOR xfrontend0_g 8.7e-16
Cw6 a0_buf VGND 1e-15
Cw7 LVPWR V_SENSOR 0.3f
.ends
