* ---------------------------------------------------------------------------
* vilmo.spice   VILMO capless LDO, top level
* ---------------------------------------------------------------------------
.subckt vilmo VIN VSS EN VREF IBIAS VOUT
xea    VIN VSS VREF FB PG NBIAS NBOOST         vilmo_ea
xpass  VIN VSS PG VOUT NBIAS ENB               vilmo_pass
xdiv   VOUT FB VSS                             vilmo_divider
xbias  VIN VSS IBIAS EN ENB NBIAS NBOOST       vilmo_bias
xen    VIN VSS EN ENB PG VOUT                  vilmo_enable
.ends vilmo
