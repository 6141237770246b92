* rbb_pump: two-branch cross-coupled charge pump, N = 1
.subckt rbb_pump PHA PHB VNW VDD VSS
* phase drivers
XD1PA DA PHA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD1NA DA PHA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XD2PA BA DA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XD2NA BA DA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XD1PB DB PHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD1NB DB PHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XD2PB BB DB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XD2NB BB DB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* stage capacitors, 4 units each, top plate on the flying node
XCA FA BA cap_cmim w=16u l=16u m=4
XCB FB BB cap_cmim w=16u l=16u m=4
* cross-coupled refill switches
* The refill sources sit on VDD with the body on VSS, so at ss_cold the refill limits the
* current. These are four times as wide as on SKY130 for that reason.
XMNA FA FB VDD VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMNB FB FA VDD VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
* output switches with their switched wells
XRA FA FB VNW NWA VSS rbb_rectifier
XRB FB FA VNW NWB VSS rbb_rectifier
.ends
