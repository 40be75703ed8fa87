VILMO block bench, pass stage DC
* ---------------------------------------------------------------------------
* block_pass.sp   pass current against PG at four VOUT levels
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line.

.csparam vin_level = {vdd}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vsupply      vin          0            dc {vdd}
vmeter       isource      ibias        dc 0
bibias       vin          isource      i = 1e-6 * tanh((v(vin) - v(isource)) / 0.05)
xbias        vin          0            ibias  vin  0  nbias  timer  vilmo_bias

* ---------------------------------------------------------------------------
* Pass stage, awake, PG and VOUT held
* ---------------------------------------------------------------------------
venb         enb          0            dc 0
xpass        vin  0  pg  vout  nbias  enb  vilmo_pass
vhold_pg     pg           0            dc {vdd - 1.0}
vhold_out    vout         0            dc 1.40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PG from VSS to VIN at each VOUT, one record each
foreach level 1.40 1.20 1.00 0.60
  alter vhold_out dc = $level
  dc vhold_pg 0 $&vin_level 2m
  let pass_current = i(vhold_out)
  let vout_level = v(vout)
  wrdata block_pass_{$level}.txt pass_current vout_level
end
.endc
.end
