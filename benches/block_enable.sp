VILMO block bench, enable, clamp and discharge
* ---------------------------------------------------------------------------
* block_enable.sp   PG clamp, VOUT discharge and ENB delay after ENI falls
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line.

vsupply      vin          0            dc {vdd}

* ENI falls at 1 us, 1 ns edge
veni         eni          0            dc 0  pwl(0 {vdd}  1u {vdd}  1.001u 0)

* PG 0.5 V below VIN, VOUT at its target
vhold_pg     pg           0            dc {vdd - 0.5}
vhold_out    vout         0            dc 1.40
xen          vin  0  eni  enb  pg  vout  vilmo_enable

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clamp and discharge currents, asleep
op
let clamp_drop = v(vin) - v(pg)
let clamp_current = i(vhold_pg)
let discharge_level = v(vout)
let discharge_current = -i(vhold_out)
echo "clamp_drop = $&clamp_drop"
echo "clamp_current = $&clamp_current"
echo "discharge_level = $&discharge_level"
echo "discharge_current = $&discharge_current"

save eni enb
tran 1n 6u 0 2n
let eni_level = v(eni)
let enb_level = v(enb)
wrdata block_enable_enb.txt eni_level enb_level
.endc
.end
