VILMO block bench, pass stage AC
* ---------------------------------------------------------------------------
* block_pass_ac.sp   PG and Miller capacitance and Rz at four pass currents
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line,
* and with them pg_level_0 to pg_level_3, the PG levels that it reads off the
* sweeps of block_pass.sp for 50 uA, 0.1 mA, 1 mA and 5 mA.

.param cap_frequency = 10k

.csparam vin_level     = {vdd}
.csparam cap_frequency = {cap_frequency}
.csparam pg_level_0    = {pg_level_0}
.csparam pg_level_1    = {pg_level_1}
.csparam pg_level_2    = {pg_level_2}
.csparam pg_level_3    = {pg_level_3}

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
* A current into the inner plate of Cc returns through Mz, so the plate moves
* by Rz.
venb         enb          0            dc 0
xpass        vin  0  pg  vout  nbias  enb  vilmo_pass
vhold_pg     pg           0            dc {pg_level_0}  ac 0
vhold_out    vout         0            dc 1.40          ac 0
iplate       vout         xpass.cz     dc 0             ac 0

.control
set num_threads=1
echo "cap_frequency = $&cap_frequency"

* one probe at a time at each held PG level
foreach k 0 1 2 3
  alter vhold_pg dc = pg_level_$k
  op
  let value = i(vhold_out)
  echo "current_$k = $&value"

  * whole PG capacitance
  alter vhold_pg acmag = 1
  ac lin 1 $&cap_frequency $&cap_frequency
  let value = imag(-i(vhold_pg))
  echo "pg_$k = $&value"
  alter vhold_pg acmag = 0

  * Miller capacitance, VOUT driven and PG held
  alter vhold_out acmag = 1
  ac lin 1 $&cap_frequency $&cap_frequency
  let value = imag(i(vhold_pg))
  echo "bridge_$k = $&value"
  alter vhold_out acmag = 0

  * Rz
  alter iplate acmag = 1
  ac lin 1 10 10
  let value = real(v(xpass.cz) - v(vout))
  echo "rz_$k = $&value"
  alter iplate acmag = 0
end

* Rz with the pass device off, where Mz rests on the floor current of its diode
alter vhold_pg dc = vin_level
op
alter iplate acmag = 1
ac lin 1 10 10
let value = real(v(xpass.cz) - v(vout))
echo "rz_off = $&value"
alter iplate acmag = 0
.endc
.end
