* r2_3_c2_slew: constraint 2 of osc_footless_nand2_1 against input fall slew
* run: mkdir -p build/review && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/ && cd build/review && PDK=ihp-sg13g2 ngspice -b ../../benches/review/r2_3_c2_slew.sp
* ============================================================================
* r2_3_c2_slew.sp    constraint 2 against the input rail fall slew
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vdd  = 1.20
.param slew = 20p
.temp 25
.option noinit

* thresholds at 100 nA x W/L, drain 0.05 V from the source
.csparam vtn = 0.4565
.csparam vtp = 0.4544

* The path holds from build/review and from benches/review alike.
.include ../../build/extracted/osc_footless_nand2_1.spice

* ----------------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------------

X1   a  a_n  b  b_n  p  y  y_n  vdd  0  osc_footless_nand2_1
CY   y    0  5f
CYN  y_n  0  5f

* ----------------------------------------------------------------------------
* Supply and value 01
* ----------------------------------------------------------------------------

* P falls at 1 ns and rises at 3 ns. A_N and B rise at 1.5 ns and start a
* straight fall at 3.1 ns lasting slew / 0.6, so that slew is the 20-80 % time.
VDD  vdd  0  {vdd}
VP   p    0  PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
VAN  a_n  0  PWL(0 0 1.5n 0 1.55n {vdd} 3.1n {vdd} {3.1n + slew / 0.6} 0)
VB   b    0  PWL(0 0 1.5n 0 1.55n {vdd} 3.1n {vdd} {3.1n + slew / 0.6} 0)
VA   a    0  0
VBN  b_n  0  0

* ----------------------------------------------------------------------------
* Run and results
* ----------------------------------------------------------------------------

.control
set num_threads = 1

let supply   = 1.20
let pc_level = supply - vtp
compose slews_ps values 20 50 100 200 400 600 1000 2000 4000 8000
let sweeps   = length(slews_ps)
let halvings = 8
let c2_list  = vector(sweeps)
let low_ps   = 0
let high_ps  = 0
let k        = 0

* The listed slews run first. Eight more runs then halve the first bracket
* in which c2 turns from positive to negative.
while k lt sweeps + halvings
  if k lt sweeps
    let slew_ps = slews_ps[k]
    echo slew_ps = $&slew_ps
  else
    let slew_ps = (low_ps + high_ps) / 2
    echo bisect_slew_ps = $&slew_ps
  end
  let slew_s = slew_ps * 1p
  alterparam slew = $&slew_s
  reset
  let tstop = 3.1n + slew_s / 0.6 + 1.5n
  tran 1p $&tstop 0 1p

  * pull-down stops, tree starts, DN as a second sign
  meas tran t_stop     when v(a_n) = vtn fall = 1 td = 3n
  meas tran t_start    when v(x1.pc_a_n) = pc_level fall = 1 td = 3n
  meas tran dn_at_stop find v(x1.dn) at = t_stop
  meas tran dn_least   min v(x1.dn) from = 3n to = tstop
  let c2_ps = (t_start - t_stop) / 1p

  if k lt sweeps
    let c2_list[k] = c2_ps
    echo c2_ps = $&c2_ps
  else
    echo bisect_c2_ps = $&c2_ps
    if c2_ps ge 0
      let low_ps = slew_ps
    else
      let high_ps = slew_ps
    end
  end

  * bracket of the first sign change
  if k eq sweeps - 1
    let j = 0
    while j lt sweeps - 1
      if c2_list[j] ge 0
        if c2_list[j + 1] lt 0
          let low_ps  = slews_ps[j]
          let high_ps = slews_ps[j + 1]
          break
        end
      end
      let j = j + 1
    end
    if high_ps eq 0
      echo c2_zero_slew_ps = none
      break
    end
  end
  let k = k + 1
end

* zero crossing
if high_ps gt 0
  let zero_ps  = (low_ps + high_ps) / 2
  let width_ps = high_ps - low_ps
  echo c2_zero_slew_ps = $&zero_ps
  echo c2_zero_bracket_ps = $&width_ps
end
.endc

.end
