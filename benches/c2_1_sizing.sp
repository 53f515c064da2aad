c2_1 sizing bench, typical corner, schematic netlist

* sizes in um, set per point by plmuller.study.sizing with -D name=value
.param wsn=0.60 wsp=1.24
.param wfn=0.30 wfp=0.30
.param wk=0.30 lk=0.80
.param won=0.42 wop=0.64
.param supply=1.2 tper=1n tin=50p
.param load=1 drive=0

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.subckt c2_1 A B Q VDD VSS
* stacks onto the storage node s
XMN0 n1 A VSS VSS sg13_lv_nmos w={wsn*1e-6} l=0.13e-6
XMN1 s B n1 VSS sg13_lv_nmos w={wsn*1e-6} l=0.13e-6
XMP0 p1 A VDD VDD sg13_lv_pmos w={wsp*1e-6} l=0.13e-6
XMP1 s B p1 VDD sg13_lv_pmos w={wsp*1e-6} l=0.13e-6
* keeper, a forward inverter s to k and a weak one back
XMN2 k s VSS VSS sg13_lv_nmos w={wfn*1e-6} l=0.13e-6
XMP2 k s VDD VDD sg13_lv_pmos w={wfp*1e-6} l=0.13e-6
XMN3 s k VSS VSS sg13_lv_nmos w={wk*1e-6} l={lk*1e-6}
XMP3 s k VDD VDD sg13_lv_pmos w={wk*1e-6} l={lk*1e-6}
* output inverter
XMN4 Q s VSS VSS sg13_lv_nmos w={won*1e-6} l=0.13e-6
XMP4 Q s VDD VDD sg13_lv_pmos w={wop*1e-6} l=0.13e-6
.ends

* supplies, of which only VDD is the cell's
VSS VSS 0 0
VDD VDD VSS {supply}
VDDIN VDDIN VSS {supply}
VDDREF VDDREF VSS {supply}
VDDLOAD VDDLOAD VSS {supply}

Xcell A B Q VDD VSS c2_1

* load of two sg13g2_inv_1 inputs
.if (load == 1)
Xload1 y1 Q VDDLOAD VSS sg13g2_inv_1
Xload2 y2 Q VDDLOAD VSS sg13g2_inv_1
.endif

* handshake events at k tper, of which 2, 4, 6 and 8 move Q
VA ia VSS PWL(0 0 {1*tper} 0 {1*tper+tin} {supply} {4*tper} {supply} {4*tper+tin} 0
+ {6*tper} 0 {6*tper+tin} {supply} {7*tper} {supply} {7*tper+tin} 0)
VB ib VSS PWL(0 0 {2*tper} 0 {2*tper+tin} {supply} {3*tper} {supply} {3*tper+tin} 0
+ {5*tper} 0 {5*tper+tin} {supply} {8*tper} {supply} {8*tper+tin} 0)

* drive 0 feeds A and B through kit buffers on VDDIN, beside unloaded twins on VDDREF
* drive 1 applies straight ramps of tin from 0 to 100%
* VPINA and VPINB carry the charge into the pins
.if (drive == 1)
VPINA ia A 0
VPINB ib B 0
.else
Xbufa ao ia VDDIN VSS sg13g2_buf_1
Xbufb bo ib VDDIN VSS sg13g2_buf_1
VPINA ao A 0
VPINB bo B 0
Xrefa ra ia VDDREF VSS sg13g2_buf_1
Xrefb rb ib VDDREF VSS sg13g2_buf_1
.endif

* step bench: two sg13g2_inv_1 inputs taken through a full swing by an ideal source
VSTEP istep VSS PWL(0 0 {0.2*tper} 0 {0.2*tper+tin} {supply})
Xstep1 ys1 istep VDDLOAD VSS sg13g2_inv_1
Xstep2 ys2 istep VDDLOAD VSS sg13g2_inv_1

.tran 1p {9*tper} 0 {tper/200}

* start in the state that A and B low set, so a keeper that wins shows as a stuck Q
.nodeset v(xcell.s)={supply} v(xcell.k)=0

* charge per event window, from 0.1 tper before the event to 0.9 tper after it
.meas tran qcell1 integ i(VDD) from={0.9*tper} to={1.9*tper}
.meas tran qcell2 integ i(VDD) from={1.9*tper} to={2.9*tper}
.meas tran qcell3 integ i(VDD) from={2.9*tper} to={3.9*tper}
.meas tran qcell4 integ i(VDD) from={3.9*tper} to={4.9*tper}
.meas tran qcell5 integ i(VDD) from={4.9*tper} to={5.9*tper}
.meas tran qcell6 integ i(VDD) from={5.9*tper} to={6.9*tper}
.meas tran qcell7 integ i(VDD) from={6.9*tper} to={7.9*tper}
.meas tran qcell8 integ i(VDD) from={7.9*tper} to={8.9*tper}
.meas tran qin1 integ i(VDDIN) from={0.9*tper} to={1.9*tper}
.meas tran qin2 integ i(VDDIN) from={1.9*tper} to={2.9*tper}
.meas tran qin3 integ i(VDDIN) from={2.9*tper} to={3.9*tper}
.meas tran qin4 integ i(VDDIN) from={3.9*tper} to={4.9*tper}
.meas tran qin5 integ i(VDDIN) from={4.9*tper} to={5.9*tper}
.meas tran qin6 integ i(VDDIN) from={5.9*tper} to={6.9*tper}
.meas tran qin7 integ i(VDDIN) from={6.9*tper} to={7.9*tper}
.meas tran qin8 integ i(VDDIN) from={7.9*tper} to={8.9*tper}
.meas tran qref1 integ i(VDDREF) from={0.9*tper} to={1.9*tper}
.meas tran qref2 integ i(VDDREF) from={1.9*tper} to={2.9*tper}
.meas tran qref3 integ i(VDDREF) from={2.9*tper} to={3.9*tper}
.meas tran qref4 integ i(VDDREF) from={3.9*tper} to={4.9*tper}
.meas tran qref5 integ i(VDDREF) from={4.9*tper} to={5.9*tper}
.meas tran qref6 integ i(VDDREF) from={5.9*tper} to={6.9*tper}
.meas tran qref7 integ i(VDDREF) from={6.9*tper} to={7.9*tper}
.meas tran qref8 integ i(VDDREF) from={7.9*tper} to={8.9*tper}
.meas tran qpina1 integ i(VPINA) from={0.9*tper} to={1.9*tper}
.meas tran qpina2 integ i(VPINA) from={1.9*tper} to={2.9*tper}
.meas tran qpina3 integ i(VPINA) from={2.9*tper} to={3.9*tper}
.meas tran qpina4 integ i(VPINA) from={3.9*tper} to={4.9*tper}
.meas tran qpina5 integ i(VPINA) from={4.9*tper} to={5.9*tper}
.meas tran qpina6 integ i(VPINA) from={5.9*tper} to={6.9*tper}
.meas tran qpina7 integ i(VPINA) from={6.9*tper} to={7.9*tper}
.meas tran qpina8 integ i(VPINA) from={7.9*tper} to={8.9*tper}
.meas tran qpinb1 integ i(VPINB) from={0.9*tper} to={1.9*tper}
.meas tran qpinb2 integ i(VPINB) from={1.9*tper} to={2.9*tper}
.meas tran qpinb3 integ i(VPINB) from={2.9*tper} to={3.9*tper}
.meas tran qpinb4 integ i(VPINB) from={3.9*tper} to={4.9*tper}
.meas tran qpinb5 integ i(VPINB) from={4.9*tper} to={5.9*tper}
.meas tran qpinb6 integ i(VPINB) from={5.9*tper} to={6.9*tper}
.meas tran qpinb7 integ i(VPINB) from={6.9*tper} to={7.9*tper}
.meas tran qpinb8 integ i(VPINB) from={7.9*tper} to={8.9*tper}
.meas tran qstep integ i(VSTEP) from={0.1*tper} to={0.9*tper}

* delay from the later input to Q at 50%, and slews from 20% to 80%
.meas tran delay2 trig v(B) val={0.5*supply} td={1.9*tper} rise=1 targ v(Q) val={0.5*supply} td={1.9*tper} rise=1
.meas tran delay4 trig v(A) val={0.5*supply} td={3.9*tper} fall=1 targ v(Q) val={0.5*supply} td={3.9*tper} fall=1
.meas tran delay6 trig v(A) val={0.5*supply} td={5.9*tper} rise=1 targ v(Q) val={0.5*supply} td={5.9*tper} rise=1
.meas tran delay8 trig v(B) val={0.5*supply} td={7.9*tper} fall=1 targ v(Q) val={0.5*supply} td={7.9*tper} fall=1
.meas tran slew2 trig v(Q) val={0.2*supply} td={1.9*tper} rise=1 targ v(Q) val={0.8*supply} td={1.9*tper} rise=1
.meas tran slew4 trig v(Q) val={0.8*supply} td={3.9*tper} fall=1 targ v(Q) val={0.2*supply} td={3.9*tper} fall=1
.meas tran slew6 trig v(Q) val={0.2*supply} td={5.9*tper} rise=1 targ v(Q) val={0.8*supply} td={5.9*tper} rise=1
.meas tran slew8 trig v(Q) val={0.8*supply} td={7.9*tper} fall=1 targ v(Q) val={0.2*supply} td={7.9*tper} fall=1
.meas tran inslew1 trig v(A) val={0.2*supply} td={0.9*tper} rise=1 targ v(A) val={0.8*supply} td={0.9*tper} rise=1
.meas tran inslew4 trig v(A) val={0.8*supply} td={3.9*tper} fall=1 targ v(A) val={0.2*supply} td={3.9*tper} fall=1

* Q at the end of each window, and its excursion while the other input holds it
.meas tran qend2 find v(Q) at={2.9*tper}
.meas tran qend4 find v(Q) at={4.9*tper}
.meas tran qend6 find v(Q) at={6.9*tper}
.meas tran qend8 find v(Q) at={8.9*tper}
.meas tran qpeak1 max v(Q) from={0.9*tper} to={1.9*tper}
.meas tran qpeak3 min v(Q) from={2.9*tper} to={3.9*tper}
.meas tran qpeak5 max v(Q) from={4.9*tper} to={5.9*tper}
.meas tran qpeak7 min v(Q) from={6.9*tper} to={7.9*tper}

.control
set num_threads=1
if $?wsn
  alterparam wsn=$wsn
end
if $?wsp
  alterparam wsp=$wsp
end
if $?wfn
  alterparam wfn=$wfn
end
if $?wfp
  alterparam wfp=$wfp
end
if $?wk
  alterparam wk=$wk
end
if $?lk
  alterparam lk=$lk
end
if $?won
  alterparam won=$won
end
if $?wop
  alterparam wop=$wop
end
if $?tper
  alterparam tper=$tper
end
if $?tin
  alterparam tin=$tin
end
if $?load
  alterparam load=$load
end
if $?drive
  alterparam drive=$drive
end
reset
run
if $?raw
  set filetype=ascii
  write c2_1_sizing.raw v(A) v(B) v(Q)
end
quit
.endc

.end
