driver de-emphasis over every code, far-end termination at the pads

.include spice/driver.spice

.param ui=401.93p tedge=40p

* supplies
vbench vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}

* main and post from kit inverters, post one ui behind main
vsource_main source_main 0 pwl(0 {vdd} {1*ui-tedge/2} {vdd} {1*ui+tedge/2} 0 {3*ui-tedge/2} 0 {3*ui+tedge/2} {vdd})
vsource_mainb source_mainb 0 pwl(0 0 {1*ui-tedge/2} 0 {1*ui+tedge/2} {vdd} {3*ui-tedge/2} {vdd} {3*ui+tedge/2} 0)
vsource_post source_post 0 pwl(0 {vdd} {2*ui-tedge/2} {vdd} {2*ui+tedge/2} 0 {4*ui-tedge/2} 0 {4*ui+tedge/2} {vdd})
vsource_postb source_postb 0 pwl(0 0 {2*ui-tedge/2} 0 {2*ui+tedge/2} {vdd} {4*ui-tedge/2} {vdd} {4*ui+tedge/2} 0)
xmain_drive source_main 0 0 vdd vdd main sky130_fd_sc_hd__inv_4
xmainb_drive source_mainb 0 0 vdd vdd mainb sky130_fd_sc_hd__inv_4
xpost_drive source_post 0 0 vdd vdd post sky130_fd_sc_hd__inv_4
xpostb_drive source_postb 0 0 vdd vdd postb sky130_fd_sc_hd__inv_4

* static codes, set in the loop below; impedance trim at mid code
vdem4 dem4 0 0
vdem3 dem3 0 0
vdem2 dem2 0 0
vdem1 dem1 0 0
vdem0 dem0 0 0
vpu5 pu5 0 {vdd}
vpu4 pu4 0 0
vpu3 pu3 0 0
vpu2 pu2 0 0
vpu1 pu1 0 0
vpu0 pu0 0 0
vpd5 pd5 0 {vdd}
vpd4 pd4 0 0
vpd3 pd3 0 0
vpd2 pd2 0 0
vpd1 pd1 0 0
vpd0 pd0 0 0
venable drv_en 0 {vdd}

xdut main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn driver_vdd 0 driver

* far-end termination and its pad capacitance, placed at the pads
rterm txp txn 100
cterm_p txp 0 200f
cterm_n txn 0 200f

* gear, because the parallel units make stiff low-impedance nodes on which trapezoidal steps ring
.option method=gear

.control
set num_threads=1
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all
let deemph = vector(32)
let failed = 0
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let level = b4*$supply_text
  alter vdem4 dc = $&level
  let level = b3*$supply_text
  alter vdem3 dc = $&level
  let level = b2*$supply_text
  alter vdem2 dc = $&level
  let level = b1*$supply_text
  alter vdem1 dc = $&level
  let level = b0*$supply_text
  alter vdem0 dc = $&level
  tran 20p 2.4n

  * the run starts settled low, then a transition high, a repeated high and a transition low
  let ui = 401.93e-12
  let vdiff = v(txp) - v(txn)
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when vdiff=0 rise=1
  meas tran t_fall when vdiff=0 fall=1
  let bad = (t_rise lt 0) + (t_fall lt 0)
  if bad gt 0
    let t_rise = 0.6n
    let t_fall = 1.4n
  end
  let at_low_settled = t_rise - 0.35*ui
  let at_high = t_rise + 0.5*ui
  let at_high_settled = t_rise + 1.5*ui
  let at_low = t_fall + 0.5*ui
  let v_low_settled = 10
  let v_high = -10
  let v_high_settled = -10
  let v_low = 10
  meas tran v_low_settled find vdiff at=$&at_low_settled
  meas tran v_high find vdiff at=$&at_high
  meas tran v_high_settled find vdiff at=$&at_high_settled
  meas tran v_low find vdiff at=$&at_low
  let bad = bad + (v_low_settled gt 9) + (v_high lt -9) + (v_high_settled lt -9) + (v_low gt 9)
  let settled = v_high_settled - v_low_settled
  let bad = bad + (settled le 0)
  let value = 0
  if bad eq 0
    let value = 20*log10((v_high - v_low)/settled)
  end
  echo code $&code de-emphasis $&value dB
  set value_text = "$&value"
  set bad_text = "$&bad"

  * results stay in the const plot and every transient is dropped
  setplot const
  let deemph[code] = $value_text
  let failed = failed + $bad_text
  destroy all
  let code = code + 1
end

let steps = abs(deemph[1,31] - deemph[0,30])
let zero = deemph[0]
let largest = vecmax(deemph)
let largest_step = vecmax(steps)
if failed eq 0
  echo deemph_zero_db = $&zero
  echo deemph_max_db = $&largest
  echo deemph_step_max_db = $&largest_step
else
  echo a measurement failed, so no figures are printed
end
.endc
.end
