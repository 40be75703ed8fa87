VILMO release from the trapped state, PG at TAIL and VOUT at VIN
* ---------------------------------------------------------------------------
* startup.sp   recovery from PG at TAIL and VOUT at VIN, 5 mA
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=5m

xdut      vin        0   en  vref  ibias  vout  vilmo

* EN high throughout
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc {iload}

* The operating point is solved with PG held at TAIL and VOUT at VIN, the
* state that a tail outgrowing its mirror would lock, and then released.
.ic v(xdut.pg)=0.35 v(xdut.xea.tail)=0.35 v(vout)={vdd}

.control
save vout xdut.pg
tran 5n 20u 0 10n
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout
.endc
.end
