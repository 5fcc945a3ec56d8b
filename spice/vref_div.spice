* vref_div: reference string with the pull-up tap TAP1 and the pull-down tap TAP2
.subckt vref_div VDD VSS TAP1 TAP2

* TAP1 = r_pu/(1 + r_pu) of VDD and TAP2 = r_pu/(r_pu + r_pd), from the mean ratios of
* make seg-sweep, r_pu = 1.0188 and r_pd = 1.0101, which give 0.50466 and 0.50214. In units the
* string is 20 1/17 above TAP1, 1/10 between the taps and 20 1/3 below TAP2 (40.5 in all), which
* lands within 0.015% of both taps in terms of the calibrated resistance.
* Every element is the same unit or m units of it in parallel, so the head-to-body share is
* the same everywhere and the ratios hold at every res corner and temperature even though
* the heads and bodies of res_high_po move apart.
* Unit: res_high_po w 2.85 l 10, 1281 ohm at tt, 51.9 kohm and 35 uA for the string at tt.
* Its mismatch is 0.39% (body, 2.06% um) and 0.33% (heads, 6.3% um^0.5 on 115 ohm) a unit,
* 0.11% for a section of 20, so the TAP1 ratio moves the pull-up target by 0.15% sigma.
* The body terminals go to VSS as the substrate under the poly.

* upper section, 20 units and 1/17 unit
XT1 VDD NT1 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT2 NT1 NT2 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT3 NT2 NT3 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT4 NT3 NT4 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT5 NT4 NT5 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT6 NT5 NT6 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT7 NT6 NT7 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT8 NT7 NT8 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT9 NT8 NT9 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT10 NT9 NT10 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT11 NT10 NT11 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT12 NT11 NT12 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT13 NT12 NT13 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT14 NT13 NT14 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT15 NT14 NT15 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT16 NT15 NT16 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT17 NT16 NT17 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT18 NT17 NT18 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT19 NT18 NT19 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT20 NT19 NT20 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XT21 NT20 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=10 m=17

* between the taps, 1/10 unit
XM1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=10 m=10

* lower section, 20 units and 1/3 unit
XB1 TAP2 NB1 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB6 NB5 NB6 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB7 NB6 NB7 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB8 NB7 NB8 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB9 NB8 NB9 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB10 NB9 NB10 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB11 NB10 NB11 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB12 NB11 NB12 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB13 NB12 NB13 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB14 NB13 NB14 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB15 NB14 NB15 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB16 NB15 NB16 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB17 NB16 NB17 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB18 NB17 NB18 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB19 NB18 NB19 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB20 NB19 NB20 VSS sky130_fd_pr__res_high_po w=2.85 l=10
XB21 NB20 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10 m=3

* tap routes to the switches, 60 um of met1 at 0.1 fF/um each
cw_tap1 TAP1 VSS 6f
cw_tap2 TAP2 VSS 6f

.ends vref_div
