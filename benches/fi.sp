* follower_integrator noise and distortion at a 1 kHz corner
.param vcm=0.97 amplitude=0.1

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias from a copy of MT, I_ref set by the search below
XMR_0_0 VT VT mr_0_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
XMR_0_1 mr_0_n0 VT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=12.8
IREF VT VSS 3n

VIN IN 0 dc {vcm} ac 1 sin({vcm} {amplitude * sqrt(2)} 1k)
* test current into OUT, switched on for the admittance run only
IOUT 0 OUT dc 0 ac 0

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
  echo "fi: no 1 kHz corner between 0.3 nA and 100 nA of I_ref, phase at 1 kHz $&phase_deg degrees"
else
  * OUT admittance with IN at DC: its conductance is g_m, its susceptance all that loads OUT
  alter @vin[acmag] = 0
  alter @iout[acmag] = 1
  ac lin 1 1k 1k
  let gm = real(1 / v(out))
  let load = imag(1 / v(out)) / (2 * pi * 1e3)
  set gm = "$&gm"
  set load = "$&load"

  alter @vin[acmag] = 1
  alter @iout[acmag] = 0
  noise v(out) vin dec 20 1 1meg
  set noise = "$&onoise_total"

  * 6 ms of the sine; the post script takes the last two periods
  tran 1u 6m 0 1u
  wrdata fi_tran.dat v(in) v(out)

  setplot const
  let iref_na = iref * 1e9
  let gm_ns = $gm * 1e9
  let c_pf = $load * 1e12
  let vl_v = iref / $gm
  let vn_rms_mv = $noise * 1e3
  let n_eff = $noise * $noise * $load / (1.602176634e-19 * vl_v)
  echo "iref_na = $&iref_na"
  echo "phase_deg = $&phase_deg"
  echo "gm_ns = $&gm_ns"
  echo "c_pf = $&c_pf"
  echo "vl_v = $&vl_v"
  echo "vn_rms_mv = $&vn_rms_mv"
  echo "n_eff = $&n_eff"
end
.endc
.end
