fullrate stage alone, PRBS7 at 2.488 Gb/s and at an overspeed rate

.include spice/fullrate_stage.spice

.param ui=401.93p tedge=40p tdata={0.45*ui}
.param overspeed=1.10
.csparam overspeed={overspeed}
.csparam mismatch={MC_MM_SWITCH}

* supplies
vbench vdd 0 {vdd}
vstage stage_vdd 0 {vdd}

* clock, edge k of ck rises at k*ui
* clipped sines, because each corner of a pulse is a breakpoint where ngspice restarts at a tenth of the step
* the sharpness keeps 32 ps from 10 to 90% at every rate (1.0986 is atanh 0.8)
* each phase holds its level up to its first peak
.param sharpness={1.0986/sin(3.14159265*0.8*tedge/ui)}
bclock clock_in 0 v = time < {0.75*ui} ? {vdd} :
+ {vdd/2}*(1 - tanh({sharpness}*sin({2*3.14159265/ui}*time))/{tanh(sharpness)})
bclockb clockb_in 0 v = time < {0.75*ui} ? 0 :
+ {vdd/2}*(1 + tanh({sharpness}*sin({2*3.14159265/ui}*time))/{tanh(sharpness)})
* two kit inverters a phase, about the strength of clock_gate's output stage
xck_drive1 clock_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_16
xck_drive2 clock_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_16
xckb_drive1 clockb_in 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_16
xckb_drive2 clockb_in 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_16
* route from clock_gate to the stage's clock pins
cwire_ck ck 0 12f
cwire_ckb ckb 0 12f

* data words change 1 ui plus tdata after the ck edge that raises ck4, about 0.9 ui after ck4 itself at tt
* tanh steps of 32 ps from 10 to 90%, which is 2.1972 time constants
* an edge time inside braces would lose its parentheses in a behavioural source, so ui and tdata stay bare
.param step_time={0.8*tedge/2.1972}
bsource_d3 source_d3 0 v = {vdd/2}*(
+ tanh((time - 9*ui - tdata)/step_time) - tanh((time - 21*ui - tdata)/step_time)
+ + tanh((time - 25*ui - tdata)/step_time) - tanh((time - 33*ui - tdata)/step_time)
+ + tanh((time - 37*ui - tdata)/step_time) - tanh((time - 45*ui - tdata)/step_time)
+ + tanh((time - 53*ui - tdata)/step_time) - tanh((time - 57*ui - tdata)/step_time)
+ )
bsource_d2 source_d2 0 v = {vdd/2}*(
+ tanh((time - 9*ui - tdata)/step_time) - tanh((time - 13*ui - tdata)/step_time)
+ + tanh((time - 17*ui - tdata)/step_time) - tanh((time - 25*ui - tdata)/step_time)
+ + tanh((time - 29*ui - tdata)/step_time) - tanh((time - 33*ui - tdata)/step_time)
+ + tanh((time - 45*ui - tdata)/step_time) - tanh((time - 49*ui - tdata)/step_time)
+ )
bsource_d1 source_d1 0 v = {vdd/2}*(
+ tanh((time - 9*ui - tdata)/step_time) - tanh((time - 33*ui - tdata)/step_time)
+ + tanh((time - 37*ui - tdata)/step_time) - tanh((time - 57*ui - tdata)/step_time)
+ )
bsource_d0 source_d0 0 v = {vdd/2}*(
+ tanh((time - 5*ui - tdata)/step_time) - tanh((time - 17*ui - tdata)/step_time)
+ + tanh((time - 21*ui - tdata)/step_time) - tanh((time - 25*ui - tdata)/step_time)
+ + tanh((time - 33*ui - tdata)/step_time) - tanh((time - 41*ui - tdata)/step_time)
+ + tanh((time - 53*ui - tdata)/step_time) - tanh((time - 57*ui - tdata)/step_time)
+ )
xd3_drive source_d3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_4
xd2_drive source_d2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_4
xd1_drive source_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_4
xd0_drive source_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_4
cwire_d3 d3 0 5f
cwire_d2 d2 0 5f
cwire_d1 d1 0 5f
cwire_d0 d0 0 5f

xdut ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb stage_vdd 0 fullrate_stage

* driver inputs and the clock pins of mux16to4
* kit inverters of about the gate width of the driver's first stage, so that every load is a drawn cell
xload_main main 0 0 vdd vdd load_main sky130_fd_sc_hd__inv_2
xload_mainb mainb 0 0 vdd vdd load_mainb sky130_fd_sc_hd__inv_2
xload_post post 0 0 vdd vdd load_post sky130_fd_sc_hd__inv_2
xload_postb postb 0 0 vdd vdd load_postb sky130_fd_sc_hd__inv_2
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

* divider start state, ck4 high, and the shadow flops agreeing with it
.ic v(xdut.xcount_a.slave)=0 v(xdut.xcount_b.slave)={vdd}
+ v(xdut.xshadow_a.slave)=0 v(xdut.xshadow_an.slave)={vdd} v(xdut.xshadow_b.slave)={vdd} v(xdut.xshadow_bn.slave)=0

* lone second-rank flops behind a nor, with setup falling from half a ui at successive edges
* square waves toggling every 121/60 ui, held before the first crossing and after the last
.param setup_period={121/30*ui} setup_sharpness={1.0986/sin(3.14159265*0.8*tedge/setup_period)}
bsetup_a setup_a_in 0 v = time < {2.5*ui-setup_period/4} ? 0 : time > {2.5*ui+14.25*setup_period} ? {vdd} :
+ {vdd/2}*(1 + tanh({setup_sharpness}*sin({2*3.14159265/setup_period}*(time - {2.5*ui})))/{tanh(setup_sharpness)})
bsetup_b setup_b_in 0 v = time < {(3.5+1/120)*ui-setup_period/4} ? 0 : time > {(3.5+1/120)*ui+14.25*setup_period} ? {vdd} :
+ {vdd/2}*(1 + tanh({setup_sharpness}*sin({2*3.14159265/setup_period}*(time - {(3.5+1/120)*ui})))/{tanh(setup_sharpness)})
xsetup_a_drive setup_a_in 0 0 vdd vdd setup_a_nor sky130_fd_sc_hd__inv_4
xsetup_b_drive setup_b_in 0 0 vdd vdd setup_b_nor sky130_fd_sc_hd__inv_4
xsetup_a_gate setup_a_nor 0 setup_a_d vdd 0 nor2
xsetup_b_gate setup_b_nor 0 setup_b_d vdd 0 nor2
xsetup_a_flop setup_a_d ck ckb setup_a_q vdd 0 flop
xsetup_b_flop setup_b_d ck ckb setup_b_q vdd 0 flop
cwire_setup_a_d setup_a_d 0 1f
cwire_setup_b_d setup_b_d 0 1f
cload_setup_a_q setup_a_q 0 5f
cload_setup_b_q setup_b_q 0 5f

.options klu

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
save v(vdd) v(ck) v(main) v(post) v(xdut.timing_1a) v(xdut.timing_1b) v(xdut.decode_1)
+ v(setup_a_d) v(setup_b_d) v(setup_a_q) v(setup_b_q) i(vstage)

* plain variables carry values across the plots of successive runs
set first_bit = 8
set last_bit = 56
let ui_over = 401.93e-12 / overspeed
set ui_over = "$&ui_over"
set line_rate = 1
* a mismatch sample is read for its errors at the line rate alone, so it skips the overspeed run
set sample = "$&mismatch"
set rates = ( 401.93e-12 $ui_over )
if $sample eq 1
  set rates = ( 401.93e-12 )
end
foreach ui_now $rates
  destroy all
  alterparam ui = $ui_now
  reset
  let tstop = ($last_bit + 6) * $ui_now
  * the timing figures need a step of 12 ps at most, and the bit errors alone hold at 20 ps
  if $line_rate eq 1
    tran 1p $&tstop 0 12p
  else
    tran 1p $&tstop 0 20p
  end
  linearize
  let half = 0.5 * v(vdd)[0]
  compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1

  * main carries bit n between edges n+5 and n+6, post one ui later, both read late in the bit because the retime clock lags ck
  let errors = 0
  let n = $first_bit
  while n lt $last_bit
    let index = floor((n + 5.9) * $ui_now / 1e-12)
    let bit_main = v(main)[index] gt half
    let index = floor((n + 6.9) * $ui_now / 1e-12)
    let bit_post = v(post)[index] gt half
    if bit_main ne expected[n]
      let errors = errors + 1
    end
    if bit_post ne expected[n]
      let errors = errors + 1
    end
    let n = n + 1
  end

  if $line_rate eq 1
    set errors_line = "$&errors"

    * crossing times from the count of samples on one side of half supply
    let i0 = floor(20.6 * $ui_now / 1e-12)
    let i1 = floor(21.4 * $ui_now / 1e-12)
    let t_edge = (i0 + mean(v(ck)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let i0 = floor(21 * $ui_now / 1e-12)
    let i1 = floor(21.9 * $ui_now / 1e-12)
    let t_q = (i0 + mean(v(xdut.timing_1a)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let tcq_rise = t_q - t_edge
    let i0 = floor(22.6 * $ui_now / 1e-12)
    let i1 = floor(23.4 * $ui_now / 1e-12)
    let t_edge = (i0 + mean(v(ck)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let i0 = floor(23 * $ui_now / 1e-12)
    let i1 = floor(23.9 * $ui_now / 1e-12)
    let t_q = (i0 + mean(v(xdut.timing_1a)[i0,i1] gt half) * (i1 - i0 + 1)) * 1e-12
    let tcq_fall = t_q - t_edge
    let t_nor = (i0 + mean(v(xdut.decode_1)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let nor_rise = t_nor - t_q
    let i0 = floor(23.6 * $ui_now / 1e-12)
    let i1 = floor(24.4 * $ui_now / 1e-12)
    let t_edge = (i0 + mean(v(ck)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let i0 = floor(24 * $ui_now / 1e-12)
    let i1 = floor(24.9 * $ui_now / 1e-12)
    let t_q = (i0 + mean(v(xdut.timing_1b)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
    let tcq_inverting = t_q - t_edge
    let t_nor = (i0 + mean(v(xdut.decode_1)[i0,i1] gt half) * (i1 - i0 + 1)) * 1e-12
    let nor_fall = t_nor - t_q
    let value = 1e12 * max(max(tcq_rise, tcq_fall), tcq_inverting)
    set tcq_first = "$&value"
    let value = 1e12 * max(nor_rise, nor_fall)
    set nor_delay = "$&value"

    * setup of the lone flops, edges 3 to 60, a rise and a fall every four edges
    * a pass is a clock-to-q within 10 percent of the one with the largest setup
    let setup_rise = 0
    let setup_fall = 0
    let limit_rise = 0
    let limit_fall = 0
    let passing_rise = 1
    let passing_fall = 1
    let e = 3
    while e lt 61
      let i0 = floor((e - 0.4) * $ui_now / 1e-12)
      let i1 = floor((e + 0.4) * $ui_now / 1e-12)
      let t_edge = (i0 + mean(v(ck)[i0,i1] lt half) * (i1 - i0 + 1)) * 1e-12
      let j0 = floor((e - 1) * $ui_now / 1e-12)
      let j1 = floor((e + 0.3) * $ui_now / 1e-12)
      let k0 = floor(e * $ui_now / 1e-12)
      let k1 = floor((e + 1.9) * $ui_now / 1e-12)
      if e - 2 * floor(e / 2) eq 1
        let d_window = v(setup_a_d)[j0,j1]
        let q_window = v(setup_a_q)[k0,k1]
      else
        let d_window = v(setup_b_d)[j0,j1]
        let q_window = v(setup_b_q)[k0,k1]
      end
      let phase = e - 3 - 4 * floor((e - 3) / 4)
      if phase lt 2
        let offset = t_edge - (j0 + mean(d_window lt half) * (j1 - j0 + 1)) * 1e-12
        let tcq = (k0 + mean(q_window lt half) * (k1 - k0 + 1)) * 1e-12 - t_edge
        if e lt 5
          let limit_rise = 1.1 * tcq
        end
        if tcq gt limit_rise
          let passing_rise = 0
        end
        if passing_rise eq 1
          let setup_rise = offset
        end
      else
        let offset = t_edge - (j0 + mean(d_window gt half) * (j1 - j0 + 1)) * 1e-12
        let tcq = (k0 + mean(q_window gt half) * (k1 - k0 + 1)) * 1e-12 - t_edge
        if e lt 7
          let limit_fall = 1.1 * tcq
        end
        if tcq gt limit_fall
          let passing_fall = 0
        end
        if passing_fall eq 1
          let setup_fall = offset
        end
      end
      let e = e + 1
    end
    let value = 1e12 * max(setup_rise, setup_fall)
    set setup = "$&value"
  else
    set errors_over = "$&errors"
  end
  set line_rate = 0
end

echo "errors = $errors_line"
if $sample eq 0
  echo "errors_overspeed = $errors_over"
end
echo "tcq_first_ps = $tcq_first"
echo "nor_ps = $nor_delay"
echo "setup_ps = $setup"
.endc

.end
