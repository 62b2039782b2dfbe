// ulvb_fast: behavioural models; specify delays in us from the tt 0.45 V Liberty (input transition index 3, load index 3)
`timescale 1us/1ps

`celldefine
module ulvb_fast__tap (VPWR, VGND);
  inout VPWR, VGND;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__boot_conv (Y, A, VPWR, VGND);
  output Y;
  input A;
  inout VPWR, VGND;
  assign Y = A;
  specify
    (A +=> Y) = (0.3975, 0.8742);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__boot_ee (Y, A, VPWR, VGND);
  output Y;
  input A;
  inout VPWR, VGND;
  assign Y = A;
  specify
    (A +=> Y) = (0.4711, 0.5318);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__buf_8 (X, A, VPWR, VGND, VPB, VNB);
  output X;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign X = A;
  specify
    (A +=> X) = (0.3543, 0.4221);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__clkbuf_16 (X, A, VPWR, VGND, VPB, VNB);
  output X;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign X = A;
  specify
    (A +=> X) = (0.3255, 0.3008);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__decap (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__fill_1 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__fill_2 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__fill_4 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__fill_8 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__inv_16 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1099, 0.1111);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__inv_4 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1753, 0.1623);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_fast__tie_hi (HI, VPWR, VGND, VPB, VNB);
  output HI;
  inout VPWR, VGND, VPB, VNB;
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ulvb_fast__tie_lo (LO, VPWR, VGND, VPB, VNB);
  output LO;
  inout VPWR, VGND, VPB, VNB;
  assign LO = 1'b0;
endmodule
`endcelldefine
