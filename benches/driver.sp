driver code updates through the code register with data running, and de-emphasis over every code

.include spice/driver.spice
.include spice/code_register.spice

.param ui=401.878p edge=20p
.param parallel_rise={2.3*ui} first_update={parallel_rise+9*ui} round_period={32.5*ui}

* supplies
vbench vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}
vregister register_vdd 0 {vdd}

* ck rising at 1 UI and every UI after, through 100 ohm from sources with 40 ps edges
vclock clock_source 0 pulse(0 {vdd} {ui-edge} 40p 40p {ui/2-40p} {ui})
vclockb clockb_source 0 pulse({vdd} 0 {ui-edge} 40p 40p {ui/2-40p} {ui})
rclock clock_source ck 100
rclockb clockb_source ckb 100
cwire_ck ck 0 12f
cwire_ckb ckb 0 12f

* main and post from retime flops clocked as in the full-rate stage, one inverter late
* main carries 0110, so the bits after a rising crossing are a positive transition, a positive repeat,
* a negative transition and a negative repeat
xretime_ck1 ckb retime_ck vdd 0 inv
xretime_ck2 ckb retime_ck vdd 0 inv
xretime_ck3 ckb retime_ck vdd 0 inv
xretime_ckb1 ck retime_ckb vdd 0 inv
xretime_ckb2 ck retime_ckb vdd 0 inv
xretime_ckb3 ck retime_ckb vdd 0 inv
cw_retime_ck retime_ck 0 10f
cw_retime_ckb retime_ckb 0 10f
vdata_main data_main 0 pulse({vdd} 0 {1.5*ui-edge} 40p 40p {2*ui-40p} {4*ui})
vdata_post data_post 0 pulse({vdd} 0 {2.5*ui-edge} 40p 40p {2*ui-40p} {4*ui})
xmain_drive data_main 0 0 vdd vdd serial sky130_fd_sc_hd__inv_4
xpost_drive data_post 0 0 vdd vdd post_data sky130_fd_sc_hd__inv_4
xretime_main serial retime_ck retime_ckb main mainb register_vdd 0 output_flop
xretime_post post_data retime_ck retime_ckb post postb register_vdd 0 output_flop
cw_main main 0 5f
cw_serial serial 0 2f
cw_post_data post_data 0 2f

* clk_par from a kit inverter, at 8 UI a period against 16 UI in the slice so that the updates take half
* the run; the register takes one update a period at either rate
vparallel parallel_source 0 pulse({vdd} 0 {parallel_rise-edge} 40p 40p {4*ui-40p} {8*ui})
xparallel_drive parallel_source 0 0 vdd vdd clk_par sky130_fd_sc_hd__inv_4

* codes from kit inverters, as from the logic's clk_par register
* the pull-up code starts at 31 and the pull-down code at 32, and from first_update each clk_par period
* takes one update about one UI after its rising edge: pull-up to 32, pull-down to 31, pull-down back to 32
* and pull-up back to 31
* each update comes UI/8 later against ck than the one before, so two rounds of four place the eight
* updates at every eighth of a UI
vup_top source_up_top 0 pulse({vdd} 0 {first_update-edge} 40p 40p {24.375*ui-40p} {round_period})
vup_low source_up_low 0 pulse(0 {vdd} {first_update-edge} 40p 40p {24.375*ui-40p} {round_period})
vdown_top source_down_top 0 pulse(0 {vdd} {first_update+8.125*ui-edge} 40p 40p {8.125*ui-40p} {round_period})
vdown_low source_down_low 0 pulse({vdd} 0 {first_update+8.125*ui-edge} 40p 40p {8.125*ui-40p} {round_period})
xpu5_drive source_up_top 0 0 vdd vdd pu5 sky130_fd_sc_hd__inv_4
xpu4_drive source_up_low 0 0 vdd vdd pu4 sky130_fd_sc_hd__inv_4
xpu3_drive source_up_low 0 0 vdd vdd pu3 sky130_fd_sc_hd__inv_4
xpu2_drive source_up_low 0 0 vdd vdd pu2 sky130_fd_sc_hd__inv_4
xpu1_drive source_up_low 0 0 vdd vdd pu1 sky130_fd_sc_hd__inv_4
xpu0_drive source_up_low 0 0 vdd vdd pu0 sky130_fd_sc_hd__inv_4
xpd5_drive source_down_top 0 0 vdd vdd pd5 sky130_fd_sc_hd__inv_4
xpd4_drive source_down_low 0 0 vdd vdd pd4 sky130_fd_sc_hd__inv_4
xpd3_drive source_down_low 0 0 vdd vdd pd3 sky130_fd_sc_hd__inv_4
xpd2_drive source_down_low 0 0 vdd vdd pd2 sky130_fd_sc_hd__inv_4
xpd1_drive source_down_low 0 0 vdd vdd pd1 sky130_fd_sc_hd__inv_4
xpd0_drive source_down_low 0 0 vdd vdd pd0 sky130_fd_sc_hd__inv_4

* de-emphasis code 27, the lane's code at tt
vdem_high dem_high 0 0
vdem_low dem_low 0 {vdd}
xdem4_drive dem_high 0 0 vdd vdd dem4 sky130_fd_sc_hd__inv_4
xdem3_drive dem_high 0 0 vdd vdd dem3 sky130_fd_sc_hd__inv_4
xdem2_drive dem_low 0 0 vdd vdd dem2 sky130_fd_sc_hd__inv_4
xdem1_drive dem_high 0 0 vdd vdd dem1 sky130_fd_sc_hd__inv_4
xdem0_drive dem_high 0 0 vdd vdd dem0 sky130_fd_sc_hd__inv_4

xregister ck ckb clk_par pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 dem4 dem3 dem2 dem1 dem0
+ held_pu5 held_pu4 held_pu3 held_pu2 held_pu1 held_pu0 held_pd5 held_pd4 held_pd3 held_pd2 held_pd1 held_pd0
+ held_dem4 held_dem3 held_dem2 held_dem1 held_dem0 register_vdd 0 code_register

* the driver's code pins follow the register in the update run and the static sources in the level runs,
* through the bench's own resistors, because a stopped register holds no defined code at an operating point
rfollow_pu5 held_pu5 pin_pu5 1
rfollow_pu4 held_pu4 pin_pu4 1
rfollow_pu3 held_pu3 pin_pu3 1
rfollow_pu2 held_pu2 pin_pu2 1
rfollow_pu1 held_pu1 pin_pu1 1
rfollow_pu0 held_pu0 pin_pu0 1
rfollow_pd5 held_pd5 pin_pd5 1
rfollow_pd4 held_pd4 pin_pd4 1
rfollow_pd3 held_pd3 pin_pd3 1
rfollow_pd2 held_pd2 pin_pd2 1
rfollow_pd1 held_pd1 pin_pd1 1
rfollow_pd0 held_pd0 pin_pd0 1
rfollow_dem4 held_dem4 pin_dem4 1
rfollow_dem3 held_dem3 pin_dem3 1
rfollow_dem2 held_dem2 pin_dem2 1
rfollow_dem1 held_dem1 pin_dem1 1
rfollow_dem0 held_dem0 pin_dem0 1

venable drv_en 0 {vdd}

xdut main mainb post postb pin_dem4 pin_dem3 pin_dem2 pin_dem1 pin_dem0 pin_pu5 pin_pu4 pin_pu3 pin_pu2 pin_pu1 pin_pu0
+ pin_pd5 pin_pd4 pin_pd3 pin_pd2 pin_pd1 pin_pd0 drv_en txp txn driver_vdd 0 driver

* far-end termination and its pad capacitance, placed at the pads
rterm txp txn 100
cterm_p txp 0 200f
cterm_n txn 0 200f

.option rshunt=1e12
* trtol of 30 saves about a tenth of the update run and moved its figure by 0.004% at tt
.options klu trtol=30
.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
set num_threads=1
let supply = @vbench[dc]
set supply_text = "$&supply"
let ui = 401.878e-12
let parallel_rise = 2.3*ui
let updates = 8
let stop = parallel_rise + (updates + 2)*8*ui
let step_limit = 1e-3

* update run
* a 40 ps maximum step, in place of the 20 ps print step, removed a seventh of the time points and moved
* the dip by 0.03 points at tt
tran 20p $&stop 0 40p
rusage traniter tranpoints trantime
let level = v(txp) - v(txn)

* bit centres from the first rising crossing once the register has taken its first code
let after = parallel_rise + 8*ui
meas tran first_rise when level=0 rise=1 from=$&after
let bits = floor((stop - first_rise)/ui) - 1
let sample = vector(bits)
let index = 0
while index < bits
  let moment = first_rise + (index + 0.5)*ui
  meas tran value find level at=$&moment
  let sample[index] = abs(value)
  let index = index + 1
end

* each update against the four bits before its clk_par period's load and the four at the same place one
* period later, which are of the same kinds; the bits between them must stay inside the band
let largest_dip = 0
let smallest_step = 1
let update = 0
while update < updates
  let start = parallel_rise + (update + 1)*8*ui + 1.5*ui
  let first_bit = ceil((start - first_rise)/ui - 0.5)
  let largest_move = 0
  let offset = 4
  while offset < 12
    let kind = offset - 4*floor(offset/4)
    let old = sample[first_bit + kind]
    let new = sample[first_bit + 8 + kind]
    let present = sample[first_bit + offset]
    let middle = (old + new)/2
    let half = abs(new - old)/2
    let dip = (abs(present - middle) - half)/(middle + half)
    let largest_dip = (largest_dip + dip + abs(largest_dip - dip))/2
    let move = 2*half/new
    let largest_move = (largest_move + move + abs(largest_move - move))/2
    let offset = offset + 1
  end
  let smallest_step = (smallest_step + largest_move - abs(smallest_step - largest_move))/2
  let update = update + 1
end
let dip_pct = 100*largest_dip
let step_pct = 100*smallest_step
echo smallest level step of an update $&step_pct %
set dip_text = "$&dip_pct"
let update_failed = smallest_step lt step_limit
set update_failed_text = "$&update_failed"
destroy all

if $update_failed_text eq 0
  echo code_update_dip_pct = $dip_text
else
  echo an update did not move the level, so no update figure is printed
end

* levels at static codes, the register cut from the driver's pins
alter rfollow_pu5 = 1e12
alter rfollow_pu4 = 1e12
alter rfollow_pu3 = 1e12
alter rfollow_pu2 = 1e12
alter rfollow_pu1 = 1e12
alter rfollow_pu0 = 1e12
alter rfollow_pd5 = 1e12
alter rfollow_pd4 = 1e12
alter rfollow_pd3 = 1e12
alter rfollow_pd2 = 1e12
alter rfollow_pd1 = 1e12
alter rfollow_pd0 = 1e12
alter rfollow_dem4 = 1e12
alter rfollow_dem3 = 1e12
alter rfollow_dem2 = 1e12
alter rfollow_dem1 = 1e12
alter rfollow_dem0 = 1e12

* the register and the retime flops powered down, because their stopped loops would otherwise send each
* operating point of the level runs to gmin stepping
alter vregister dc = 0
.endc

* ngspice runs the control blocks in the order of the deck, so the level points are included after this one
.include benches/driver_levels.inc
.end
