* fuse_section corner frequency range over I_ref
.param vcm=0.97 va0=0.00575

* ngspice puts GMIN across every junction, and its default of 1 pS is as large as g_m at the 100 Hz bias
.option gmin=1e-15

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from a copy of MT on its own supply, I_ref set by the sweep below
VDDB VDDB 0 {vdd}
XMR_0_0 VT VT mr_0_n0 VDDB sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS 3n

* PTAT fuse source, one for each section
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

* I_ref from 30 pA to 300 nA at 4 points a decade, one file a point. The phase is unwrapped from 0.1 Hz,
* so a phase that has turned up to +270 degrees is not read as -90 degrees. The post script refuses a lead.
let k = 0
repeat 17
  setplot const
  let current = 30e-12 * 10 ^ (k / 4)
  set index = "$&k"
  alter @iref[dc] = current

  op
  let level = v(vt)
  set vt = "$&level"

  * wrdata writes the real part of the complex ac scale
  ac dec 20 0.1 1meg
  let mag = abs(v(vout))
  let ph = 180 / pi * cph(v(vout))
  let iref = 0 * mag + current
  let vt = 0 * mag + $vt
  wrdata tuning_{$index}.dat mag ph iref vt
  destroy all

  setplot const
  let k = k + 1
end
.endc
.end
