* Fentherm ring frequency against current, temperature and supply, one ring_bias and ring5

vsupply vdd 0 {vdd}
vcurrent vdd_current 0 {vdd}
ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})
ibias vdd_current iin dc 0.4u
* the generator's output and its wire
ciin iin 0 8f

xbias vdd 0 en iin bp bn ring_bias
xring vdd 0 en bp bn out ring5

* one sg13g2_buf_1 input and 10 fF of wire
cload out 0 12f

.csparam nominal = {vdd}

.control
set temperatures = ( -40 0 27 100 125 )
set names = ( m40 0 27 100 125 )
set currents = ( 0.2 0.4 0.8 1.6 )
set labels = ( i0p2 i0p4 i0p8 i1p6 )
let ncurrent = 4
let freq = vector(20)
let fref = vector(5)
let fptat = vector(5)
let current = vector(4)

* six periods after the first three
* The 5 ns step limit keeps the stage ramps accurate.
let it = 0
foreach t $temperatures
  option temp = $t
  let kelvin = $t + 273.15
  let ic = 0
  * the last run, marked 0, is at the PTAT ring's current for this temperature
  foreach i $currents 0
    if $i = 0
      let amps = 0.8e-6 * kelvin / 300.15
    else
      let amps = $i * 1e-6
      let current[ic] = amps
    end
    alter ibias dc = $&amps
    let tstop = 1.5e-6 + 11 / (2.5e12 * amps)
    let half = nominal / 2
    tran 1n $&tstop 0 5n
    meas tran first when v(out) = $&half rise = 4
    meas tran last when v(out) = $&half rise = 10
    let f = 6 / (last - first)
    if $i = 0
      let fptat[it] = f
    else
      let freq[it * ncurrent + ic] = f
      let ic = ic + 1
    end
    destroy all
  end
  let fref[it] = freq[it * ncurrent + 1]
  let it = it + 1
end

* frequency and fixed delay at each temperature
let it = 0
foreach name $names
  let ic = 0
  foreach label $labels
    let fmhz = freq[it * ncurrent + ic] / 1e6
    echo "freq_{$name}_{$label}_mhz = $&fmhz"
    let ic = ic + 1
  end
  let base = it * ncurrent

  * least squares 1/f = a/I + d
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let ic = 0
  while ic < ncurrent
    let x = 1 / current[ic]
    let y = 1 / freq[base + ic]
    let sx = sx + x
    let sy = sy + y
    let sxx = sxx + x * x
    let sxy = sxy + x * y
    let ic = ic + 1
  end
  let a = (ncurrent * sxy - sx * sy) / (ncurrent * sxx - sx * sx)
  let d = (sy - a * sx) / ncurrent
  let delta_pct = 100 * d * 0.4e-6 / a
  let d_ns = d * 1e9
  echo "fixed_delay_{$name}_ns = $&d_ns"
  echo "delta_{$name}_pct = $&delta_pct"
  let it = it + 1
end

* two ideal rings: I_ref 0.4 uA, I_ptat 0.8 uA T/300.15 K, trimmed at 0 and 100 C
let ratio = fptat / fref
let worst = 0
let it = 0
let celsius_list = vector(5)
let celsius_list[0] = -40
let celsius_list[1] = 0
let celsius_list[2] = 27
let celsius_list[3] = 100
let celsius_list[4] = 125
foreach name $names
  let celsius = celsius_list[it]
  let r = ratio[it]
  let estimate = 100 * (ratio[it] - ratio[1]) / (ratio[3] - ratio[1])
  let error = estimate - celsius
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

* supply: both rings at 27 C, 1.08 and 1.32 V
option temp = 27
let supply_ratio = vector(2)
let is = 0
foreach volts 1.08 1.32
  alter vsupply dc = $volts
  alter vcurrent dc = $volts
  alter @ven[pwl] = [ 0 0 0.5u 0 0.51u $volts ]
  let half = $volts / 2
  let pair = vector(2)
  let ip = 0
  foreach amps 0.4e-6 0.8e-6
    alter ibias dc = $amps
    let tstop = 1.5e-6 + 11 / (2.5e12 * $amps)
    tran 1n $&tstop 0 5n
    meas tran first when v(out) = $&half rise = 4
    meas tran last when v(out) = $&half rise = 10
    let pair[ip] = 6 / (last - first)
    destroy all
    let ip = ip + 1
  end
  let supply_ratio[is] = pair[1] / pair[0]
  let is = is + 1
end
let ratio_low = supply_ratio[0]
let ratio_high = supply_ratio[1]
let supply_shift_pct = 100 * abs(ratio_high - ratio_low) / ratio_low
echo "ratio_1v08 = $&ratio_low"
echo "ratio_1v32 = $&ratio_high"
echo "supply_shift_pct = $&supply_shift_pct"
.endc

.end
