* pump transient: start-up from a cold enable, enable toggling, load steps, steady state.
* EN, the load current and ITUNE follow the PWL lists given by the caller; the operating point
* before t = 0 is the disabled steady state (EN low for a long time): a cold enable.
@HEADER@
* KLU sparse solver: the extracted pump (~700 R-network nodes, ~1800 capacitors) runs ~1.7x faster,
* the schematic ~8 % faster, with the same figures (VOUT within 0.1 mV, clock within 0.02 %).
* Not in the disabled-current bench, whose fA-accurate operating point it left unconverged.
.option klu
.include @NETLIST@

* the supply: constant, or ramping down to 0 V in the supply-ramp bench (EN then follows it)
VDD  vdd  0 PWL(@VDD_PWL@)
* bench supply of the reference current sources (a chip would draw these from VDD too)
VDDI vddi 0 PWL(@VDD_PWL@)
VEN  en   0 PWL(@EN_PWL@)
* test-bench current sources: ideal, with a 30 mV compliance knee below VDD
BIREF  vddi iref  I = '@IREF@ * tanh(max(v(vddi)-v(iref), 0)/0.03)'
* ITUNE follows v(itn) in A/V (steps of the tuning setting)
VITN itn 0 PWL(@ITUNE_PWL@)
BITUNE vddi itune I = 'v(itn) * tanh(max(v(vddi)-v(itune), 0)/0.03)'
* output capacitance of the external reference sources (their drains and routing)
CIREF  iref  0 1p
CITUNE itune 0 1p
* load: a current sink following v(ild) in A/V, with a 50 mV compliance knee above VSS
VILD ild 0 PWL(@LOAD_PWL@)
BLOAD voutl 0 I = 'v(ild) * tanh(max(v(voutl), 0)/0.05)'
* 0 V meters for the second measurement of the supply current: the charge the block returns
* through its VSS pin and the charge the load takes from VOUT (i(vmld) = -load)
VMLD voutl vout 0
VMSS vss 0 0
* the trim code: static CMOS levels on TRIM0.. (LSB first)
@TRIMSRC@
XDUT vdd vss en iref itune vout @TRIMPINS@ @CELL@

.control
* node voltages and the doubler switches' drain currents (pumpclk.doubler_meas)
@SAVES@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
write @RAW@ all vdd#branch vddi#branch
* the second measurement (pumpclk.twomethod): ngspice's own meas on this run
@MEAS@
echo RESULT done 1
.endc
.end
