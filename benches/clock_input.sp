clock input, cml buffer to gated cmos clock at 2.488 ghz, low and high swing at the pads

.include spice/clock_input.spice

.param period=401.9p
.param edge=60p
.param amplitude=0.05
.param enable_off=9.05n
.param enable_on=13.13n

* bench clock, ac-coupled through the board
* the coupling capacitors take about 1.3 ms to charge through the centre tap, so their state is set: the pads
* at the on-chip bias (two thirds of vdd) and the board side at the waveform's mean
* amplitude 0.05 is 200 mvppd of emf, which the terminated pads halve, and the control block reruns at 0.4
vclk_p source_p 0 pwl(0 0 {edge/2} {amplitude} {period/2-edge/2} {amplitude} {period/2+edge/2} {-amplitude}
+ {period-edge/2} {-amplitude} {period+edge/2} {amplitude}) r={edge/2}
vclk_n source_n 0 pwl(0 0 {edge/2} {-amplitude} {period/2-edge/2} {-amplitude} {period/2+edge/2} {amplitude}
+ {period-edge/2} {amplitude} {period+edge/2} {-amplitude}) r={edge/2}
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p clk_p 100n
ccouple_n board_n clk_n 100n
.ic v(clk_p)={2*vdd/3} v(clk_n)={2*vdd/3} v(board_p)=0 v(board_n)=0

* enable from a kit buffer, asynchronous to the clock
vbench bench 0 {vdd}
venable enable_source 0 pwl(0 {vdd} {enable_off} {vdd} {enable_off+100p} 0 {enable_on} 0 {enable_on+100p} {vdd})
renable enable_source enable_in 1k
xenable enable_in 0 0 bench bench ck_en sky130_fd_sc_hd__clkbuf_4

vblock supply 0 {vdd}
xdut clk_p clk_n ck_en ck ckb supply 0 clock_input

* clock route and the drawn full-rate stage
cwire_ck ck 0 12f
cwire_ckb ckb 0 12f
vstage stage_vdd 0 {vdd}
xstage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb stage_vdd 0 fullrate_stage

* the code register's clock pins at the driver, one m=1 driver_inverter (about 2 fF) and 3 fF of wire each
* an inverter here sits at its trip point in the operating point, which sent the cold corners into the
* transient fallback and a dead clock, so the pins are their capacitance
cload_codes_ck ck 0 5f
cload_codes_ckb ckb 0 5f

* stage data from kit inverters, 1010 for the most activity on main
xd3_drive 0 0 0 bench bench d3 sky130_fd_sc_hd__inv_4
xd2_drive bench 0 0 bench bench d2 sky130_fd_sc_hd__inv_4
xd1_drive 0 0 0 bench bench d1 sky130_fd_sc_hd__inv_4
xd0_drive bench 0 0 bench bench d0 sky130_fd_sc_hd__inv_4
cwire_d3 d3 0 5f
cwire_d2 d2 0 5f
cwire_d1 d1 0 5f
cwire_d0 d0 0 5f

* driver inputs and the clock pins of mux16to4
xload_main main 0 0 bench bench load_main sky130_fd_sc_hd__inv_2
xload_mainb mainb 0 0 bench bench load_mainb sky130_fd_sc_hd__inv_2
xload_post post 0 0 bench bench load_post sky130_fd_sc_hd__inv_2
xload_postb postb 0 0 bench bench load_postb sky130_fd_sc_hd__inv_2
cwire_main main 0 5f
cwire_mainb mainb 0 5f
cwire_post post 0 5f
cwire_postb postb 0 5f
cnext_main load_main 0 10f
cnext_mainb load_mainb 0 10f
cnext_post load_post 0 10f
cnext_postb load_postb 0 10f
cload_ck4 ck4 0 30f
cload_ck4b ck4b 0 30f

.options klu

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
set num_threads=1

* low swing with the gating, then high swing alone, each from its own operating point
* one run with a step in amplitude would show the step's own delay change as a short pulse
tran 3p 16.5n 0 10p
rusage trantime traniter tranpoints

* window after the converter and the coupling have settled
let period = 401.9e-12
let enable_off = 9.05e-9
let enable_on = 13.13e-9
let start = 6e-9
let cycles = 7
let stop = start + cycles*period
let vsup = mean(v(supply))
let half = vsup/2
let points = length(time)
let position = vector(points)
let after = time[1,points-1]
let next = position[1,points-1]

* swings, worst cycle
let stage3 = v(xdut.stage3_p) - v(xdut.stage3_n)
let pads = v(clk_p) - v(clk_n)
let cml_swing = 10
let pad_swing = 10
let k = 0
while k < cycles
  let cycle = (time ge start + k*period) and (time le start + (k + 1)*period)
  let cycle_pp = vecmax(stage3 - 10*(1 - cycle)) - vecmin(stage3 + 10*(1 - cycle))
  if cycle_pp < cml_swing
    let cml_swing = cycle_pp
  end
  let cycle_pp = vecmax(pads - 10*(1 - cycle)) - vecmin(pads + 10*(1 - cycle))
  if cycle_pp < pad_swing
    let pad_swing = cycle_pp
  end
  let k = k + 1
end

* supply current over the same cycles
let charge = integ(i(vblock))
let first = points - vecmax((time ge start)*(points - position))
let last = points - vecmax((time ge stop)*(points - position))
let supply_current = (charge[last] - charge[first])/(time[last] - time[first])

* first 20-80 rise and fall of ck
let wave = v(ck)
let missing = 0
let rising = 0
while rising < 2
  let mark = start
  let k = 0
  while k < 2
    if rising = 1
      let level = (0.2 + 0.6*k)*vsup
    else
      let level = (0.8 - 0.6*k)*vsup
    end
    let above = wave gt level
    let change = above[1,points-1] - above[0,points-2]
    if rising = 1
      let found = change gt 0
    else
      let found = change lt 0
    end
    if vecmax(found*(after ge mark)) > 0
      let i = points - vecmax(found*(after ge mark)*(points - next))
      let mark = time[i-1] + (time[i] - time[i-1])*(wave[i-1] - level)/(wave[i-1] - wave[i])
    else
      let missing = 1
    end
    if k = 0
      let edge_start = mark
    end
    let k = k + 1
  end
  if rising = 1
    let rise_time = mark - edge_start
  else
    let fall_time = mark - edge_start
  end
  let rising = rising + 1
end

* edges of ck and ckb, latest first
let errors = 0
let high_sum = 0
let high_count = 0
let cycle_sum = 0
let cycle_count = 0
let stopped_edges = 0
let restart_edges = 0
let pass = 0
while pass < 2
  if pass = 0
    let wave = v(ck) - half
  else
    let wave = v(ckb) - half
  end
  let above = wave gt 0
  let change = above[1,points-1] - above[0,points-2]
  let edges = (change ne 0)*next
  let later_edge = 0
  let later_rise = 0
  while vecmax(edges) > 0
    let i = vecmax(edges)
    let edges = edges*(edges ne i)
    let edge = time[i-1] + (time[i] - time[i-1])*wave[i-1]/(wave[i-1] - wave[i])
    if edge > start and later_edge > 0
      if later_edge - edge < 0.4*period
        let errors = errors + 1
      end
    end
    if pass = 0 and above[i] > 0
      if edge ge start and edge le stop and later_edge > 0
        let high_sum = high_sum + later_edge - edge
        let high_count = high_count + 1
        if later_rise > 0
          let cycle_sum = cycle_sum + later_rise - edge
          let cycle_count = cycle_count + 1
        end
      end
      if edge > enable_off and edge < enable_on
        let stopped_edges = stopped_edges + 1
      end
      if edge > enable_on and edge < enable_on + 8*period
        let restart_edges = restart_edges + 1
      end
      let later_rise = edge
    end
    let later_edge = edge
  end
  let pass = pass + 1
end

* gated state halfway through idle, stop and restart counts
let idle = points - vecmax((time ge (enable_off + enable_on)/2)*(points - position))
if v(ck)[idle] > 0.1*vsup
  let errors = errors + 1
end
if v(ckb)[idle] < 0.9*vsup
  let errors = errors + 1
end
if stopped_edges > 4
  let errors = errors + 1
end
if restart_edges < 4
  let errors = errors + 1
end

let cml_swing_mvppd = cml_swing*1000
let pad_low_swing_mvppd = pad_swing*1000
let ck_rise_ps = rise_time*1e12
let ck_fall_ps = fall_time*1e12
let power_mw = -supply_current*vsup*1000
let gate_errors = errors
echo "cml_swing_mvppd = $&cml_swing_mvppd"
echo "pad_low_swing_mvppd = $&pad_low_swing_mvppd"
if missing = 0
  echo "ck_rise_ps = $&ck_rise_ps"
  echo "ck_fall_ps = $&ck_fall_ps"
end
echo "power_mw = $&power_mw"
echo "gate_errors = $&gate_errors"
if cycle_count > 0
  let duty_low_swing_pct = 100*(high_sum/high_count)/(cycle_sum/cycle_count)
  let duty_pct = duty_low_swing_pct
  echo "duty_pct = $&duty_pct"
  echo "duty_low_swing_pct = $&duty_low_swing_pct"
end

* high swing, same window
alterparam amplitude=0.4
reset
tran 3p 8.9n 0 10p
rusage trantime traniter tranpoints
let period = 401.9e-12
let start = 6e-9
let stop = start + 7*period
let vsup = mean(v(supply))
let points = length(time)
let next = vector(points - 1) + 1
let pads = v(clk_p) - v(clk_n)
let window = (time ge start) and (time le stop)
let pad_high_swing_mvppd = 1000*(vecmax(pads - 10*(1 - window)) - vecmin(pads + 10*(1 - window)))
echo "pad_high_swing_mvppd = $&pad_high_swing_mvppd"
let wave = v(ck) - vsup/2
let above = wave gt 0
let change = above[1,points-1] - above[0,points-2]
let edges = (change ne 0)*next
let high_sum = 0
let high_count = 0
let cycle_sum = 0
let cycle_count = 0
let later_edge = 0
let later_rise = 0
while vecmax(edges) > 0
  let i = vecmax(edges)
  let edges = edges*(edges ne i)
  let edge = time[i-1] + (time[i] - time[i-1])*wave[i-1]/(wave[i-1] - wave[i])
  if above[i] > 0
    if edge ge start and edge le stop and later_edge > 0
      let high_sum = high_sum + later_edge - edge
      let high_count = high_count + 1
      if later_rise > 0
        let cycle_sum = cycle_sum + later_rise - edge
        let cycle_count = cycle_count + 1
      end
    end
    let later_rise = edge
  end
  let later_edge = edge
end
if cycle_count > 0
  let duty_high_swing_pct = 100*(high_sum/high_count)/(cycle_sum/cycle_count)
  echo "duty_high_swing_pct = $&duty_high_swing_pct"
end
.endc

.end
