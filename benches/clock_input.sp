clock input, cml buffer to gated cmos clock at 2.488 ghz
.include spice/clock_input.spice

.param period=401.9p
.param enable_off=6.05n
.param enable_on=10.13n

* bench clock
* the 400 mvppd is the source emf, so the terminated pads see about half of it
vclk_p source_p 0 pulse(1.1 1.3 0 40p 40p {period/2-40p} {period})
vclk_n source_n 0 pulse(1.3 1.1 0 40p 40p {period/2-40p} {period})
rsource_p source_p clk_p 50
rsource_n source_n clk_n 50

* enable from a kit buffer, asynchronous to the clock
vbench bench 0 {vdd}
venable enable_source 0 pwl(0 {vdd} {enable_off} {vdd} {enable_off+100p} 0 {enable_on} 0 {enable_on+100p} {vdd})
renable enable_source enable_in 1k
xenable enable_in 0 0 bench bench ck_en sky130_fd_sc_hd__clkbuf_4

vblock supply 0 {vdd}
xdut clk_p clk_n ck_en ck ckb supply 0 clock_input

* full-rate stage clock pins and wire
cload_ck ck 0 60f
cload_ckb ckb 0 60f

.control
set num_threads=1
tran 2p 14n 0 2p

* checks start after the coupling capacitors settle from the operating point
let period = 401.9e-12
let enable_off = 6.05e-9
let enable_on = 10.13e-9
let start = 3e-9
let stop = start + 7*period
let vsup = mean(v(supply))
let half = vsup/2
let points = length(time)
let position = vector(points)
let after = time[1,points-1]
let next = position[1,points-1]

* swing at the second stage, worst of seven cycles
let stage2 = v(xdut.stage2_p) - v(xdut.stage2_n)
let swing = 10
let k = 0
while k < 7
  let cycle = (time ge start + k*period) and (time le start + (k + 1)*period)
  let cycle_pp = vecmax(stage2 - 10*(1 - cycle)) - vecmin(stage2 + 10*(1 - cycle))
  if cycle_pp < swing
    let swing = cycle_pp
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
    let i = points - vecmax(found*(after ge mark)*(points - next))
    let mark = time[i-1] + (time[i] - time[i-1])*(wave[i-1] - level)/(wave[i-1] - wave[i])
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
  let edges = (change ne 0)*(next + 1)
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
        let later_rise = edge
      end
      if edge > enable_off and edge < enable_on
        let stopped_edges = stopped_edges + 1
      end
      if edge > enable_on and edge < enable_on + 8*period
        let restart_edges = restart_edges + 1
      end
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

let cml_swing_mvppd = swing*1000
let duty_pct = 100*(high_sum/high_count)/(cycle_sum/cycle_count)
let ck_rise_ps = rise_time*1e12
let ck_fall_ps = fall_time*1e12
let power_mw = -supply_current*vsup*1000
let gate_errors = errors
echo "cml_swing_mvppd = $&cml_swing_mvppd"
echo "duty_pct = $&duty_pct"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "power_mw = $&power_mw"
echo "gate_errors = $&gate_errors"
.endc

.end
