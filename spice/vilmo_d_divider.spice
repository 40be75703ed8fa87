* ---------------------------------------------------------------------------
* vilmo_d_divider.spice   res_high_po divider with three comparator taps
* ---------------------------------------------------------------------------
.subckt vilmo_d_divider VOUT FBH FB FBL VSS

* upper string, 19 units
* 70 equal units of about 4.7 kOhm in one array, 329 kOhm in all, so 4.3 uA at
* 1.40 V (tt) and under 5 uA at res low and 85 C. FBL, FB and FBH sit 49, 50
* and 51 units up, at 0.98, 1.00 and 1.02 times the target ratio of 1/1.4.
* Units are 1.41 um wide, so the head mismatch stays small. A tap ratio
* varied by 0.03% (1 sigma, d_divider bench, 30 samples at tt).
xr70   VOUT  N69   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr69   N69   N68   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr68   N68   N67   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr67   N67   N66   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr66   N66   N65   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr65   N65   N64   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr64   N64   N63   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr63   N63   N62   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr62   N62   N61   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr61   N61   N60   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr60   N60   N59   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr59   N59   N58   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr58   N58   N57   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr57   N57   N56   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr56   N56   N55   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr55   N55   N54   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr54   N54   N53   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr53   N53   N52   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr52   N52   FBH   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2

* tap units
* The taps carry the input capacitors of their comparators, about 270 fF
* each, which alone settle a tap from a VOUT step in 218 ns (d_divider
* bench, tt, schematic): eleven clock periods, against the two samples of
* delay the loop was designed for.
xr51   FBH   FB    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr50   FB    FBL   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2

* lower string, 49 units
xr49   FBL   N48   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr48   N48   N47   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr47   N47   N46   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr46   N46   N45   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr45   N45   N44   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr44   N44   N43   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr43   N43   N42   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr42   N42   N41   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr41   N41   N40   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr40   N40   N39   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr39   N39   N38   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr38   N38   N37   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr37   N37   N36   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr36   N36   N35   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr35   N35   N34   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr34   N34   N33   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr33   N33   N32   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr32   N32   N31   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr31   N31   N30   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr30   N30   N29   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr29   N29   N28   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr28   N28   N27   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr27   N27   N26   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr26   N26   N25   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr25   N25   N24   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr24   N24   N23   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr23   N23   N22   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr22   N22   N21   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr21   N21   N20   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr20   N20   N19   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr19   N19   N18   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr18   N18   N17   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr17   N17   N16   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr16   N16   N15   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr15   N15   N14   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr14   N14   N13   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr13   N13   N12   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr12   N12   N11   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr11   N11   N10   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr10   N10   N9    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr9    N9    N8    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr8    N8    N7    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr7    N7    N6    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr6    N6    N5    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr5    N5    N4    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr4    N4    N3    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr3    N3    N2    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr2    N2    N1    VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
xr1    N1    VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=19.2

* speed-up capacitors, 0.66 pF a tap
* With about 0.27 pF of comparator input on a tap, 0.66 pF from VOUT makes
* the capacitive division 0.71, the resistive ratio of the taps, so a tap
* follows a VOUT step within a few ns and only the small difference of the
* two ratios settles with the string's time constant. One capacitor a tap
* keeps each tap as stiff as VREF against the comparators' clock kick.
xcffh  VOUT  FBH  sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcff   VOUT  FB   sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcffl  VOUT  FBL  sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* estimated wire loads
cwfbh  FBH  VSS 10f
cwfb   FB   VSS 10f
cwfbl  FBL  VSS 10f
.ends vilmo_d_divider
