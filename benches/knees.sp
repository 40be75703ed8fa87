VILMO error amplifier knees, FB swept with the loop open
* ---------------------------------------------------------------------------
* knees.sp   steering stage knees of the amplifier, FB swept
* ---------------------------------------------------------------------------
.include fixture.spice

* amplifier and bias as in the vilmo top level
* The bias block drives an NBOOST net of its own, and the amplifier's NBOOST is
* tied low as long after a wake-up. ENIB is low on both, awake.
xea       vin  0  vref   fb  pg     vout   nbias  0  0  vilmo_ea
xbias     vin  0  ibias  en  0      nbias  timer        vilmo_bias

* FB swept, PG at a mid level, VOUT at its target
* The FB at which the current into the held PG changes sign is where the loop
* would settle, and the knees are taken from there.
vfb       fb         0   dc 1.000
vpg       pg         0   dc 0.90
vout_held vout       0   dc 1.40

* EN held high, no load
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fb vref vpg#branch

* FB from 6% below VREF to 3% above, in steps of 0.1 mV
dc vfb 0.94 1.03 0.1m
let pg_current = i(vpg)
wrdata knees.txt fb vref pg_current
.endc
.end
