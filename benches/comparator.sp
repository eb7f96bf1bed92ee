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

* comparator clock at clk_word/8 from a kit inverter, rising at 0.5 ns
vclock clock_source 0 pulse({vdd} 0 0.5n 100p 100p {comparison_period/2} {comparison_period})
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

.option klu

* the output latch is started from a held decision, because its metastable balance at the operating point
* cost dynamic gmin stepping in every run at tt
.nodeset v(xcal.xcomparator.q)={vdd} v(xcal.xcomparator.qb)=0

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
* threshold of this sample's divider, against which the offset is taken
op
let reference = v(xcal.ref)
let supply = v(vdd)
set reference_text = "$&reference"
set supply_text = "$&supply"
destroy all

* the flip is looked for outward from the threshold in steps of 3.2 mV, doubling up to 50 mV, and then bisected
* to 0.2 mV, a tenth of the offset's spread
* each run ends 10 ns after the clock edge, because a decision a few uV from the flip took 4.8 ns at ss_cold
let low = -0.05
let high = 0.05
let low_found = 0
let high_found = 0
let middle = 0
let reach = 0.0032
let searching = 1
while searching
  let level = $reference_text + middle
  set middle_text = "$&middle"
  alter vin dc = $&level
  tran 0.1n 10.5n 0 0.5n
  let decision = v(cmp_out)[length(v(cmp_out)) - 1]
  let settled = (decision lt 0.1*$supply_text) + (decision gt 0.9*$supply_text)
  set decision_text = "$&decision"
  set settled_text = "$&settled"
  destroy all
  let searching = $settled_text
  if searching eq 0
    echo cmp_out at $decision_text V is no decision at $middle_text V
  end
  if $decision_text gt 0.5*$supply_text
    let high = $middle_text
    let high_found = 1
  else
    let low = $middle_text
    let low_found = 1
  end

  * next level
  if low_found*high_found
    let middle = (low + high)/2
  else
    if high_found
      let middle = -reach
    else
      let middle = reach
    end
    let reach = 2*reach
    if reach gt 0.05
      let reach = 0.05
    end
  end

  * an end that gives the same decision as the threshold leaves no flip within 50 mV
  if searching*((high le -0.05) + (low ge 0.05))
    echo the comparator does not change its decision within 50 mV of its threshold, so no offset is printed
    let searching = 0
  end
  if searching*low_found*high_found*((high - low) lt 2.1e-4)
    let offset = 1000*(low + high)/2
    echo offset_mv = $&offset
    let searching = 0
  end
end
.endc
.end
