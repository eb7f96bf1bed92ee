driver de-emphasis over every code, far-end termination at the pads

.include spice/driver.spice

.param ui=401.93p tedge=40p

* supplies
vbench vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}

* main and post from kit inverters, static in each state
* de-emphasis is the ratio of the settled levels of a transition bit (main 1, post 0) and a repeated bit
vsource_main source_main 0 0
vsource_mainb source_mainb 0 {vdd}
vsource_post source_post 0 {vdd}
vsource_postb source_postb 0 0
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


.option rshunt=1e12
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

  * transition bit, post still low
  alter vsource_post dc = $supply_text
  alter vsource_postb dc = 0
  op
  let transition = v(txp) - v(txn)
  set transition_text = "$&transition"
  destroy all

  * repeated bit
  alter vsource_post dc = 0
  alter vsource_postb dc = $supply_text
  op
  let repeated = v(txp) - v(txn)
  let value = 0
  let bad = ($transition_text le 0) + (repeated le 0)
  if bad eq 0
    let value = 20*log10($transition_text/repeated)
  end
  echo code $&code de-emphasis $&value dB
  set value_text = "$&value"
  set bad_text = "$&bad"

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
  echo a level came out negative, so no figures are printed
end
.endc
.end
