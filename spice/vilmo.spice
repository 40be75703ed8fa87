* ---------------------------------------------------------------------------
* vilmo.spice   VILMO capless LDO, top level
* ---------------------------------------------------------------------------
.subckt vilmo VIN VSS EN VREF IBIAS VOUT
xea    VIN VSS VREF FB PG VOUT NBIAS NBOOST ENIB vilmo_ea
xpass  VIN VSS PG VOUT NBIAS ENB         vilmo_pass
xdiv   VOUT FB VSS                             vilmo_divider
xbias  VIN VSS IBIAS EN ENIB NBIAS NBOOST      vilmo_bias
xen    VIN VSS ENI ENB PG VOUT                 vilmo_enable
xlock  VIN VSS EN VREF NBIAS ENI ENIB          vilmo_lockout
.ends vilmo
