* Nevlin loop-break fixture

* Break a loop between a driving node and the gates it feeds. The gates get
* the drive through a 1e-9 Hz low-pass plus the injected signal, so the loop
* is closed at DC and open at AC. A 1 GH inductor was tried first and stalled
* the operating point.
.subckt loop_break drive gate injection
rfilter drive filtered 1g
cfilter filtered 0 1
ecopy gate injection filtered 0 1
.ends loop_break

* Load the driving side of a break with the same gates in a copy of the
* filter. The copy's own loop holds those gates at DC through 1 GOhm, and
* the break's drive moves them at AC through 1 F, so the copy's nodes move
* as the filter's do and the Miller charge of the gates reaches the break.
.subckt copy_link drive copy_gate copy_drive
rdc copy_drive copy_gate 1g
cac drive copy_gate 1
.ends copy_link

* filter with both common-mode loops open at the steered-load gates
.subckt filter_cmc vdd inp inn outp outn vtun ibias pd vcm
+ cmcx_drive cmcx_gate cmco_drive cmco_gate
xcore vdd 0 inp inn outp outn vtun ibias pd vcm xp xn cmcx_gate cmco_gate nbias pbias pdb nevlin_biquad_core
xcmx vdd 0 xp xn vcm cmcx_drive nbias pbias pd pdb nevlin_cmfb
xcmo vdd 0 outp outn vcm cmco_drive nbias pbias pd pdb nevlin_cmfb
.ends filter_cmc

* filter with the follower gate of the node x CMFB open
.subckt filter_follow_x vdd inp inn outp outn vtun ibias pd vcm nr follow
xcore vdd 0 inp inn outp outn vtun ibias pd vcm xp xn cmcx cmco nbias pbias pdb nevlin_biquad_core
xcmx vdd 0 xp xn vcm cmcx nbias pbias pd pdb nr follow nevlin_cmfb_core
xcmo vdd 0 outp outn vcm cmco nbias pbias pd pdb nevlin_cmfb
.ends filter_follow_x

* filter with the follower gate of the output CMFB open
.subckt filter_follow_out vdd inp inn outp outn vtun ibias pd vcm nr follow
xcore vdd 0 inp inn outp outn vtun ibias pd vcm xp xn cmcx cmco nbias pbias pdb nevlin_biquad_core
xcmx vdd 0 xp xn vcm cmcx nbias pbias pd pdb nevlin_cmfb
xcmo vdd 0 outp outn vcm cmco nbias pbias pd pdb nr follow nevlin_cmfb_core
.ends filter_follow_out
