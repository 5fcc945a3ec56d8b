* out_stage, extracted by Magic
.subckt out_stage PADP PADN PGP0 NGP0 PGN0 NGN0 PUB1 PUB2 PUB3 PUB8 PD0 VPWR VGND
X0 PADP XSEGP0_NU sky130_fd_pr__res_generic_po w=1.5 l=5.23
X1 XSEGP0_NU XSEGP0_UF1 VGND sky130_fd_pr__res_high_po_1p41 l=2.415
X2 XSEGP0_UF1 XSEGP0_UF2 sky130_fd_pr__res_generic_po w=1 l=3.255
X3 XSEGP0_UF2 XSEGP0_UX sky130_fd_pr__res_generic_po w=1 l=2.08
X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15
X5 VPWR PGP0 XSEGP0_UX VPWR sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.0 as=0.8 ps=6.2 w=6.24 l=0.15
X6 XSEGP0_UF1 PUB1 XSEGP0_UF2 VPWR sky130_fd_pr__pfet_01v8 ad=0.2001 pd=1.96 as=0.2001 ps=1.96 w=0.69 l=0.15
X7 XSEGP0_NU XSEGP0_UC2 VGND sky130_fd_pr__res_high_po_0p35 l=123.09
X8 XSEGP0_UC2 PGP0 XSEGP0_UE2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0441 ps=0.63 w=0.42 l=0.15
X9 XSEGP0_UE2 PUB2 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.0441 pd=0.63 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 XSEGP0_NU XSEGP0_UC3 VGND sky130_fd_pr__res_high_po_0p35 l=59.97
X11 XSEGP0_UC3 PGP0 XSEGP0_UE3 VPWR sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0441 ps=0.63 w=0.42 l=0.15
X12 XSEGP0_UE3 PUB3 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.0441 pd=0.63 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 XSEGP0_UC8 PGP0 XSEGP0_UE8 VPWR sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.0525 ps=0.71 w=0.5 l=0.15
X14 XSEGP0_UE8 PGP0 XSEGP0_UC8 VPWR sky130_fd_pr__pfet_01v8 ad=0.0525 pd=0.71 as=0.145 ps=1.58 w=0.5 l=0.15 m=2
X15 XSEGP0_UE8 PUB8 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1418 pd=1.56 as=0.3915 ps=3.28 w=1.35 l=0.15
X16 VPWR PUB8 XSEGP0_UE8 VPWR sky130_fd_pr__pfet_01v8 ad=0.3915 pd=3.28 as=0.1418 ps=1.56 w=1.35 l=0.15
X17 XSEGP0_NU XSEGP0_UC8 VGND sky130_fd_pr__res_high_po_0p35 l=5.83
X18 XSEGP0_NU XSEGP0_UC8 VGND sky130_fd_pr__res_high_po_0p35 l=5.83
X19 PADP XSEGP0_ND sky130_fd_pr__res_generic_po w=1.5 l=5.23
X20 XSEGP0_ND XSEGP0_DF1 VGND sky130_fd_pr__res_high_po_1p41 l=4.162
X21 XSEGP0_DF1 XSEGP0_DF2 sky130_fd_pr__res_generic_po w=1 l=2.275
X22 XSEGP0_DF2 XSEGP0_DX sky130_fd_pr__res_generic_po w=1 l=1.395
X23 XSEGP0_DX NGP0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.58435 pd=4.32 as=1.1687 ps=8.35 w=4.03 l=0.2
X24 XSEGP0_DX NGP0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.58435 pd=4.32 as=1.1687 ps=8.35 w=4.03 l=0.2
X25 XSEGP0_DF2 PD0 XSEGP0_DX VGND sky130_fd_pr__nfet_01v8 ad=0.1276 pd=1.46 as=0.1276 ps=1.46 w=0.44 l=0.15
X26 PADN XSEGN0_NU sky130_fd_pr__res_generic_po w=1.5 l=5.23
X27 XSEGN0_UF2 XSEGN0_UX sky130_fd_pr__res_generic_po w=1 l=2.08
X28 XSEGN0_UX PGN0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15
X29 VPWR PGN0 XSEGN0_UX VPWR sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.0 as=0.8 ps=6.2 w=6.24 l=0.15
X30 XSEGN0_UE8 PUB8 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1418 pd=1.56 as=0.3915 ps=3.28 w=1.35 l=0.15
X31 VPWR PUB8 XSEGN0_UE8 VPWR sky130_fd_pr__pfet_01v8 ad=0.3915 pd=3.28 as=0.1418 ps=1.56 w=1.35 l=0.15
X32 XSEGN0_NU XSEGN0_UC8 VGND sky130_fd_pr__res_high_po_0p35 l=5.83
X33 PADN XSEGN0_ND sky130_fd_pr__res_generic_po w=1.5 l=5.23
X34 XSEGN0_DX NGN0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.58435 pd=4.32 as=1.1687 ps=8.35 w=4.03 l=0.2
X35 VGND NGN0 XSEGN0_DX VGND sky130_fd_pr__nfet_01v8 ad=1.1687 pd=8.35 as=0.58435 ps=4.32 w=4.03 l=0.2
Cw0 PADP VGND 1.2043e-14
Cw1 PADN VGND 1.1871e-14
Cw2 XSEGP0_NU VGND 3.118e-16
Cw3 PGP0 XSEGP0_UX 2.21e-17
Cw4 XSEGP0_UC8 VGND 1.072e-16
Cw5 PUB8 VPWR 4.83e-16
Cw6 XSEGN0_NU VGND 3.09e-16
Cw7 VPWR VGND 2.6392e-15
.ends out_stage
