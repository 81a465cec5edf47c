// ============================================================================
// lasquen_ctrl_cosim.f   Icarus file list for the d_cosim build
// ============================================================================

// ivlng steps Icarus in the design's time unit, and neither module sets one,
// so the list gives both 1 ps.
+timescale+1ps/1ps

rtl/lasquen_ctrl_cosim.sv
rtl/lasquen_ctrl.sv
