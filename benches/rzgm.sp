VILMO nulling resistance times pass transconductance at one load
* ---------------------------------------------------------------------------
* rzgm.sp   Rz gm_p at the settled operating point
* ---------------------------------------------------------------------------
.include ../spice/vilmo.spice
.include fixture.spice

.param iload=5m

xdut      vin        0   en  vref  ibias  vout  vilmo

* Without this guess the operating point can land on a second, unregulated
* solution with VOUT near VIN.
.nodeset  v(vout)=1.40  v(xdut.fb)=1.00  v(xdut.pg)=0.70

* EN held high
vendrive  enb_drive  0   dc 0
vload_set load_set   0   dc {iload}

* small-signal probes, one at a time
* A current into the inner plate of Cc returns through Mz (and the wake
* bypass, where VIN is high enough to turn it on), so the plate moves by Rz.
* A load current is supplied by the pass device, so PG moves by 1/gm_p, as long
* as the loop gain is high, which it is at 10 Hz.
iplate    vout       xdut.xpass.cz  dc 0  ac 0
iload_ac  vout       0              dc 0  ac 0

.control
set num_threads=1
save vout xdut.pg xdut.xpass.cz
op
let vout_op = v(vout)
if abs(vout_op - 1.40) > 0.07
  echo "error: operating point VOUT = $&vout_op V is not regulated"
  quit 1
end

alter iplate acmag=1
ac lin 1 10 10
let rz = real(v(xdut.xpass.cz) - v(vout))
set rz_plot = $curplot

alter iplate acmag=0
alter iload_ac acmag=1
ac lin 1 10 10
let gm_pass = 1 / abs(v(xdut.pg))
let rz = {$rz_plot}.rz

let rz_gm = rz * gm_pass
echo "rz_ohm = $&rz"
let gm_pass_ms = 1000 * gm_pass
echo "gm_pass_ms = $&gm_pass_ms"
echo "rz_gm = $&rz_gm"
.endc
.end
