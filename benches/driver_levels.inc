* the including deck joins the driver's code pins to pin_* and its data inputs to main, mainb, post and postb,
* and supplies vbench

* main and post held by the bench in the level runs
vhold_main hold_main 0 {vdd}
vhold_mainb hold_mainb 0 0
vhold_post hold_post 0 0
vhold_postb hold_postb 0 {vdd}
rhold_main hold_main main 1e12
rhold_mainb hold_mainb mainb 1e12
rhold_post hold_post post 1e12
rhold_postb hold_postb postb 1e12

* static codes through the bench's resistors, open until the level runs
rstatic_pu5 static_pu5 pin_pu5 1e12
rstatic_pu4 static_pu4 pin_pu4 1e12
rstatic_pu3 static_pu3 pin_pu3 1e12
rstatic_pu2 static_pu2 pin_pu2 1e12
rstatic_pu1 static_pu1 pin_pu1 1e12
rstatic_pu0 static_pu0 pin_pu0 1e12
rstatic_pd5 static_pd5 pin_pd5 1e12
rstatic_pd4 static_pd4 pin_pd4 1e12
rstatic_pd3 static_pd3 pin_pd3 1e12
rstatic_pd2 static_pd2 pin_pd2 1e12
rstatic_pd1 static_pd1 pin_pd1 1e12
rstatic_pd0 static_pd0 pin_pd0 1e12
rstatic_dem4 static_dem4 pin_dem4 1e12
rstatic_dem3 static_dem3 pin_dem3 1e12
rstatic_dem2 static_dem2 pin_dem2 1e12
rstatic_dem1 static_dem1 pin_dem1 1e12
rstatic_dem0 static_dem0 pin_dem0 1e12

* static codes, impedance trim at mid code
vstatic_pu5 static_pu5 0 {vdd}
vstatic_pu4 static_pu4 0 0
vstatic_pu3 static_pu3 0 0
vstatic_pu2 static_pu2 0 0
vstatic_pu1 static_pu1 0 0
vstatic_pu0 static_pu0 0 0
vstatic_pd5 static_pd5 0 {vdd}
vstatic_pd4 static_pd4 0 0
vstatic_pd3 static_pd3 0 0
vstatic_pd2 static_pd2 0 0
vstatic_pd1 static_pd1 0 0
vstatic_pd0 static_pd0 0 0
vstatic_dem4 static_dem4 0 0
vstatic_dem3 static_dem3 0 0
vstatic_dem2 static_dem2 0 0
vstatic_dem1 static_dem1 0 0
vstatic_dem0 static_dem0 0 0

* 300 Newton iterations before source stepping, in place of 100, because at tt a third of the level points
* failed at 100 and then took about 260 iterations, against 50 to 130 with 300
.options itl1=300

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
let level_supply = @vbench[dc]
set supply_text = "$&level_supply"

* the driver's pins taken from the static sources
alter rstatic_pu5 = 1
alter rstatic_pu4 = 1
alter rstatic_pu3 = 1
alter rstatic_pu2 = 1
alter rstatic_pu1 = 1
alter rstatic_pu0 = 1
alter rstatic_pd5 = 1
alter rstatic_pd4 = 1
alter rstatic_pd3 = 1
alter rstatic_pd2 = 1
alter rstatic_pd1 = 1
alter rstatic_pd0 = 1
alter rstatic_dem4 = 1
alter rstatic_dem3 = 1
alter rstatic_dem2 = 1
alter rstatic_dem1 = 1
alter rstatic_dem0 = 1

* main and post held by the bench
alter rhold_main = 1
alter rhold_mainb = 1
alter rhold_post = 1
alter rhold_postb = 1

* source stepping where Newton fails, in place of gmin stepping, which took about ten times as long at ff_cold
option gminsteps=0

* a transition bit (main 1, post 0) pulls every unit one way whatever the code, so it is read at codes 31 and
* 0 alone, and a repeated bit (post 1) at every code
let transition = vector(2)
let repeated = vector(32)
let point = 0
while point < 34
  let repeat = point ge 2
  let code = (1 - repeat)*31*(1 - point) + repeat*(point - 2)
  let level = repeat*$supply_text
  alter vhold_post dc = $&level
  let level = (1 - repeat)*$supply_text
  alter vhold_postb dc = $&level
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let level = b4*$supply_text
  alter vstatic_dem4 dc = $&level
  let level = b3*$supply_text
  alter vstatic_dem3 dc = $&level
  let level = b2*$supply_text
  alter vstatic_dem2 dc = $&level
  let level = b1*$supply_text
  alter vstatic_dem1 dc = $&level
  let level = b0*$supply_text
  alter vstatic_dem0 dc = $&level
  op
  let value = v(txp) - v(txn)
  set value_text = "$&value"
  destroy all
  if repeat eq 0
    let transition[code/31] = $value_text
  else
    let repeated[code] = $value_text
  end
  let point = point + 1
end
echo transition level $&transition V at codes 0 and 31
let failed = vecmax((transition le 0)) + vecmax((repeated le 0)) + (abs(transition[1] - transition[0]) gt 1e-3*transition[0])
let deemph = vector(32)
if failed eq 0
  let deemph = 20*log10(transition[0]/repeated)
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
  echo a level came out negative or the transition level moved with the code, so no figures are printed
end
rusage totalcputime totiter
.endc
