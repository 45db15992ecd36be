* follower_integrator DC gain at 30 pA of I_ref, for the GMIN comparison
.param vcm=0.7

VDD VDD 0 {vdd}
VSS VSS 0 0
XMR_0_0 VT VT mr_0_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS 30p
VIN IN 0 dc {vcm} ac 1
xdut VDD VSS IN OUT VT follower_integrator

.control
set num_threads=1
ac lin 1 0.01 0.01
let gain_db = 20 * log10(mag(v(out)))
echo "gain_db = $&gain_db"
.endc
.end
