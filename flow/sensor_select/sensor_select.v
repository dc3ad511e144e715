// Sensor select block
//
// A 3-to-8 select decoder with enable drives the SEL inputs of six frontend_ss16 and two frontend_ss4
// cells, and their V_SENSOR ports join on the block pin V_SENSOR. The netlist uses every logic cell of
// the library. nand2_1 cells predecode A[1:0] into P0_N to P3_N, and EN with A[2] into two terms that
// drive the select spines Q0_N and Q1_N. Each a21oi_1 of the second level is a NOR2, with A2 tied high
// by conb_1, so SEL[i] = NOR(P_N[i mod 4], Q_N[i div 4]) = P[i mod 4] & Q[i div 4] for frontend
// i = 4 A[2] + 2 A[1] + A[0]. frontend0 to frontend5 are frontend_ss16, and frontend6 and frontend7
// frontend_ss4.
//
// | EN | A[2:0] | SEL[7:0]  |
// |----|--------|-----------|
// | 0  | any    | 0000_0000 |
// | 1  | 000    | 0000_0001 |
// | 1  | 001    | 0000_0010 |
// | 1  | 010    | 0000_0100 |
// | 1  | 011    | 0000_1000 |
// | 1  | 100    | 0001_0000 |
// | 1  | 101    | 0010_0000 |
// | 1  | 110    | 0100_0000 |
// | 1  | 111    | 1000_0000 |
//
// The ring pair runs apart from the decoder. RING_EN runs both rings while high, and F_CTAT and F_PTAT
// carry their frequencies, each low while RING_EN is low.
//
// | net | function | driver |
// |-----|----------|--------|
// | P0_N to P3_N | !P0 to !P3, where P0 to P3 are A[1:0] = 00, 01, 10, 11 | nand2_1 |
// | Q0_PRE, Q1_PRE | !Q0, !Q1, where Q0 and Q1 are EN with A[2] = 0, 1 | nand2_1 |
// | Q0_N | !Q0, to the four lower select gates | inv_2 then inv_4 |
// | Q1_N | !Q1, to the four upper select gates | buf_8 |
// | TIE_HI | 1, on the unused A2 input of every select gate | conb_1 |
// | F_CTAT | ro_ctat's frequency, which falls as the block warms | ro_ctat |
// | F_PTAT | ro_ptat's frequency, which rises as the block warms | ro_ptat |
//
// The ports are declared in the body, because edgetherm_hvgen/write/block_spice.py reads a port list of
// plain names when it writes the block's schematic. The supplies are not in the netlist. VPWR and VGND
// reach every cell, and LVPWR reaches ro_ptat alone, through the flow's global connections and through
// block_spice.py's supply ties.
module sensor_select (A, EN, V_SENSOR, RING_EN, F_CTAT, F_PTAT);
  input  [2:0] A;
  input        EN;
  inout        V_SENSOR;
  input        RING_EN;
  output       F_CTAT;
  output       F_PTAT;

  wire a0_buf, a1_buf, a2_buf, en_buf;
  wire a0_n, a1_n, a2_n;
  wire p0_n, p1_n, p2_n, p3_n;
  wire q0_pre, q1_pre, q0_mid, q0_n, q1_n;
  wire tie_hi, tie_lo;
  wire [7:0] sel;

  // buffer the inputs
  edgetherm_hv__buf_2 buf_a0 (.A(A[0]), .X(a0_buf));
  edgetherm_hv__buf_2 buf_a1 (.A(A[1]), .X(a1_buf));
  edgetherm_hv__buf_2 buf_a2 (.A(A[2]), .X(a2_buf));
  edgetherm_hv__buf_2 buf_en (.A(EN), .X(en_buf));

  // invert the address
  edgetherm_hv__inv_1 inv_a0 (.A(a0_buf), .Y(a0_n));
  edgetherm_hv__inv_1 inv_a1 (.A(a1_buf), .Y(a1_n));
  edgetherm_hv__inv_1 inv_a2 (.A(a2_buf), .Y(a2_n));

  // predecode A[1:0]
  edgetherm_hv__nand2_1 nand_p0 (.A(a1_n), .B(a0_n), .Y(p0_n));
  edgetherm_hv__nand2_1 nand_p1 (.A(a1_n), .B(a0_buf), .Y(p1_n));
  edgetherm_hv__nand2_1 nand_p2 (.A(a1_buf), .B(a0_n), .Y(p2_n));
  edgetherm_hv__nand2_1 nand_p3 (.A(a1_buf), .B(a0_buf), .Y(p3_n));

  // predecode A[2] with EN
  edgetherm_hv__nand2_1 nand_q0 (.A(en_buf), .B(a2_n), .Y(q0_pre));
  edgetherm_hv__nand2_1 nand_q1 (.A(en_buf), .B(a2_buf), .Y(q1_pre));

  // drive the spines
  edgetherm_hv__inv_2 spine_q0_first (.A(q0_pre), .Y(q0_mid));
  edgetherm_hv__inv_4 spine_q0 (.A(q0_mid), .Y(q0_n));
  edgetherm_hv__buf_8 spine_q1 (.A(q1_pre), .X(q1_n));

  // tie the unused inputs
  // LO drives tie_lo, which no gate reads, because block_spice.py wants every pin of a cell connected.
  edgetherm_hv__conb_1 tie (.HI(tie_hi), .LO(tie_lo));

  // select one frontend
  edgetherm_hv__a21oi_1 nor_sel0 (.A1(p0_n), .A2(tie_hi), .B1(q0_n), .Y(sel[0]));
  edgetherm_hv__a21oi_1 nor_sel1 (.A1(p1_n), .A2(tie_hi), .B1(q0_n), .Y(sel[1]));
  edgetherm_hv__a21oi_1 nor_sel2 (.A1(p2_n), .A2(tie_hi), .B1(q0_n), .Y(sel[2]));
  edgetherm_hv__a21oi_1 nor_sel3 (.A1(p3_n), .A2(tie_hi), .B1(q0_n), .Y(sel[3]));
  edgetherm_hv__a21oi_1 nor_sel4 (.A1(p0_n), .A2(tie_hi), .B1(q1_n), .Y(sel[4]));
  edgetherm_hv__a21oi_1 nor_sel5 (.A1(p1_n), .A2(tie_hi), .B1(q1_n), .Y(sel[5]));
  edgetherm_hv__a21oi_1 nor_sel6 (.A1(p2_n), .A2(tie_hi), .B1(q1_n), .Y(sel[6]));
  edgetherm_hv__a21oi_1 nor_sel7 (.A1(p3_n), .A2(tie_hi), .B1(q1_n), .Y(sel[7]));

  // stack the frontends on V_SENSOR
  edgetherm_hv__frontend_ss16 frontend0 (.SEL(sel[0]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss16 frontend1 (.SEL(sel[1]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss16 frontend2 (.SEL(sel[2]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss16 frontend3 (.SEL(sel[3]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss16 frontend4 (.SEL(sel[4]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss16 frontend5 (.SEL(sel[5]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss4 frontend6 (.SEL(sel[6]), .V_SENSOR(V_SENSOR));
  edgetherm_hv__frontend_ss4 frontend7 (.SEL(sel[7]), .V_SENSOR(V_SENSOR));

  // run the ring pair
  // RING_EN drives both EN pins without a buffer, because it is held for a whole count window and the
  // two gates load it with 7 fF only.
  edgetherm_hv__ro_ctat ring_ctat (.EN(RING_EN), .OUT(F_CTAT));
  edgetherm_hv__ro_ptat ring_ptat (.EN(RING_EN), .OUT(F_PTAT));

endmodule
