* wfg free-running oscillation: frequency, Vpp, duty cycle, midpoint of VSQ, triangle thresholds
* Enable rises at TEN; figures are taken by pumpclk.measure over the settled window.
@HEADER@
* KLU sparse solver, as in pump_tran.spice
.option klu
.include @NETLIST@

VDD  vdd  0 @VDD@
* bench supply of the current sources, kept apart so the block's own current is seen alone
VDDI vddi 0 @VDD@
VEN  en   0 PWL(0 0 @TEN@ 0 '@TEN@+2n' @VDD@)
* test-bench current sources (ideal, with a 30 mV compliance knee below VDD)
BIB3 vddi ib3 I = '@IB3@ * tanh(max(v(vddi)-v(ib3), 0)/0.03)'
BIB4 vddi ib4 I = '@IB4@ * tanh(max(v(vddi)-v(ib4), 0)/0.03)'
CIB3 ib3 0 1p
CIB4 ib4 0 1p
* 0 V meter for the second measurement of the supply current (the charge returned through VSS)
VMSS vss 0 0
XDUT vdd vss en ib3 ib4 vsq vtri @CELL@

.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
write @RAW@ v(vsq) v(vtri) v(en) v(xdut.vmid) vdd#branch vddi#branch
* the second measurement (pumpclk.twomethod): ngspice's own meas on this run
@MEAS@
echo RESULT done 1
.endc
.end
