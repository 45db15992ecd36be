* wlr_ota bump-pair candidates at balance: share of I_B taken by the bump branch
* Run outside sign-off: ngspice -b benches/studies/bump_share.sp (tt, 27 C, I_ref = 3 nA)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15 abstol=1e-16 reltol=1e-5

.param vcm=0.65 wp=0.42 lt=4 ls=16 ww=1 lw=1 wb=2 lb=1 wg=4 lg=2

* OTA core with MT in series with a 0 V source, the bump branch left to the candidates
.subckt core VDD VSS INP INN OUT vt vc a1 a2 G1 G2
XMT mt vt VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lt}
VMT mt vc 0
XMS1 a1 a1 vc vc sky130_fd_pr__pfet_01v8_lvt w={wp} l={ls}
XMS2 a2 a2 vc vc sky130_fd_pr__pfet_01v8_lvt w={wp} l={ls}
XMW1 G1 G1 a1 INP sky130_fd_pr__pfet_01v8_lvt w={ww} l={lw}
XMW2 G2 G2 a2 INN sky130_fd_pr__pfet_01v8_lvt w={ww} l={lw}
XMG1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wg} l={lg}
XMG2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wg} l={lg}
XMN1 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wg} l={lg}
XMN2 PM G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wg} l={lg}
XMP1 PM PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={ls}
XMP2 OUT PM VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={ls}
.ends core

* candidate 1: series pair from vc to VSS
.subckt topc1 vc a1 a2 G1 G2 INP INN VSS
VB vc ib 0
XMB1 m G1 ib INP sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
XMB2 VSS G2 m INN sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
.ends topc1

* candidate 2: series pair across a1 and a2
.subckt topc2 vc a1 a2 G1 G2 INP INN VSS
VB a1 ib 0
XMB1 m G1 ib INP sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
XMB2 a2 G2 m INN sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
.ends topc2

* candidate 3: diode MS3 from vc to the top of the series pair
.subckt topc3 vc a1 a2 G1 G2 INP INN VSS
VB vc ib 0
XMS3 a3 a3 ib ib sky130_fd_pr__pfet_01v8_lvt w={wp} l={ls}
XMB1 m G1 a3 INP sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
XMB2 VSS G2 m INN sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb}
.ends topc3

* supply and inputs at balance, OUT held at V_CM
VDD VDD 0 1.5
VINP inp 0 {vcm}
VINN inn 0 {vcm}

* one bias and one OTA for each candidate
XR1 vt1 vt1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lt}
IR1 vt1 0 3n
XC1 VDD 0 inp inn o1 vt1 vc1 a11 a21 g11 g21 core
XB1 vc1 a11 a21 g11 g21 inp inn 0 topc1
VO1 o1 0 {vcm}

XR2 vt2 vt2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lt}
IR2 vt2 0 3n
XC2 VDD 0 inp inn o2 vt2 vc2 a12 a22 g12 g22 core
XB2 vc2 a12 a22 g12 g22 inp inn 0 topc2
VO2 o2 0 {vcm}

XR3 vt3 vt3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lt}
IR3 vt3 0 3n
XC3 VDD 0 inp inn o3 vt3 vc3 a13 a23 g13 g23 core
XB3 vc3 a13 a23 g13 g23 inp inn 0 topc3
VO3 o3 0 {vcm}

.control
set num_threads=1
op
let share_c1 = i(v.xb1.vb) / i(v.xc1.vmt)
let share_c2 = i(v.xb2.vb) / i(v.xc2.vmt)
let share_c3 = i(v.xb3.vb) / i(v.xc3.vmt)
print share_c1 share_c2 share_c3
print v(vc1) v(vc2) v(vc3)
.endc
.end
