* rbb_divider: VNW and VDD dividers in one res_xhigh_po array, compensated by MIM units
* Units of 250 kOhm (w 0.69, l 86.25) carry 0.8 uA in each divider (0.2 V a unit).
* Array order, left to right between the dummies: N D N N D N D N D N D N N D N.
.subckt rbb_divider VNW TAPN TAPD VDD VSS
* VNW divider: 9 units, tap above unit 5 (a = 5/9)
XRN1 VSS N1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN4 N3 N4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN5 N4 TAPN VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN6 TAPN N6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN7 N6 N7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN8 N7 N8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRN9 N8 VNW VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
* VDD divider: 6 units, tap above unit 5 (b = 5/6)
XRD1 VSS D1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRD2 D1 D2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRD3 D2 D3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRD4 D3 D4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRD5 D4 TAPD VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRD6 TAPD VDD VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
* end dummies, both ends on VSS
XRX1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
XRX2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=86.25 mult=1
* compensation, C_top / C_bottom = R_bottom / R_top, in 4 x 4 um units: VNW leg 10 over 8,
* VDD leg 10 over 2. The taps take the top plates, so the bottom plates' capacitance to the
* substrate lands on VNW, VDD and VSS.
XCNT TAPN VNW sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XCNB TAPN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=8
XCDT TAPD VDD sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XCDB TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
.ends
