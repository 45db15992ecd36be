* wlr_ota input offset as a unity-gain follower
.param iref=3n vcm=0.97

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from a copy of MT
XMR_0_0 VT VT mr_0_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS {iref}

VINP INP 0 {vcm}

xdut VDD VSS INP OUT OUT VT G1 G2 PM wlr_ota

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
