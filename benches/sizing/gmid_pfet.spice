* gm/ID and triode on-resistance of pfet_01v8 at four lengths

* Each device is one finger of 1 um so that ID/W and R*W read per micron.
* The default gmin of 1 pS across each junction sets a floor near 1 pA/um, which would
* swamp the subthreshold current of the long devices, so we lower it.
.option gmin=1e-18

* Source and bulk sit at ground and every bias is negative, which mirrors the usual pfet bias.
vdd vdd 0 {-vdd}
vg g 0 0

* saturation, drain at VDD/2
vd015 d015 0 {-vdd/2}
vd025 d025 0 {-vdd/2}
vd050 d050 0 {-vdd/2}
vd100 d100 0 {-vdd/2}
xs015 d015 g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs025 d025 g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs050 d050 g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs100 d100 g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* triode, gate at VDD
vt015a t015a 0 -0.1
vt025a t025a 0 -0.1
vt050a t050a 0 -0.1
vt100a t100a 0 -0.1
vt015b t015b 0 -0.3
vt025b t025b 0 -0.3
vt050b t050b 0 -0.3
vt100b t100b 0 -0.3
xt015a t015a vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt025a t025a vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt050a t050a vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt100a t100a vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt015b t015b vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt025b t025b vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt050b t050b vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt100b t100b vdd 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* on-resistance times width
op
let supply = -v(vdd)
echo "value vdd $&supply"
foreach dev t015a t025a t050a t100a t015b t025b t050b t100b
  let r = abs(v($dev)) / abs(i(v$dev))
  echo "value ron_$dev $&r"
end

* gate sweep
save all @m.xs015.msky130_fd_pr__pfet_01v8[gm] @m.xs015.msky130_fd_pr__pfet_01v8[gds] @m.xs015.msky130_fd_pr__pfet_01v8[cgg]
save @m.xs025.msky130_fd_pr__pfet_01v8[gm] @m.xs025.msky130_fd_pr__pfet_01v8[gds] @m.xs025.msky130_fd_pr__pfet_01v8[cgg]
save @m.xs050.msky130_fd_pr__pfet_01v8[gm] @m.xs050.msky130_fd_pr__pfet_01v8[gds] @m.xs050.msky130_fd_pr__pfet_01v8[cgg]
save @m.xs100.msky130_fd_pr__pfet_01v8[gm] @m.xs100.msky130_fd_pr__pfet_01v8[gds] @m.xs100.msky130_fd_pr__pfet_01v8[cgg]
dc vg -0.2 -1.6 -0.01
foreach len 015 025 050 100
  let gm = @m.xs{$len}.msky130_fd_pr__pfet_01v8[gm]
  let gds = @m.xs{$len}.msky130_fd_pr__pfet_01v8[gds]
  let cgg = @m.xs{$len}.msky130_fd_pr__pfet_01v8[cgg]
  let id = abs(i(vd{$len}))
  foreach vgs 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.4 1.6
    let k = floor(($vgs - 0.2) / 0.01 + 0.5)
    let vg = -v(g)[k]
    let gmid = gm[k] / id[k]
    let idw = id[k] * 1e6
    let gain = gm[k] / gds[k]
    let ft = gm[k] / (2 * pi * cgg[k]) / 1e9
    echo "value s{$len}_{$vgs}_vgs $&vg"
    echo "value s{$len}_{$vgs}_gm_id $&gmid"
    echo "value s{$len}_{$vgs}_id_w $&idw"
    echo "value s{$len}_{$vgs}_gm_gds $&gain"
    echo "value s{$len}_{$vgs}_ft $&ft"
  end
end
.endc
.end
