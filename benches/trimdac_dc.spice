* trimdac alone, DC: IB4 at every code (operating points, one per code, in one run).
* ITUNE from an ideal source with a 30 mV compliance knee (as in the pump benches); IB4 into a
* voltage at the level the wfg's IB4 pin sits at (its diode, 0.74 V at tt in the pump).
* Method A of the figures: IB4 through its source VIB4. Method B: the code steps as the steps of
* the supply current (the DAC's output units draw from VDD; the diode's current does not change
* with the code).
@HEADER@
.include @NETLIST@

VDD  vdd  0 @VDD@
VDDI vddi 0 @VDD@
VEN  en   0 @VDD@
BITUNE vddi itune I = '@ITUNE@ * tanh(max(v(vddi)-v(itune), 0)/0.03)'
VIB4 ib4 0 @VIB4@
@TRIMSRC@
* 0 V meter on the DAC's VSS pin: its supply current by Kirchhoff (VSS return + IB4 out - ITUNE in),
* the second method of the supply current
VMSS vss 0 0
XDUT vdd vss en itune nt ib4 @TRIMPINS@ @CELL@

* nA steps of uA currents: converge them to 1 fA
.option abstol=1e-15 reltol=1e-6
.control
set numdgt=12
@CODES@
echo RESULT done 1
.endc
.end
