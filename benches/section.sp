* fuse_section Q, supply, offset, compression and THD at a 1 kHz corner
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
  echo "section: no -90 degree crossing at 1 kHz between 0.1 nA and 100 nA of I_ref, phase $&phase_deg degrees"
else
  * A section with right half-plane poles leads in phase before it falls, and one whose .op has latched has
  * no gain. Either can still cross -90 degrees at 1 kHz, so neither gives a figure.
  ac dec 20 1 1k
  let lead = vecmax(180 / pi * cph(v(vout)))
  let follow = mag(v(vout))
  let low = follow[0]
  let first = mag(v(v1))
  let low1 = first[0]
  set lead = "$&lead"
  set low = "$&low"
  set low1 = "$&low1"
  setplot const
  let lead_deg = $lead
  let dc_gain_db = 20 * log10($low)
  let v1_gain_db = 20 * log10($low1)
  let broken = 0
  if lead_deg > 45
    echo "section: the phase leads by $&lead_deg degrees below 1 kHz and its crossing has a gain of $&q, so the section is unstable"
    let broken = 1
  end
  if dc_gain_db < -3
    echo "section: VOUT does not follow VIN at the searched bias, $&dc_gain_db dB at 1 Hz, so the operating point has latched"
    let broken = 1
  end
  if broken > 0
    echo "section: no figure"
  else
    * operating point at that bias
    op
    let idd = -i(vdd)
    let ifuse = i(bva) / 2
    let offset = abs(v(vout) - v(vin))
    let va = v(va)
    set idd = "$&idd"
    set ifuse = "$&ifuse"
    set offset = "$&offset"
    set va = "$&va"

    * small-signal peak between 0.3 and 1.1 times the corner
    ac lin 81 300 1.1k
    let gain = mag(v(vout))
    let top = 0
    let k = 0
    repeat 81
      if gain[k] > gain[top]
        let top = k
      end
      let k = k + 1
    end
    let peak = real(frequency[top])
    set peak = "$&peak"

    setplot const
    let iref_na = iref * 1e9
    let idd_na = $idd * 1e9
    let ifuse_na = $ifuse * 1e9
    let offset_abs_mv = $offset * 1e3
    let va_v = $va
    let fpk_hz = $peak
    echo "iref_na = $&iref_na"
    echo "phase_deg = $&phase_deg"
    echo "q_ss = $&q"
    echo "idd_na = $&idd_na"
    echo "ifuse_na = $&ifuse_na"
    echo "offset_abs_mv = $&offset_abs_mv"
    echo "va_v = $&va_v"
    echo "fpk_hz = $&fpk_hz"
    echo "dc_gain_db = $&dc_gain_db"
    echo "v1_gain_db = $&v1_gain_db"

    * three tones at 10 mV and 200 mV rms, the lowest at 0.3 times the corner, then 100 mV rms at the peak for THD.
    * Each runs 8 ms to settle and two periods more, which the post script analyses.
    let vcm = @vin[dc]
    let tones = vector(3)
    let tones[0] = 300
    let tones[1] = (300 + fpk_hz) / 2
    let tones[2] = fpk_hz
    foreach level 10 200
      let k = 0
      repeat 3
        setplot const
        let tone = tones[k]
        let amplitude = $level * 1e-3 * sqrt(2)
        let stop = 8e-3 + 2 / tone
        let step = 1 / (200 * tone)
        alter @vin[sin] = [ $&vcm $&amplitude $&tone ]
        tran $&step $&stop 0 $&step
        let frequency_hz = 0 * time + tone
        set index = "$&k"
        wrdata section_{$level}mv_{$index}.dat v(vin) v(vout) v(v1) frequency_hz
        destroy all
        setplot const
        let k = k + 1
      end
    end
    setplot const
    let amplitude = 0.1 * sqrt(2)
    let stop = 8e-3 + 2 / fpk_hz
    let step = 1 / (200 * fpk_hz)
    alter @vin[sin] = [ $&vcm $&amplitude $&fpk_hz ]
    tran $&step $&stop 0 $&step
    let frequency_hz = 0 * time + fpk_hz
    wrdata section_thd.dat v(vin) v(vout) v(v1) frequency_hz
  end
end
.endc
.end
