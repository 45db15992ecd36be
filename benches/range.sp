* follower_integrator input amplitude at 1 % THD over the output noise
.param vcm=0.97 amplitude=0.1

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from a copy of MT, I_ref set by the search below
XMR_0_0 VT VT mr_0_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS 3n

VIN IN 0 dc {vcm} ac 1 sin({vcm} {amplitude * sqrt(2)} 1k)
xdut VDD VSS IN OUT VT follower_integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_ref for -45 degrees at 1 kHz, bisected on a log scale in a fixed number of steps
let low = ln(0.3e-9)
let high = ln(100e-9)
let middle = 0
repeat 24
  setplot const
  let middle = (low + high) / 2
  alter @iref[dc] = exp(middle)
  ac lin 1 1k 1k
  if ph(v(out)) < -pi / 4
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
ac lin 1 1k 1k
let phase = 180 / pi * ph(v(out))
set phase = "$&phase"
setplot const
let phase_deg = $phase

* a search that ended at either end of its range leaves no figures
if abs(phase_deg + 45) > 0.5
  echo "range: no 1 kHz corner between 0.3 nA and 100 nA of I_ref, phase at 1 kHz $&phase_deg degrees"
else
  noise v(out) vin dec 20 1 1meg
  set noise = "$&onoise_total"

  * the same sine at each amplitude in V rms; alterparam needs a reset, which takes I_ref back
  setplot const
  set current = "$&iref"
  let count = 0
  foreach level 0.04 0.06 0.08 0.1 0.12 0.15 0.2 0.3
    set index = "$&count"
    alterparam amplitude = $level
    reset
    alter @iref[dc] = $current
    tran 1u 6m 0 1u
    let amp_rms = 0 * time + $level
    let vn_rms = 0 * time + $noise
    wrdata range_{$index}.dat v(in) v(out) amp_rms vn_rms
    destroy all
    let count = count + 1
  end
end
.endc
.end
