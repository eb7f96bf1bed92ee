comparator input offset of one mismatch sample, by bisection over the differential input

.include spice/impedance_cal.spice

.param ui=401.93p
.param comparison_period={32*ui*8}

* supplies
vbench vdd 0 {vdd}
vcal cal_vdd 0 {vdd}

* the rext pad from a source of 125 ohm, the replica and rext in parallel at balance, with the
* replicas off, so that the pad's level is the bench's
vin in_source 0 {vdd/2}
rin in_source rext 125

* comparator clock at clk_word/8 from a kit inverter, rising at 2 ns
vclock clock_source 0 pulse({vdd} 0 2n 100p 100p {comparison_period/2} {comparison_period})
xclock clock_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_4

* static controls through the logic's source impedance
vrep_en rep_en_source 0 0
rrep_en rep_en_source rep_en 1k
vsel sel_source 0 0
rsel sel_source sel 1k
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

xcal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out cal_vdd 0 impedance_cal

* the logic's synchroniser flop as the load, its clock held
xsync 0 cmp_out 0 0 vdd vdd cmp_sync sky130_fd_sc_hd__dfxtp_1

.control
* threshold of this sample's divider, against which the offset is taken
op
let reference = v(xcal.ref)
let supply = v(vdd)
set reference_text = "$&reference"
set supply_text = "$&supply"
destroy all

* the search needs a 0 at the low end and a 1 at the high end
let low = -0.05
let high = 0.05
let bracket = 0
foreach end -0.05 0.05
  let level = $reference_text + $end
  alter vin dc = $&level
  tran 0.1n 12n
  let decision = v(cmp_out)[length(v(cmp_out)) - 1]
  set decision_text = "$&decision"
  destroy all
  if $decision_text gt 0.5*$supply_text
    let bracket = bracket + ($end gt 0)
  else
    let bracket = bracket + ($end lt 0)
  end
end

* keep the half that holds the flip from 0 to 1
if bracket eq 2
  let step = 0
  while step < 12
    let middle = (low + high)/2
    let level = $reference_text + middle
    set middle_text = "$&middle"
    alter vin dc = $&level
    tran 0.1n 12n
    let decision = v(cmp_out)[length(v(cmp_out)) - 1]
    let settled = (decision lt 0.1*$supply_text) + (decision gt 0.9*$supply_text)
    set decision_text = "$&decision"
    set settled_text = "$&settled"
    destroy all
    if $settled_text eq 0
      echo cmp_out at $decision_text V is no decision at $middle_text V
      let step = 100
    end
    if $decision_text gt 0.5*$supply_text
      let high = $middle_text
    else
      let low = $middle_text
    end
    let step = step + 1
  end
  if step eq 12
    let offset = 1000*(low + high)/2
    echo offset_mv = $&offset
  end
else
  echo the comparator does not change its decision within 50 mV of its threshold, so no offset is printed
end
.endc
.end
