* rbb_divider: VNW and VDD dividers in one compensated resistor array
.subckt rbb_divider VNW TAPN TAPD VDD VSS
* VNW divider: 9 units, tap above unit 5 (a = 5/9)
XRN1 VSS N1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN4 N3 N4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN5 N4 TAPN VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN6 TAPN N6 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN7 N6 N7 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN8 N7 N8 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRN9 N8 VNW VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
* VDD divider: 6 units, tap above unit 5 (b = 5/6)
XRD1 VSS D1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRD2 D1 D2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRD3 D2 D3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRD4 D3 D4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRD5 D4 TAPD VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRD6 TAPD VDD VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
* end dummies, both ends on VSS
XRX1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
XRX2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=169.25 mult=1
* compensation, C_top / C_bottom = R_bottom / R_top with the comparator's input (about two
* units on each tap) counted in C_bottom: VNW leg 10 over 6 units, VDD leg 20 over 2. The taps
* take the top plates, so the bottom plates' capacitance to the substrate lands on VNW, VDD, VSS.
XCNT TAPN VNW sky130_fd_pr__cap_mim_m3_1 W=6 L=6 m=10
XCNB TAPN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 m=6
XCDT TAPD VDD sky130_fd_pr__cap_mim_m3_1 W=6 L=6 m=20
XCDB TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 m=2
.ends
