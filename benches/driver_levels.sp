driver level operating points over every de-emphasis code, with no update run

.include spice/driver.spice

* supplies
vbench vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}
venable drv_en 0 {vdd}

xdut main mainb post postb pin_dem4 pin_dem3 pin_dem2 pin_dem1 pin_dem0 pin_pu5 pin_pu4 pin_pu3 pin_pu2 pin_pu1 pin_pu0
+ pin_pd5 pin_pd4 pin_pd3 pin_pd2 pin_pd1 pin_pd0 drv_en txp txn driver_vdd 0 driver

* far-end termination and its pad capacitance, placed at the pads
rterm txp txn 100
cterm_p txp 0 200f
cterm_n txn 0 200f

.option rshunt=1e12
.options klu

.include benches/driver_levels.inc
.end
