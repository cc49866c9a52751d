* Fentherm ring frequency against temperature, current and supply, one ring_bias and ring5

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})

* iin feed
* A copy of the generators' cascoded PMOS output: a wide-swing cascode mirror
* from vdd with its source held 0.3 V below vdd, so iin never leaves the rails.
ifeed gref 0 dc 0.4u
icascode vcas 0 dc 0.4u
xmpr r1 gref vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xmprc gref vcas r1 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xmpc c1 gref vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xmpcc iin vcas c1 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vtop ctop 0 {vdd-0.3}
xmpcd vcas vcas ctop vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
cgref gref vdd 200f
cvcas vcas vdd 200f
cr1 r1 0 5f
cc1 c1 0 5f
viin iin iin_bias 0
* the generator's output and its wire
ciin iin 0 8f

xbias vdd 0 en iin_bias bp bn ring_bias
* the ring on its own source, so that its supply current reads apart
vring vdd_ring 0 {vdd}
xring vdd_ring 0 en bp bn out ring5

* about one sg13g2_inv_1 input and 10 fF of wire
cload out 0 12f

* Copy paths
* One stage's NMOS and PMOS paths with the switch on and the node held at the
* middle of its ramp, 0.75 and 0.25 of vdd. They repeat cells/ring_stage.sch's
* sizes and must follow them.
.subckt copy_n vdd vss bn x
xmnw x vdd m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmnk m bn n vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xmns n bn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
.subckt copy_p vdd vss bp x
xmps p bp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmpk q bp p vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xmpw x vss q vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
xcopyn vdd 0 bn xn copy_n
vxn xn 0 {0.75*vdd}
xcopyp vdd 0 bp xp copy_p
vxp xp 0 {0.25*vdd}

.csparam nominal = {vdd}

* Step limit, halved by benches/ring_sweep_fine.sp for the numerical error
.param step_scale = 1
.csparam step_limit = {5e-9 * step_scale}

* The ratio is judged to a few hundredths of a percent, finer than the project's
* trapezoidal rule at 1e-4 resolves a ring's period, so this bench integrates
* with gear at 1e-6 and keeps the 5 ns step limit. At 1e-5 ring_supply moved by
* 0.06% at slow_cold when refined, twice what the row can carry.
.options method=gear reltol=1e-6

.control
* Runs
* Trim sweep at five temperatures (0.4 uA and 0.8 uA T/300.15 K), a 1.06 uA run at
* -40 C for the copy ratio (the PTAT run at 125 C is 1.061 uA), the fixed delay at
* 0.2 and 1.6 uA at 27 C, and both rings at 1.08 and 1.32 V at 27, -40 and 125 C.
* A vdd of 0 is the corner's own. vector(n) counts from 0 to n - 1, so every
* table starts as 0 * vector(n).
let run_t = 0 * vector(25)
let run_v = 0 * vector(25)
let run_a = 0 * vector(25)
let k = 0
foreach t -40 0 27 100 125
  let kelvin = $t + 273.15
  let run_t[k] = $t
  let run_a[k] = 0.4e-6
  let run_t[k + 1] = $t
  let run_a[k + 1] = 0.8e-6 * kelvin / 300.15
  let k = k + 2
end
let run_t[10] = -40
let run_a[10] = 1.06e-6
let run_t[11] = 27
let run_a[11] = 0.2e-6
let run_t[12] = 27
let run_a[12] = 1.6e-6
let k = 13
foreach t 27 -40 125
  let kelvin = $t + 273.15
  foreach volts 1.08 1.32
    let run_t[k] = $t
    let run_v[k] = $volts
    let run_a[k] = 0.4e-6
    let run_t[k + 1] = $t
    let run_v[k + 1] = $volts
    let run_a[k + 1] = 0.8e-6 * kelvin / 300.15
    let k = k + 2
  end
end

let run_f = 0 * vector(25)
let run_ring = 0 * vector(25)
let run_in = 0 * vector(25)
let run_n = 0 * vector(25)
let run_p = 0 * vector(25)

* State as elements of one vector, since a plain let inside an analysis's plot
* would make a new vector there, which destroy all then drops:
* attempt, highest v(iin), failed runs, and whether the present run finished.
let state = 0 * vector(4)

* Each run ends 3.5 us after the start, for the bias, plus eleven periods of a
* ring at 0.8 MHz per 0.4 uA, and the period is timed over six periods after three.
* A run that stops short, as a timestep too small does, is repeated once with
* gmin at 1e-14, which only moves the time points; a second stop counts as a failure.
let k = 0
while k < 25
  let tk = run_t[k]
  let ak = run_a[k]
  let vk = run_v[k]
  if vk = 0
    let vk = nominal
  end
  option temp = $&tk
  alter vsupply dc = $&vk
  alter vring dc = $&vk
  alter vtop dc = $&vk - 0.3
  alter vxn dc = 0.75 * $&vk
  alter vxp dc = 0.25 * $&vk
  alter @ven[pwl] = [ 0 0 0.5u 0 0.51u $&vk ]
  alter ifeed dc = $&ak
  alter icascode dc = $&ak
  let half = vk / 2
  let tstop = 3.5e-6 + 11 / (2.0e12 * ak)
  let state[0] = 0
  let state[3] = 0
  while state[0] < 2
    tran 1n $&tstop 0 $&step_limit
    let first = -1
    let last = -1
    meas tran first when v(out) = $&half rise = 4
    meas tran last when v(out) = $&half rise = 10
    if first > 0
      if last > first
        let t1 = first
        let t2 = last
        meas tran ring_amps avg i(vring) from = $&t1 to = $&t2
        meas tran in_amps avg i(viin) from = $&t1 to = $&t2
        meas tran n_amps avg i(vxn) from = $&t1 to = $&t2
        meas tran p_amps avg i(vxp) from = $&t1 to = $&t2
        meas tran highest max v(iin)
        let run_f[k] = 6 / (last - first)
        let run_ring[k] = -ring_amps
        let run_in[k] = in_amps
        let run_n[k] = -n_amps
        let run_p[k] = p_amps
        let state[1] = max(state[1], highest)
        let state[3] = 1
      end
    end
    destroy all
    if state[3] = 1
      let state[0] = 2
    else
      if state[0] = 0
        echo "ring_sweep: the run at $&tk C, $&vk V and $&ak A stopped short; repeated with gmin 1e-14"
        option gmin = 1e-14
      else
        echo "ring_sweep: the run at $&tk C, $&vk V and $&ak A failed twice"
        let state[2] = state[2] + 1
      end
      let state[0] = state[0] + 1
    end
  end
  option gmin = 1e-12
  let k = k + 1
end

let failures = state[2]
if failures > 0
  echo "ring_sweep: $&failures runs failed, so no figure is printed"
  quit 1
end

* Ring supply current at 27 C, the bias current included in neither
let ring_ua = 1e6 * run_ring[4]
echo "ring_current_ref_ua = $&ring_ua"
let ring_ua = 1e6 * run_ring[5]
echo "ring_current_ptat_ua = $&ring_ua"

* Copy ratio
* The stage's current over iin while the ring runs, at 0.4 and 1.06 uA, cold and hot.
let copy = run_n[0] / run_in[0]
echo "copy_n_m40_0u40 = $&copy"
let copy = run_p[0] / run_in[0]
echo "copy_p_m40_0u40 = $&copy"
let copy = run_n[10] / run_in[10]
echo "copy_n_m40_1u06 = $&copy"
let copy = run_p[10] / run_in[10]
echo "copy_p_m40_1u06 = $&copy"
let copy = run_n[8] / run_in[8]
echo "copy_n_125_0u40 = $&copy"
let copy = run_p[8] / run_in[8]
echo "copy_p_125_0u40 = $&copy"
let copy = run_n[9] / run_in[9]
echo "copy_n_125_1u06 = $&copy"
let copy = run_p[9] / run_in[9]
echo "copy_p_125_1u06 = $&copy"

* Fixed delay at 27 C from 1/f = a/I + d at 0.2 and 1.6 uA
let a = (1 / run_f[11] - 1 / run_f[12]) / (1 / 0.2e-6 - 1 / 1.6e-6)
let d = 1 / run_f[11] - a / 0.2e-6
let d_ns = d * 1e9
let delta_pct = 100 * d * 0.4e-6 / a
echo "fixed_delay_27_ns = $&d_ns"
echo "delta_27_pct = $&delta_pct"

* Two ideal rings: I_ref 0.4 uA, I_ptat 0.8 uA T/300.15 K, trimmed at 0 and 100 C
let ratio = vector(5)
let it = 0
while it < 5
  let ratio[it] = run_f[2 * it + 1] / run_f[2 * it]
  let it = it + 1
end
set names = ( m40 0 27 100 125 )
let worst = 0
let it = 0
foreach name $names
  let celsius = run_t[2 * it]
  let fmhz = run_f[2 * it] / 1e6
  let r = ratio[it]
  let estimate = 100 * (ratio[it] - ratio[1]) / (ratio[3] - ratio[1])
  let error = estimate - celsius
  echo "fref_{$name}_mhz = $&fmhz"
  echo "ratio_{$name} = $&r"
  echo "trim_error_{$name}_c = $&error"
  if abs(error) > abs(worst)
    let worst = error
  end
  let it = it + 1
end
let worst_magnitude = abs(worst)
echo "trim_error_signed_c = $&worst"
echo "trim_error_worst_c = $&worst_magnitude"

* Supply, both rings at 1.08 and 1.32 V
let shifts = vector(3)
let is = 0
while is < 3
  let base = 13 + 4 * is
  let ratio_low = run_f[base + 1] / run_f[base]
  let ratio_high = run_f[base + 3] / run_f[base + 2]
  let shifts[is] = 100 * abs(ratio_high - ratio_low) / ratio_low
  if is = 0
    echo "ratio_1v08 = $&ratio_low"
    echo "ratio_1v32 = $&ratio_high"
  end
  let is = is + 1
end
let shift = shifts[0]
echo "supply_shift_pct = $&shift"
let shift = shifts[1]
echo "supply_shift_cold_pct = $&shift"
let shift = shifts[2]
echo "supply_shift_hot_pct = $&shift"
let vmax = state[1]
echo "iin_highest_v = $&vmax"
.endc

.end
