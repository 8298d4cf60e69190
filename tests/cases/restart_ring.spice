* restart test bench (tests/test_restart.py): a five-stage ring oscillator of the kit's 1.8 V
* devices with a kicked start and a capacitor charged by a PWL current (state the run must carry)
@HEADER@
VDD vdd 0 @VDD@
VK  k 0 PWL(@KICK_PWL@)
RK  k n1 20k
XN1 n2 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2 n3 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN3 n4 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP3 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN4 n5 n4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP4 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN5 n1 n5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP5 n1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C1 n1 0 20f
C3 n3 0 20f
* a slow node: a current into a capacitor through a diode-connected nfet
VI  ictl 0 PWL(@ICHG_PWL@)
BI  vdd q I = 'v(ictl)'
XD  q q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
CQ  q 0 200f
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
write @RAW@ all
echo RESULT done 1
.endc
.end
