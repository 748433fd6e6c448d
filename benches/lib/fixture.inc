* Nevlin bench fixture

* reference current from its own supply, so vdd carries none of it
.subckt reference ibias
vsupply supply 0 1.8
iref supply ibias 10u
.ends reference

* next section's transconductor input and 50 fF per side
.subckt next_stage vdd inp inn vtun pd
xref ibias reference
xbias vdd 0 ibias pd vtun vcm nbias ptail pbias pdb nevlin_bias
xota vdd 0 inp inn holdp holdn vtun pbias nbias pbias ptail pd nevlin_ota
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
cwirep inp 0 50f
cwiren inn 0 50f
.ends next_stage

* differential source around vcm through 500 Ohm per side
.subckt drive vcm inp inn diffp diffn
ecm cm 0 vcm 0 1
ep sp cm diffp diffn 0.5
en sn cm diffp diffn -0.5
rp sp inp 500
rn sn inn 500
.ends drive
