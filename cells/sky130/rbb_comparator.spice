* rbb_comparator: clocked ratio comparator
.subckt rbb_comparator INP INN CLK OUTP OUTN VDD VSS
* preamplifier pair, two units a device
XM1A DN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XM1B DN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XM2A DP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XM2B DP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XMX1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
XMX2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1
* loads and tail: the load drop is a resistor ratio, with no bias branch and no PMOS load
XRLN1 VDD LN1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLN2 LN1 LN2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLN3 LN2 LN3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLN4 LN3 LN4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLN5 LN4 DN VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLP1 VDD LP1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLP2 LP1 LP2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLP3 LP2 LP3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLP4 LP3 LP4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRLP5 LP4 DP VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRT1 TAIL T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRT2 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRT3 T2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRX1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
XRX2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75 mult=1
* StrongARM latch. The PMOS cross pair is low-Vt because at ss_cold a standard one stays
* off while both outputs sag to mid-rail near the trip, and the latch then hangs for tens of ns.
XM3A SN DP LT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XM3B SN DP LT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XM4A SP DN LT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XM4B SP DN LT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMX3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMX4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XM0 LT CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
XM5 RN RP SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM6 RP RN SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM7 RN RP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM8 RP RN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM9 RN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM10 RP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM11 SN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM12 SP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
* buffers, so that the SR latch's state does not load RN and RP unequally
XM13 SB RN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM14 SB RN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM15 RB RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM16 RB RP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
* SR latch: SB rises when INP was above INN and sets OUTP
XM17 Q1 RB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XM18 OUTP OUTN Q1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XM19 OUTP RB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM20 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM21 Q2 SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XM22 OUTN OUTP Q2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XM23 OUTN SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM24 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
