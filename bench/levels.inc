* ==============================================================================
* levels.inc         Cells above the leaf blocks, for the benches
* ==============================================================================

.include netlist/wire_loads.sp
.include netlist/integ2.sp
.include netlist/integ3.sp
.include netlist/integ4.sp
.include netlist/integ5.sp
.include netlist/dhoflf.sp
