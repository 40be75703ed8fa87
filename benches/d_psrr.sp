VILMO-D quasi-static supply rejection at 5 mA
* ---------------------------------------------------------------------------
* d_psrr.sp   50 mV VIN step with a 1 us edge at 5 mA
* ---------------------------------------------------------------------------
* One period at 1 kHz is 50,000 clock cycles. The step's edge is four
* decades slower than the update rate, so the change of VOUT's mean over
* whole limit-cycle periods stands for the rejection at 1 kHz. The step
* goes down from the upper half of the supply range and up from the lower.
.include ../spice/vilmo_d.spice
.include ../spice/vilmo_d_array.spice
.include d_ctrl_rtl.spice
.include fixture.spice
.include d_clock.spice

.param step={vdd < 1.8 ? 0.05 : -0.05}

xdut      vin_step   0   en  vref  ibias  clk  vout  vilmo_d

* supply step in series with the fixture's grid
vpsrr     vin_step   vin   pwl(0 0  7u 0  8u {step})

vendrive  enb_drive  0   pwl(0 {vdd}  0.505u {vdd}  0.506u 0)
vload_set load_set   0   dc 5m

* KLU runs the whole loop about 1.4 times faster than the default solver.
.option klu

.control
save supply vin vin_step vout
tran 1n 12u 0 2n

* The step is recorded at its source, because the array's current through
* the grid leaves a few mV of ripple on the pin, more than the measure's 1%
* of the step.
let vin  = v(supply) + v(vin_step) - v(vin)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt vin vout
.endc
.end
