* wlr_ota dc transfer with the tail current probed, outside signoff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../views/wlr_ota.spice
.temp 27
.param vdd=1.5 iref=3n vcm=0.97

VDD VDD 0 {vdd}
VSS VSS 0 0
XMR_0_0 VT VT mr_0_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS {iref}
VINP INP 0 {vcm}
VINN INN 0 {vcm}
VOUT OUT 0 {vcm}
xdut VDD VSS INP INN OUT VT G1 G2 PM wlr_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xdut.xmt_0_0.msky130_fd_pr__pfet_01v8_lvt[id]
dc VINP -0.25 1.5 10m
let imt = @m.xdut.xmt_0_0.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = 0*v(inp) + @iref[dc]
wrdata compare.dat v(inp) v(inn) i(vout) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.m) iref imt
.endc
.end
