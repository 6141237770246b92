* rbb_rectifier: one output switch of the cross-coupled pump, with its switched well
.subckt rbb_rectifier FLY GATE VNW NW VSS
XMO FLY GATE VNW NW sg13_lv_pmos w=16u l=0.13u ng=8 m=1
* Keep the well switches 1.5 times as wide as XMO so that the well follows the first lifts
* after EN rises, while VNW is still at VDD.
XMW1 NW VNW FLY NW sg13_lv_pmos w=24u l=0.13u ng=6 m=1
XMW2 NW FLY VNW NW sg13_lv_pmos w=24u l=0.13u ng=6 m=1
.ends
