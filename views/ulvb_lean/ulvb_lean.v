// ulvb_lean: behavioural models; specify delays in us from the tt 0.45 V Liberty (input transition index 3, load index 3)
`timescale 1us/1ps

`celldefine
module ulvb_lean__tap (VPWR, VGND);
  inout VPWR, VGND;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__boot_conv (Y, A, VPWR, VGND);
  output Y;
  input A;
  inout VPWR, VGND;
  assign Y = A;
  specify
    (A +=> Y) = (4.695, 9.039);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__boot_ee (Y, A, VPWR, VGND);
  output Y;
  input A;
  inout VPWR, VGND;
  assign Y = A;
  specify
    (A +=> Y) = (5.257, 13.66);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__buf_8 (X, A, VPWR, VGND, VPB, VNB);
  output X;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign X = A;
  specify
    (A +=> X) = (6.8, 12.15);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__clkbuf_16 (X, A, VPWR, VGND, VPB, VNB);
  output X;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign X = A;
  specify
    (A +=> X) = (9.748, 8.968);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__decap (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__fill_1 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__fill_2 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__fill_4 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__fill_8 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__inv_16 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign Y = ~A;
  specify
    (A -=> Y) = (2.886, 2.467);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__inv_4 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR, VGND, VPB, VNB;
  assign Y = ~A;
  specify
    (A -=> Y) = (4.502, 3.556);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulvb_lean__tie_hi (HI, VPWR, VGND, VPB, VNB);
  output HI;
  inout VPWR, VGND, VPB, VNB;
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ulvb_lean__tie_lo (LO, VPWR, VGND, VPB, VNB);
  output LO;
  inout VPWR, VGND, VPB, VNB;
  assign LO = 1'b0;
endmodule
`endcelldefine
