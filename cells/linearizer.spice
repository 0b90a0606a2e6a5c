* ============================================================================
* linearizer.spice   Two-segment line mirror, comparator and select
* ============================================================================
* The counts come from line_params.spice, which must be included at top level.

.subckt linearizer VDD VSS EN IP_LIN IV_LIN ISEL SEL

XLINES   VDD VSS EN ENB IP_LIN IV_LIN COLD HOT CASC_P FINE_P FINE_PC FINE_V FINE_VC line_mirror
XCOMPARE VDD VSS EN ENB FINE_P FINE_PC FINE_V FINE_VC SEL SELB current_comparator
XSELECT  VDD VSS SEL SELB COLD HOT ISEL IP_LIN current_mux

.ends linearizer
