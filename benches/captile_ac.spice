* captile alone: the capacitance between T and P, and each node's capacitance to the substrate.
* Method A: small-signal AC at 1 MHz at each bias (T - P = @BIAS_LIST@ V, P at 0 V), with the AC
* source on T only (T-P plus T-substrate) and on T and P together (T-P carries no AC current then:
* T-substrate and P-substrate alone). Method B: transient charges, 20 mV steps ramped in 1 us:
* T alone stepped, the charge through P's source is C(T-P) x step; T and P stepped together, the
* charge through each source is its capacitance to the substrate.
* The substrate is the global ground (0) in the extracted netlist; the schematic has none.
@HEADER@
.include @NETLIST@

VT t 0 DC 0 AC 1 PWL(@T_PWL@)
VP p 0 DC 0 AC @P_AC@ PWL(@P_PWL@)
XDUT t p @CELL@
* the tile's n-well (on P) to the substrate: a junction neither the schematic nor Magic's extraction
* holds, added from the layout's n-well (@NW_SOURCE@)
XNW 0 p sky130_fd_pr__model__parasitic__diode_pd2nw area=@NW_AREA@ perim=@NW_PERIM@

.option abstol=1e-15 reltol=1e-6
.control
set numdgt=10
@CONTROL@
echo RESULT done 1
.endc
.end
