* Triode pair sweep

* supply, unused by the pair but required by the bench rules
Vdd vdd 0 {vdd}

* drains held at vtun
Vtun vtun 0 0.11

* threshold replica, same size as the transconductor's triode device
Vrg rg 0 0.8
Vrd rd vtun 0
XMr rd rg 0 0 sky130_fd_pr__nfet_01v8 W=13.03 L=2 ad=3.7787 as=3.7787 pd=26.64 ps=26.64

* bare triode pair with grounded sources
Vcm cm 0 1.03
Vin vin 0 0
Ep inp cm vin 0 0.5
En inn cm vin 0 -0.5
Vdp dp vtun 0
Vdn dn vtun 0
XMp dp inp 0 0 sky130_fd_pr__nfet_01v8 W=13.03 L=2 ad=3.7787 as=3.7787 pd=26.64 ps=26.64
XMn dn inn 0 0 sky130_fd_pr__nfet_01v8 W=13.03 L=2 ad=3.7787 as=3.7787 pd=26.64 ps=26.64

.control
save all @m.xmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xmn.msky130_fd_pr__nfet_01v8[vdsat]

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
let vth = vg[best] - id[best] / gmv[best] - 0.055

* set vcm 0.46 V above the threshold, as the bias block does
let vcmv = vth + 0.46
alter Vcm dc = vcmv
echo "vth_v = $&vth"
echo "vcm_v = $&vcmv"

* sweep the differential input over +-300 mV
dc Vin -0.3 0.3 0.005
wrdata triode_pair.txt v(inp) v(inn) i(Vdp) i(Vdn) @m.xmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xmn.msky130_fd_pr__nfet_01v8[vdsat]
.endc

.end
