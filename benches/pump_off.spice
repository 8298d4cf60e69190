* pump disabled: DC current from VDD and into the IREF and ITUNE pins with EN low.
* The reference sources stay connected (they are part of the system); the load is not
* (a disabled rail's own leakage is the block's, not the load's).
@HEADER@
.include @NETLIST@

VDD  vdd  0 @VDD@
VDDI vddi 0 @VDD@
VEN  en   0 0
BIREF  vddi irefs  I = '@IREF@ * tanh(max(v(vddi)-v(irefs), 0)/0.03)'
BITUNE vddi itunes I = '@ITUNE@ * tanh(max(v(vddi)-v(itunes), 0)/0.03)'
VMIREF  irefs  iref  0
VMITUNE itunes itune 0
* 0 V meter on the block's VSS pin: the second measurement of the disabled current is the
* current returned through it (the deep n-well junction returns through it too)
VMSS vss 0 0
* the trim code: static CMOS levels on TRIM0.. (LSB first)
@TRIMSRC@
XDUT vdd vss en iref itune vout @TRIMPINS@ @CELL@
* the deep n-well under MN1/MN2 (ring on VDD): its junction to the substrate is not in the
* schematic nor in Magic's extraction, so it is added here from the layout's DNW geometry
XDNW vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=@DNW_AREA@ perim=@DNW_PERIM@

* the currents are pA to nA: converge them to 1 fA, not the default 1 pA
.option abstol=1e-15 reltol=1e-5
.control
* The operating point of a disabled block (nodes held by leakage only) can land on a false
* gmin-stepping solution (46 nA instead of 3.6 nA seen at fs/125 C/1.8 V, with nodes 0.2 mV
* beyond their rails); 5 us of transient from it relax every node to the physical state.
op
tran 10n 5u
let n = length(vdd#branch) - 1
let i_vdd = -vdd#branch[n]
let i_iref = vmiref#branch[n]
let i_itune = vmitune#branch[n]
let i_off = i_vdd + i_iref + i_itune
let vo = v(vout)
let vout_off = vo[n]
echo RESULT i_vdd $&i_vdd
echo RESULT i_iref $&i_iref
echo RESULT i_itune $&i_itune
echo RESULT i_off $&i_off
echo RESULT vout_off $&vout_off
* the second measurement (pumpclk.twomethod): the return current through VSS, VOUT averaged
* over the last microsecond
set numdgt=12
let m2_i_off = vmss#branch[n]
print m2_i_off
meas tran q_vout_off AVG v(vout) FROM=4u TO=5u
let m2_vout_off = q_vout_off
print m2_vout_off
echo RESULT done 1
.endc
.end
