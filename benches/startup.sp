* fuse_section start-up from every node at 0 V
.param vcm=0.97 va0=0.00575

* ngspice puts GMIN across every junction, and its default of 1 pS is as large as g_m at the 100 Hz bias
.option gmin=1e-15

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from a copy of MT on its own supply, I_ref set by the search below
VDDB VDDB 0 {vdd}
XMR_0_0 VT VT mr_0_n0 VDDB sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS 3n

* PTAT fuse source, one for each section so that the DUT's fuse current can be read
BVA VA 0 V = va0 * (temper + 273.15) / 300.15
BVAL VAL 0 V = va0 * (temper + 273.15) / 300.15

VIN VIN 0 dc {vcm} ac 1 sin({vcm} 0 1k)

xdut VDD VSS VIN VOUT V1 VT VA fuse_section

* the next section's input as the load, on its own supply
VDDL VDDL 0 {vdd}
xload VDDL VSS VOUT VOUTL V1L VT VAL fuse_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_ref for -90 degrees at 1 kHz, bisected on a log scale in a fixed number of steps. The phase is unwrapped
* from 1 Hz, so a phase that has turned up to +270 degrees is not read as -90 degrees.
let low = ln(0.1e-9)
let high = ln(100e-9)
let middle = 0
repeat 24
  setplot const
  let middle = (low + high) / 2
  alter @iref[dc] = exp(middle)
  ac dec 20 1 1k
  let phase = cph(v(vout))
  if phase[length(phase) - 1] < -pi / 2
    setplot const
    let low = middle
  else
    setplot const
    let high = middle
  end
  destroy all
end
setplot const
let iref = exp((low + high) / 2)
alter @iref[dc] = iref
ac dec 20 1 1k
let unwrapped = 180 / pi * cph(v(vout))
let last = length(unwrapped) - 1
let phase = unwrapped[last]
let gain = mag(v(vout))
let magnitude = gain[last]
set phase = "$&phase"
set magnitude = "$&magnitude"
setplot const
let phase_deg = $phase
let q = $magnitude

if abs(phase_deg + 90) > 0.5
  echo "startup: no -90 degree crossing at 1 kHz between 0.1 nA and 100 nA of I_ref, phase $&phase_deg degrees"
else
  * operating point at that bias
  op
  let vop = v(vout)
  set vop = "$&vop"

  * The supplies and I_ref ramp together, because I_ref at full value on an unpowered bias copy pulls VT below
  * ground. A source given a pwl by alter keeps its dc value for op and ac, and the transient follows the pwl.
  setplot const
  let supply = @vdd[dc]
  alter @vdd[pwl] = [ 0 0 10e-6 $&supply ]
  alter @vddb[pwl] = [ 0 0 10e-6 $&supply ]
  alter @vddl[pwl] = [ 0 0 10e-6 $&supply ]
  alter @iref[pwl] = [ 0 0 10e-6 $&iref ]

  * uic and no .ic, so every node starts at 0 V
  tran 10u 30m 0 10u uic
  let vop = 0 * time + $vop
  wrdata startup.dat v(vout) vop

  setplot const
  let iref_na = iref * 1e9
  let vop_v = $vop
  echo "iref_na = $&iref_na"
  echo "vop_v = $&vop_v"
end
.endc
.end
