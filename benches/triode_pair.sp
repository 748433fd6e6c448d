* Triode pair sweep

* supply, unused by the pair but required by the bench rules
Vdd vdd 0 {vdd}

* drains held at vtun
Vtun vtun 0 0.10

* threshold replica, the transconductor's triode fingers
Vrg rg 0 0.8
Vrd rd vtun 0
XMr1 rd rg 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMr2 rd rg 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMr3 rd rg 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMr4 rd rg 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94

* bare triode pair with grounded sources
Vcm cm 0 1.03
Vin vin 0 0
Ep inp cm vin 0 0.5
En inn cm vin 0 -0.5
Vdp dp vtun 0
Vdn dn vtun 0
XMp1 dp inp 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMp2 dp inp 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMp3 dp inp 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMp4 dp inp 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMn1 dn inn 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMn2 dn inn 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMn3 dn inn 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMn4 dn inn 0 0 sky130_fd_pr__nfet_01v8 W=3.68 L=2 ad=1.0672 as=1.0672 pd=7.94 ps=7.94

.control
save all @m.xmp1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmn1.msky130_fd_pr__nfet_01v8[vdsat]

* sweep the replica gate at vds = vtun
dc Vrg 0.3 1.5 0.005
wrdata triode_replica.txt i(Vrd)

* extrapolate the threshold from the peak of gm
let id = -i(Vrd)
let gmv = deriv(id)
let vg = v(rg)
let npts = length(gmv)
let k = 1
let best = 1
while k < npts - 1
  if gmv[k] > gmv[best]
    let best = k
  end
  let k = k + 1
end
let vth = vg[best] - id[best] / gmv[best] - 0.05

* set vcm 0.46 V above the threshold, as the bias block does
let vcmv = vth + 0.46
alter Vcm dc = vcmv
echo "vth_v = $&vth"
echo "vcm_v = $&vcmv"

* sweep the differential input over +-300 mV
dc Vin -0.3 0.3 0.005
wrdata triode_pair.txt v(inp) v(inn) i(Vdp) i(Vdn) @m.xmp1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
.endc

.end
