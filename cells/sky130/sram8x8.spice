* sram8x8: 8x8 6T array with its source-bias standby switch
* bit cell: PFET bodies on VNW and sources on VDDA, NMOS sources on the source line SL
.subckt sram6t BL BLB WL SL VNW VDDA VSS
XPU1 Q QB VDDA VNW sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPD1 Q QB SL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPU2 QB Q VDDA VNW sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPD2 QB Q SL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt sram8x8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 ACT VNW VDDA VSS
* cells, row r and column c
XC00 BL0 BLB0 WL0 SL VNW VDDA VSS sram6t
XC01 BL1 BLB1 WL0 SL VNW VDDA VSS sram6t
XC02 BL2 BLB2 WL0 SL VNW VDDA VSS sram6t
XC03 BL3 BLB3 WL0 SL VNW VDDA VSS sram6t
XC04 BL4 BLB4 WL0 SL VNW VDDA VSS sram6t
XC05 BL5 BLB5 WL0 SL VNW VDDA VSS sram6t
XC06 BL6 BLB6 WL0 SL VNW VDDA VSS sram6t
XC07 BL7 BLB7 WL0 SL VNW VDDA VSS sram6t
XC10 BL0 BLB0 WL1 SL VNW VDDA VSS sram6t
XC11 BL1 BLB1 WL1 SL VNW VDDA VSS sram6t
XC12 BL2 BLB2 WL1 SL VNW VDDA VSS sram6t
XC13 BL3 BLB3 WL1 SL VNW VDDA VSS sram6t
XC14 BL4 BLB4 WL1 SL VNW VDDA VSS sram6t
XC15 BL5 BLB5 WL1 SL VNW VDDA VSS sram6t
XC16 BL6 BLB6 WL1 SL VNW VDDA VSS sram6t
XC17 BL7 BLB7 WL1 SL VNW VDDA VSS sram6t
XC20 BL0 BLB0 WL2 SL VNW VDDA VSS sram6t
XC21 BL1 BLB1 WL2 SL VNW VDDA VSS sram6t
XC22 BL2 BLB2 WL2 SL VNW VDDA VSS sram6t
XC23 BL3 BLB3 WL2 SL VNW VDDA VSS sram6t
XC24 BL4 BLB4 WL2 SL VNW VDDA VSS sram6t
XC25 BL5 BLB5 WL2 SL VNW VDDA VSS sram6t
XC26 BL6 BLB6 WL2 SL VNW VDDA VSS sram6t
XC27 BL7 BLB7 WL2 SL VNW VDDA VSS sram6t
XC30 BL0 BLB0 WL3 SL VNW VDDA VSS sram6t
XC31 BL1 BLB1 WL3 SL VNW VDDA VSS sram6t
XC32 BL2 BLB2 WL3 SL VNW VDDA VSS sram6t
XC33 BL3 BLB3 WL3 SL VNW VDDA VSS sram6t
XC34 BL4 BLB4 WL3 SL VNW VDDA VSS sram6t
XC35 BL5 BLB5 WL3 SL VNW VDDA VSS sram6t
XC36 BL6 BLB6 WL3 SL VNW VDDA VSS sram6t
XC37 BL7 BLB7 WL3 SL VNW VDDA VSS sram6t
XC40 BL0 BLB0 WL4 SL VNW VDDA VSS sram6t
XC41 BL1 BLB1 WL4 SL VNW VDDA VSS sram6t
XC42 BL2 BLB2 WL4 SL VNW VDDA VSS sram6t
XC43 BL3 BLB3 WL4 SL VNW VDDA VSS sram6t
XC44 BL4 BLB4 WL4 SL VNW VDDA VSS sram6t
XC45 BL5 BLB5 WL4 SL VNW VDDA VSS sram6t
XC46 BL6 BLB6 WL4 SL VNW VDDA VSS sram6t
XC47 BL7 BLB7 WL4 SL VNW VDDA VSS sram6t
XC50 BL0 BLB0 WL5 SL VNW VDDA VSS sram6t
XC51 BL1 BLB1 WL5 SL VNW VDDA VSS sram6t
XC52 BL2 BLB2 WL5 SL VNW VDDA VSS sram6t
XC53 BL3 BLB3 WL5 SL VNW VDDA VSS sram6t
XC54 BL4 BLB4 WL5 SL VNW VDDA VSS sram6t
XC55 BL5 BLB5 WL5 SL VNW VDDA VSS sram6t
XC56 BL6 BLB6 WL5 SL VNW VDDA VSS sram6t
XC57 BL7 BLB7 WL5 SL VNW VDDA VSS sram6t
XC60 BL0 BLB0 WL6 SL VNW VDDA VSS sram6t
XC61 BL1 BLB1 WL6 SL VNW VDDA VSS sram6t
XC62 BL2 BLB2 WL6 SL VNW VDDA VSS sram6t
XC63 BL3 BLB3 WL6 SL VNW VDDA VSS sram6t
XC64 BL4 BLB4 WL6 SL VNW VDDA VSS sram6t
XC65 BL5 BLB5 WL6 SL VNW VDDA VSS sram6t
XC66 BL6 BLB6 WL6 SL VNW VDDA VSS sram6t
XC67 BL7 BLB7 WL6 SL VNW VDDA VSS sram6t
XC70 BL0 BLB0 WL7 SL VNW VDDA VSS sram6t
XC71 BL1 BLB1 WL7 SL VNW VDDA VSS sram6t
XC72 BL2 BLB2 WL7 SL VNW VDDA VSS sram6t
XC73 BL3 BLB3 WL7 SL VNW VDDA VSS sram6t
XC74 BL4 BLB4 WL7 SL VNW VDDA VSS sram6t
XC75 BL5 BLB5 WL7 SL VNW VDDA VSS sram6t
XC76 BL6 BLB6 WL7 SL VNW VDDA VSS sram6t
XC77 BL7 BLB7 WL7 SL VNW VDDA VSS sram6t
* source-bias switch: footer on while ACT is high; in standby the clamp holds SL up
XMF SL ACT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
XMC SL SL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
