impedance_cal: supply currents, decision polarity, and the successive approximation against a sweep of the codes

.include spice/impedance_cal.spice

* supplies
vbench vdd 0 {vdd}
vcal cal_vdd 0 {vdd}

* external precision resistor, off chip
rext rext 0 250

* the logic's slot of 16 word clocks: codes change 5 ns before a slot starts, the replicas are on for
* its first 8 word clocks, and the comparator clock rises 4 word clocks in, from a kit inverter
.param word=12.86n slot={16*word}
vclock clock_source 0 dc {vdd} pulse({vdd} 0 {20n + 4*word} 100p 100p {4*word} {slot})
xclock clock_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_4

* slot 0 leaves the replicas off: its decision sets the output latch, which the operating point leaves
* at its metastable point, and the idle current is averaged after it, with the clock low, because the
* trapezoidal rule rings in the current of a supply that charges capacitance
* slots 1 and 2 are the pull-up step at pu codes 20 and 50, slots 3 and 4 the pull-down step at pu code 33
* with pd codes 20 and 50
vrep_en rep_en_source 0 dc 0 pwl(0.00n 0 225.76n 0 225.86n {vdd} 328.64n {vdd} 328.74n 0 431.52n 0 431.62n {vdd} 534.40n {vdd} 534.50n 0 637.28n 0 637.38n {vdd} 740.16n {vdd} 740.26n 0 843.04n 0 843.14n {vdd} 945.92n {vdd} 946.02n 0)
rrep_en rep_en_source rep_en 1k
vsel sel_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
rsel sel_source sel 1k
vpu5 pu5_source 0 pwl(0.00n 0 426.52n 0 426.62n {vdd})
vpu4 pu4_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0)
vpu3 pu3_source 0 pwl(0.00n 0 1n 0)
vpu2 pu2_source 0 pwl(0.00n {vdd} 426.52n {vdd} 426.62n 0)
vpu1 pu1_source 0 pwl(0.00n 0 426.52n 0 426.62n {vdd} 632.28n {vdd} 632.38n 0)
vpu0 pu0_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
vpd5 pd5_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0 838.04n 0 838.14n {vdd})
vpd4 pd4_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
vpd3 pd3_source 0 pwl(0.00n 0 1n 0)
vpd2 pd2_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd} 838.04n {vdd} 838.14n 0)
vpd1 pd1_source 0 pwl(0.00n 0 838.04n 0 838.14n {vdd})
vpd0 pd0_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0)
rpu5 pu5_source pu5 1k
rpu4 pu4_source pu4 1k
rpu3 pu3_source pu3 1k
rpu2 pu2_source pu2 1k
rpu1 pu1_source pu1 1k
rpu0 pu0_source pu0 1k
rpd5 pd5_source pd5 1k
rpd4 pd4_source pd4 1k
rpd3 pd3_source pd3 1k
rpd2 pd2_source pd2 1k
rpd1 pd1_source pd1 1k
rpd0 pd0_source pd0 1k

xcal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out cal_vdd 0 impedance_cal

* the logic's synchroniser flop as the load, its clock held
xsync 0 cmp_out 0 0 vdd vdd cmp_sync sky130_fd_sc_hd__dfxtp_1

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
* loop state, made before the first analysis so that destroy all keeps it
let vdd_level = 0
let word = 12.86e-9
let step = 0
let code = 0
let trial = 0
let bit_weight = 0
let final_compare = 0
let go_higher = 0
let at_limit = 0
let found_up = 0
let found_down = 0
let failed_up = 0
let failed_down = 0
let comparisons = 0
let undecided = 0
let pu_code = 0
let pd_code = 0
let sel_level = 0
let level = 0
let weight = 0
let margin = 0
let previous_higher = 0
let crossing = 0
let crossings = 0
let first_higher = 0
let crossing_up = 0
let crossing_down = 0
let crossings_up = 0
let crossings_down = 0
let first_higher_up = 0
let first_higher_down = 0
let last_higher_up = 0
let last_higher_down = 0
let margin_low = 0
let margin_high = 0
let margin_low_up = 0
let margin_high_up = 0
let margin_low_down = 0
let margin_high_down = 0
let error = 0
let start = 5e-9
let read_time = 0
let rise_end = 0
let clock_edge = 0
let clock_width = 0

* currents and decision polarity
tran 0.1n 953n 0 0.5n
meas tran idle_current avg i(vcal) from=140.00n to=220.00n
meas tran active_current avg i(vcal) from=255.76n to=275.76n
meas tran reference find v(xcal.ref) at=275.76n
meas tran decision_up_weak find v(cmp_out) at=302.16n
meas tran decision_up_strong find v(cmp_out) at=507.92n
meas tran decision_down_weak find v(cmp_out) at=713.68n
meas tran decision_down_strong find v(cmp_out) at=919.44n
meas tran supply find v(vdd) at=275.76n
let idle_current_ua = -1e6*idle_current
let active_current_ma = -1e3*active_current
let reference_ratio = reference/supply
let up_weak = decision_up_weak/supply
let up_strong = decision_up_strong/supply
let down_weak = decision_down_weak/supply
let down_strong = decision_down_strong/supply
echo idle_current_ua = $&idle_current_ua
echo active_current_ma = $&active_current_ma
echo reference_ratio = $&reference_ratio
echo cmp_out_up_weak = $&up_weak
echo cmp_out_up_strong = $&up_strong
echo cmp_out_down_weak = $&down_weak
echo cmp_out_down_strong = $&down_strong
let vdd_level = supply
destroy all

* one slot for each comparison
* each run stops where the logic's first synchroniser flop samples cmp_out, one word clock after the
* comparator clock rises, so its last point is the decision that the logic sees
let rise_end = start + 100e-12
let clock_edge = start + 4*word
let clock_width = 4*word
let read_time = start + 5*word
alter vrep_en pwl = [ 0 0 $&start 0 $&rise_end $&vdd_level ]
alter vclock pulse = [ $&vdd_level 0 $&clock_edge 100e-12 100e-12 $&clock_width 1e-6 ]

* successive approximation, as the logic runs it
let step = 0
while step lt 2
  let code = 0
  let bit_weight = 32
  let final_compare = 0
  while final_compare lt 2
    if final_compare eq 1
      let trial = code
    else
      let trial = code + bit_weight
    end

    * codes and select for the slot
    if step eq 0
      let pu_code = trial
      let pd_code = 32
      let sel_level = 0
    else
      let pu_code = found_up
      let pd_code = trial
      let sel_level = vdd_level
    end
    alter vsel dc = $&sel_level
    alter vsel pwl = [ 0 $&sel_level 1 $&sel_level ]
    let weight = 1
    foreach source vpu0 vpu1 vpu2 vpu3 vpu4 vpu5
      let level = vdd_level*(floor(pu_code/weight) - 2*floor(pu_code/(2*weight)))
      alter $source dc = $&level
      alter $source pwl = [ 0 $&level 1 $&level ]
      let weight = 2*weight
    end
    let weight = 1
    foreach source vpd0 vpd1 vpd2 vpd3 vpd4 vpd5
      let level = vdd_level*(floor(pd_code/weight) - 2*floor(pd_code/(2*weight)))
      alter $source dc = $&level
      alter $source pwl = [ 0 $&level 1 $&level ]
      let weight = 2*weight
    end

    tran 0.1n $&read_time 0 0.5n
    let level = v(cmp_out)[length(v(cmp_out)) - 1]/vdd_level
    destroy all
    let comparisons = comparisons + 1
    if (level gt 0.1) & (level lt 0.9)
      echo comparison $&comparisons at pu code $&pu_code and pd code $&pd_code left cmp_out at $&level of the supply
      let undecided = undecided + 1
    end

    * a 1 asks for a lower pull-up code and a higher pull-down code
    if step eq 0
      let go_higher = level lt 0.5
    else
      let go_higher = level gt 0.5
    end
    if final_compare eq 0
      if go_higher
        let code = trial
      end
      if bit_weight eq 1
        let final_compare = 1
      else
        let bit_weight = bit_weight/2
      end
    else
      let at_limit = ((code eq 63) & go_higher) | ((code eq 0) & (go_higher eq 0))
      let final_compare = 2
    end
  end
  if step eq 0
    let found_up = code
    let failed_up = at_limit
  else
    let found_down = code
    let failed_down = at_limit
  end
  let step = step + 1
end

* sweep of each step's replica node against the threshold
* the crossing code is the last one at which an ideal comparator still asks for a higher code, which is
* where the search lands without offset
* plain Newton fails on the replicas at -40 C and spends its whole iteration limit before gmin
* stepping, so the sweep starts with gmin stepping at every corner
option noopiter
alter vrep_en dc = $&vdd_level
let step = 0
while step lt 2
  let code = 0
  let crossing = 0
  let crossings = 0
  while code lt 64
    if step eq 0
      let pu_code = code
      let pd_code = 32
    else
      let pu_code = found_up
      let pd_code = code
    end
    let weight = 1
    foreach source vpu0 vpu1 vpu2 vpu3 vpu4 vpu5
      let level = vdd_level*(floor(pu_code/weight) - 2*floor(pu_code/(2*weight)))
      alter $source dc = $&level
      let weight = 2*weight
    end
    let weight = 1
    foreach source vpd0 vpd1 vpd2 vpd3 vpd4 vpd5
      let level = vdd_level*(floor(pd_code/weight) - 2*floor(pd_code/(2*weight)))
      alter $source dc = $&level
      let weight = 2*weight
    end

    op
    if step eq 0
      let margin = v(rext) - v(xcal.ref)
      let go_higher = margin lt 0
    else
      let margin = v(xcal.stack) - v(xcal.ref)
      let go_higher = margin gt 0
    end
    destroy all

    if code eq 0
      let first_higher = go_higher
    else
      if go_higher ne previous_higher
        let crossings = crossings + 1
        if previous_higher
          let crossing = code - 1
          let margin_high = margin
        end
      end
    end
    if go_higher
      let margin_low = margin
    end
    let previous_higher = go_higher
    let code = code + 1
  end
  if step eq 0
    let crossing_up = crossing
    let crossings_up = crossings
    let first_higher_up = first_higher
    let last_higher_up = previous_higher
    let margin_low_up = 1000*margin_low
    let margin_high_up = 1000*margin_high
  else
    let crossing_down = crossing
    let crossings_down = crossings
    let first_higher_down = first_higher
    let last_higher_down = previous_higher
    let margin_low_down = 1000*margin_low
    let margin_high_down = 1000*margin_high
  end
  let step = step + 1
end

echo pu_code_search = $&found_up
echo pu_code_sweep = $&crossing_up
echo pu_search_failed = $&failed_up
echo pd_code_search = $&found_down
echo pd_code_sweep = $&crossing_down
echo pd_search_failed = $&failed_down
echo pull-up sweep at code $&crossing_up and the code above: $&margin_low_up and $&margin_high_up mV
echo pull-down sweep at code $&crossing_down and the code above: $&margin_low_down and $&margin_high_down mV

* no error is printed when a sweep does not cross exactly once inside the range or a comparison left
* cmp_out undecided, so the row fails
let error = abs(found_up - crossing_up)
if abs(found_down - crossing_down) gt error
  let error = abs(found_down - crossing_down)
end
if (crossings_up ne 1) | (first_higher_up eq 0) | (last_higher_up ne 0)
  echo the pull-up sweep does not cross the threshold once from below, crossings $&crossings_up
  let error = -1
end
if (crossings_down ne 1) | (first_higher_down eq 0) | (last_higher_down ne 0)
  echo the pull-down sweep does not cross the threshold once from above, crossings $&crossings_down
  let error = -1
end
if undecided gt 0
  echo $&undecided comparisons left cmp_out undecided
  let error = -1
end
if error ge 0
  echo closed_loop_code_error = $&error
end
.endc
.end
