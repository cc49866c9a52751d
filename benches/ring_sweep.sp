* Fentherm ring frequency against temperature and supply, one ring_bias and ring5

vsupply vdd 0 {vdd}
vcurrent vdd_current 0 {vdd}
ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})
ibias vdd_current iin dc 0.4u
* the generator's output and its wire
ciin iin 0 8f

xbias vdd 0 en iin bp bn ring_bias
xring vdd 0 en bp bn out ring5

* about one sg13g2_inv_1 input and 10 fF of wire
cload out 0 12f

.csparam nominal = {vdd}

* The ratio is judged to a few hundredths of a percent, finer than the project's
* trapezoidal rule at 1e-4 resolves a ring's period, so this bench integrates
* with gear at 1e-5 and keeps the 5 ns step limit.
.options method=gear reltol=1e-5

.control
set temperatures = ( -40 0 27 100 125 )
set names = ( m40 0 27 100 125 )
let fref = vector(5)
let fptat = vector(5)
let celsius_list = vector(5)
let celsius_list[0] = -40
let celsius_list[1] = 0
let celsius_list[2] = 27
let celsius_list[3] = 100
let celsius_list[4] = 125

* six periods after the first three, at a current in amps
* Each run ends long enough after the start for a ring at 0.8 MHz per 0.4 uA.
let it = 0
foreach t $temperatures
  option temp = $t
  let kelvin = $t + 273.15
  let ptat_amps = 0.8e-6 * kelvin / 300.15
  foreach amps 0.4e-6 $&ptat_amps
    alter ibias dc = $amps
    let tstop = 1.5e-6 + 11 / (2.0e12 * $amps)
    let half = nominal / 2
    tran 1n $&tstop 0 5n
    meas tran first when v(out) = $&half rise = 4
    meas tran last when v(out) = $&half rise = 10
    let f = 6 / (last - first)
    if $amps = 0.4e-6
      let fref[it] = f
    else
      let fptat[it] = f
    end
    destroy all
  end
  let it = it + 1
end

* fixed delay at 27 C from 1/f = a/I + d at 0.2 and 1.6 uA
option temp = 27
let pair = vector(2)
let ip = 0
foreach amps 0.2e-6 1.6e-6
  alter ibias dc = $amps
  let tstop = 1.5e-6 + 11 / (2.0e12 * $amps)
  let half = nominal / 2
  tran 1n $&tstop 0 5n
  meas tran first when v(out) = $&half rise = 4
  meas tran last when v(out) = $&half rise = 10
  let pair[ip] = 6 / (last - first)
  destroy all
  let ip = ip + 1
end
let a = (1 / pair[0] - 1 / pair[1]) / (1 / 0.2e-6 - 1 / 1.6e-6)
let d = 1 / pair[0] - a / 0.2e-6
let d_ns = d * 1e9
let delta_pct = 100 * d * 0.4e-6 / a
echo "fixed_delay_27_ns = $&d_ns"
echo "delta_27_pct = $&delta_pct"

* two ideal rings: I_ref 0.4 uA, I_ptat 0.8 uA T/300.15 K, trimmed at 0 and 100 C
let ratio = fptat / fref
let worst = 0
let it = 0
foreach name $names
  let celsius = celsius_list[it]
  let fmhz = fref[it] / 1e6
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

* supply: both rings at 27 C, 1.08 and 1.32 V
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
    let tstop = 1.5e-6 + 11 / (2.0e12 * $amps)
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
