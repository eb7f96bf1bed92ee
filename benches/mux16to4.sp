mux16to4 with logic flops, ck/4 drivers and full-rate stage loads
.include spice/mux16to4.spice

.param tck4=1.60751n
.param tstart=0.5n
.param edge=80p

vbench vdd 0 {vdd}
vblock supply 0 {vdd}

* ck/4 pair from kit inverters
* three in parallel on each phase, because one inv_4 gives 130 ps rising edges into this load
vck4 ck4_source 0 pulse({vdd} 0 {tstart} 40p 40p {tck4/2-40p} {tck4})
vck4b ck4b_source 0 pulse(0 {vdd} {tstart} 40p 40p {tck4/2-40p} {tck4})
xck4_1 ck4_source 0 0 vdd vdd ck4 sky130_fd_sc_hd__inv_4
xck4b_1 ck4b_source 0 0 vdd vdd ck4b sky130_fd_sc_hd__inv_4
xck4_2 ck4_source 0 0 vdd vdd ck4 sky130_fd_sc_hd__inv_4
xck4b_2 ck4b_source 0 0 vdd vdd ck4b sky130_fd_sc_hd__inv_4
xck4_3 ck4_source 0 0 vdd vdd ck4 sky130_fd_sc_hd__inv_4
xck4b_3 ck4b_source 0 0 vdd vdd ck4b sky130_fd_sc_hd__inv_4
cw_ck4 ck4 0 30f
cw_ck4b ck4b 0 30f

* logic flops on clk_par, fed with prbs7 (x^7 + x^6 + 1 from all ones), data15 first
* each word reaches the flop inputs half a clk_par period before the edge that launches it
cw_clk_par clk_par 0 60f
vdata15 data_source15 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0 {tstart+6*tck4} 0 {tstart+6*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata15 data_source15 data_input15 1k
xlogic15 clk_par data_input15 0 0 vdd vdd data15 sky130_fd_sc_hd__dfxtp_1
cw_data15 data15 0 10f
vdata14 data_source14 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0 {tstart+6*tck4} 0 {tstart+6*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata14 data_source14 data_input14 1k
xlogic14 clk_par data_input14 0 0 vdd vdd data14 sky130_fd_sc_hd__dfxtp_1
cw_data14 data14 0 10f
vdata13 data_source13 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0 {tstart+6*tck4} 0 {tstart+6*tck4+edge} {vdd} {tstart+10*tck4} {vdd} {tstart+10*tck4+edge} 0)
rdata13 data_source13 data_input13 1k
xlogic13 clk_par data_input13 0 0 vdd vdd data13 sky130_fd_sc_hd__dfxtp_1
cw_data13 data13 0 10f
vdata12 data_source12 0 pwl(0 {vdd} {tstart+6*tck4} {vdd} {tstart+6*tck4+edge} 0 {tstart+10*tck4} 0 {tstart+10*tck4+edge} {vdd})
rdata12 data_source12 data_input12 1k
xlogic12 clk_par data_input12 0 0 vdd vdd data12 sky130_fd_sc_hd__dfxtp_1
cw_data12 data12 0 10f
vdata11 data_source11 0 pwl(0 {vdd} {tstart+6*tck4} {vdd} {tstart+6*tck4+edge} 0 {tstart+14*tck4} 0 {tstart+14*tck4+edge} {vdd})
rdata11 data_source11 data_input11 1k
xlogic11 clk_par data_input11 0 0 vdd vdd data11 sky130_fd_sc_hd__dfxtp_1
cw_data11 data11 0 10f
vdata10 data_source10 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0 {tstart+6*tck4} 0 {tstart+6*tck4+edge} {vdd})
rdata10 data_source10 data_input10 1k
xlogic10 clk_par data_input10 0 0 vdd vdd data10 sky130_fd_sc_hd__dfxtp_1
cw_data10 data10 0 10f
vdata9 data_source9 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0)
rdata9 data_source9 data_input9 1k
xlogic9 clk_par data_input9 0 0 vdd vdd data9 sky130_fd_sc_hd__dfxtp_1
cw_data9 data9 0 10f
vdata8 data_source8 0 pwl(0 0 {tstart} 0)
rdata8 data_source8 data_input8 1k
xlogic8 clk_par data_input8 0 0 vdd vdd data8 sky130_fd_sc_hd__dfxtp_1
cw_data8 data8 0 10f
vdata7 data_source7 0 pwl(0 0 {tstart+10*tck4} 0 {tstart+10*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata7 data_source7 data_input7 1k
xlogic7 clk_par data_input7 0 0 vdd vdd data7 sky130_fd_sc_hd__dfxtp_1
cw_data7 data7 0 10f
vdata6 data_source6 0 pwl(0 0 {tstart+2*tck4} 0 {tstart+2*tck4+edge} {vdd})
rdata6 data_source6 data_input6 1k
xlogic6 clk_par data_input6 0 0 vdd vdd data6 sky130_fd_sc_hd__dfxtp_1
cw_data6 data6 0 10f
vdata5 data_source5 0 pwl(0 0 {tstart+10*tck4} 0 {tstart+10*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata5 data_source5 data_input5 1k
xlogic5 clk_par data_input5 0 0 vdd vdd data5 sky130_fd_sc_hd__dfxtp_1
cw_data5 data5 0 10f
vdata4 data_source4 0 pwl(0 0 {tstart+2*tck4} 0 {tstart+2*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata4 data_source4 data_input4 1k
xlogic4 clk_par data_input4 0 0 vdd vdd data4 sky130_fd_sc_hd__dfxtp_1
cw_data4 data4 0 10f
vdata3 data_source3 0 pwl(0 0 {tstart+6*tck4} 0 {tstart+6*tck4+edge} {vdd})
rdata3 data_source3 data_input3 1k
xlogic3 clk_par data_input3 0 0 vdd vdd data3 sky130_fd_sc_hd__dfxtp_1
cw_data3 data3 0 10f
vdata2 data_source2 0 pwl(0 {vdd} {tstart+2*tck4} {vdd} {tstart+2*tck4+edge} 0)
rdata2 data_source2 data_input2 1k
xlogic2 clk_par data_input2 0 0 vdd vdd data2 sky130_fd_sc_hd__dfxtp_1
cw_data2 data2 0 10f
vdata1 data_source1 0 pwl(0 0 {tstart+10*tck4} 0 {tstart+10*tck4+edge} {vdd} {tstart+14*tck4} {vdd} {tstart+14*tck4+edge} 0)
rdata1 data_source1 data_input1 1k
xlogic1 clk_par data_input1 0 0 vdd vdd data1 sky130_fd_sc_hd__dfxtp_1
cw_data1 data1 0 10f
vdata0 data_source0 0 pwl(0 0 {tstart+2*tck4} 0 {tstart+2*tck4+edge} {vdd} {tstart+10*tck4} {vdd} {tstart+10*tck4+edge} 0 {tstart+14*tck4} 0 {tstart+14*tck4+edge} {vdd})
rdata0 data_source0 data_input0 1k
xlogic0 clk_par data_input0 0 0 vdd vdd data0 sky130_fd_sc_hd__dfxtp_1
cw_data0 data0 0 10f

xdut data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 ck4 ck4b d3 d2 d1 d0 clk_par supply 0 mux16to4

* full-rate stage data flops, d3 and d2 on the falling edge of ck4
xsample3 d3 ck4b ck4 sampled3 sampled3_b vdd 0 dff
xsample2 d2 ck4b ck4 sampled2 sampled2_b vdd 0 dff
xsample1 d1 ck4 ck4b sampled1 sampled1_b vdd 0 dff
xsample0 d0 ck4 ck4b sampled0 sampled0_b vdd 0 dff
cw_d0 d0 0 10f
cw_d1 d1 0 10f
cw_d2 d2 0 10f
cw_d3 d3 0 10f

* divider starts in state 00, so clk_par rises on the first ck4 edge and falls on the third
.ic v(xdut.xdivider1.slaveb)=0 v(xdut.xdivider2.slaveb)=0

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
set num_threads=1
tran 25p 36.83n

let tck4 = 1.6075103e-09
let tstart = 0.5e-9
let half = mean(v(supply))/2

* shared time steps
let last = length(time) - 1
let before = last - 1
let moment = time[1,$&last]
let previous = time[0,$&before]
let span = moment - previous

* supply current over two clk_par periods
let from = tstart + 2*tck4
let to = from + 8*tck4
let inside = (moment gt from)*(moment le to)
let drawn = i(vblock)
let middle = (drawn[1,$&last] + drawn[0,$&before])/2
let power_mw = -mean(middle*span*inside)/mean(span*inside)*mean(v(supply))*1e3

* expected serial bits, d3 d2 d1 d0 per ck4 period
compose expected0 values 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1
compose expected1 values 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0
compose expected2 values 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
compose expected3 values 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1

* bits held by the sampling flops
let wave = v(sampled0)
let held0 = wave[1,$&last]
let wave = v(sampled1)
let held1 = wave[1,$&last]
let wave = v(sampled2)
let held2 = wave[1,$&last]
let wave = v(sampled3)
let held3 = wave[1,$&last]
let errors = 0
let k = 0
while k < 20
  let window = tstart + (k + 2)*tck4
  let late = window + tck4
  let later = late + tck4/2
  let near = (moment gt late - 50p)*(moment lt late + 50p)
  let level3 = mean(held3*near)/mean(near)
  let level2 = mean(held2*near)/mean(near)
  let near = (moment gt later - 50p)*(moment lt later + 50p)
  let level1 = mean(held1*near)/mean(near)
  let level0 = mean(held0*near)/mean(near)
  if (level3 gt half) ne expected3[k]
    let errors = errors + 1
  end
  if (level2 gt half) ne expected2[k]
    let errors = errors + 1
  end
  if (level1 gt half) ne expected1[k]
    let errors = errors + 1
  end
  if (level0 gt half) ne expected0[k]
    let errors = errors + 1
  end
  let k = k + 1
end

* data margins around the sampling edges
* crossings of half supply, interpolated between time points
let now = v(ck4)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let ck4_rise = flip*(upper gt lower)
let ck4_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let ck4_flip = flip
let now = v(ck4b)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let ck4b_rise = flip*(upper gt lower)
let ck4b_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let ck4b_flip = flip
let now = v(d3)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let d3_rise = flip*(upper gt lower)
let d3_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let d3_flip = flip
let now = v(d2)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let d2_rise = flip*(upper gt lower)
let d2_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let d2_flip = flip
let now = v(d1)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let d1_rise = flip*(upper gt lower)
let d1_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let d1_flip = flip
let now = v(d0)
let upper = now[1,$&last]
let lower = now[0,$&before]
let flip = abs((upper gt half) - (lower gt half))
let d0_rise = flip*(upper gt lower)
let d0_cross = previous + (moment - previous)*(half - lower)/(upper - lower + 1e3*(1 - flip))
let d0_flip = flip

let setup3 = 1
let setup2 = 1
let setup1 = 1
let setup0 = 1
let hold3 = 1
let hold2 = 1
let hold1 = 1
let hold0 = 1
let delay_min = 1
let delay_max = 0
let k = 0
while k < 20
  let nominal = tstart + (k + 3)*tck4
  let near = (moment gt nominal - tck4/4) and (moment lt nominal + tck4/4)
  let rise_edge = vecmax(ck4_cross*ck4_rise*near)
  let nominal = nominal - tck4/2
  let near = (moment gt nominal - tck4/4) and (moment lt nominal + tck4/4)
  let fall_edge = vecmax(ck4b_cross*ck4b_rise*near)
  let ahead = d0_flip*(d0_cross gt rise_edge - tck4)*(d0_cross le rise_edge)
  if vecmax(ahead) gt 0.5
    let margin = rise_edge - vecmax(d0_cross*ahead)
    if margin lt setup0
      let setup0 = margin
    end
  end
  let behind = d0_flip*(d0_cross gt rise_edge)*(d0_cross lt rise_edge + tck4)
  if vecmax(behind) gt 0.5
    let margin = vecmin(d0_cross*behind + (1 - behind)) - rise_edge
    if margin lt hold0
      let hold0 = margin
    end
  end
  let ahead = d1_flip*(d1_cross gt rise_edge - tck4)*(d1_cross le rise_edge)
  if vecmax(ahead) gt 0.5
    let margin = rise_edge - vecmax(d1_cross*ahead)
    if margin lt setup1
      let setup1 = margin
    end
  end
  let behind = d1_flip*(d1_cross gt rise_edge)*(d1_cross lt rise_edge + tck4)
  if vecmax(behind) gt 0.5
    let margin = vecmin(d1_cross*behind + (1 - behind)) - rise_edge
    if margin lt hold1
      let hold1 = margin
    end
  end
  let ahead = d2_flip*(d2_cross gt fall_edge - tck4)*(d2_cross le fall_edge)
  if vecmax(ahead) gt 0.5
    let margin = fall_edge - vecmax(d2_cross*ahead)
    if margin lt setup2
      let setup2 = margin
    end
  end
  let behind = d2_flip*(d2_cross gt fall_edge)*(d2_cross lt fall_edge + tck4)
  if vecmax(behind) gt 0.5
    let margin = vecmin(d2_cross*behind + (1 - behind)) - fall_edge
    if margin lt hold2
      let hold2 = margin
    end
  end
  let ahead = d3_flip*(d3_cross gt fall_edge - tck4)*(d3_cross le fall_edge)
  if vecmax(ahead) gt 0.5
    let margin = fall_edge - vecmax(d3_cross*ahead)
    if margin lt setup3
      let setup3 = margin
    end
  end
  let behind = d3_flip*(d3_cross gt fall_edge)*(d3_cross lt fall_edge + tck4)
  if vecmax(behind) gt 0.5
    let margin = vecmin(d3_cross*behind + (1 - behind)) - fall_edge
    if margin lt hold3
      let hold3 = margin
    end
  end
  let k = k + 1
end

* transitions after the ck4 rising edge that launches them
let k = 0
while k < 20
  let nominal = tstart + (k + 2)*tck4
  let near = (moment gt nominal - tck4/4) and (moment lt nominal + tck4/4)
  let launch = vecmax(ck4_cross*ck4_rise*near)
  let inside0 = d0_flip*(d0_cross gt launch)*(d0_cross lt launch + tck4/2)
  let inside1 = d1_flip*(d1_cross gt launch)*(d1_cross lt launch + tck4/2)
  let inside2 = d2_flip*(d2_cross gt launch)*(d2_cross lt launch + tck4/2)
  let inside3 = d3_flip*(d3_cross gt launch)*(d3_cross lt launch + tck4/2)
  if vecmax(inside0) gt 0.5
    let first = vecmin(d0_cross*inside0 + (1 - inside0)) - launch
    let final = vecmax(d0_cross*inside0) - launch
    if first lt delay_min
      let delay_min = first
    end
    if final gt delay_max
      let delay_max = final
    end
  end
  if vecmax(inside1) gt 0.5
    let first = vecmin(d1_cross*inside1 + (1 - inside1)) - launch
    let final = vecmax(d1_cross*inside1) - launch
    if first lt delay_min
      let delay_min = first
    end
    if final gt delay_max
      let delay_max = final
    end
  end
  if vecmax(inside2) gt 0.5
    let first = vecmin(d2_cross*inside2 + (1 - inside2)) - launch
    let final = vecmax(d2_cross*inside2) - launch
    if first lt delay_min
      let delay_min = first
    end
    if final gt delay_max
      let delay_max = final
    end
  end
  if vecmax(inside3) gt 0.5
    let first = vecmin(d3_cross*inside3 + (1 - inside3)) - launch
    let final = vecmax(d3_cross*inside3) - launch
    if first lt delay_min
      let delay_min = first
    end
    if final gt delay_max
      let delay_max = final
    end
  end
  let k = k + 1
end

let setup_d3_ps = setup3*1e12
let setup_d2_ps = setup2*1e12
let setup_d1_ps = setup1*1e12
let setup_d0_ps = setup0*1e12
let hold_d3_ps = hold3*1e12
let hold_d2_ps = hold2*1e12
let hold_d1_ps = hold1*1e12
let hold_d0_ps = hold0*1e12
let delay_min_ps = delay_min*1e12
let delay_max_ps = delay_max*1e12
let bits_compared = 80
print errors bits_compared power_mw delay_min_ps delay_max_ps
print setup_d3_ps hold_d3_ps setup_d2_ps hold_d2_ps setup_d1_ps hold_d1_ps setup_d0_ps hold_d0_ps
.endc

.end
